* ----------------------------------------------------------------------------
* enable.sp  off current, wake-up and turn-off through the EN pin
* ----------------------------------------------------------------------------
.include $ROOT/netlist/grulna.spice
.include $ROOT/netlist/grulna_core.spice
.include $ROOT/netlist/pad.spice

* host: supply pin, RFIN pad, and the join between the two RF grounds
.param lvdd_pin = 1n
.param cpad_in  = 80f
.param ljoin    = 2n

* mode: 0 full, 1 low power
.param lp       = 0

* EN cycles after the supply ramp: EN rises at ten, stays high for ton and
* low for toff, and the run ends once the last cycle is off
.param tramp  = 1u
.param ten    = 3u
.param ton    = 6u
.param toff   = 1.5u
.param cycles = 1
.param burst  = 200n
.csparam ten    = {ten}
.csparam ton    = {ton}
.csparam toff   = {toff}
.csparam cycles = {cycles}
.csparam burst  = {burst}
.csparam tstop  = {ten + cycles*(ton + toff)}

* supply and trim pins ramp together from 0 V, the supply through
* 1 nH and 0.5 ohm of bond wire and package
Vdd    vsupply  0  pwl(0 0 {tramp} {vdd})
Rvdd   vsupply  vpin  0.5
Lvdd   vpin     vdd   {lvdd_pin}
Vtrim3 t3   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/8)-2*floor(trim_code/16))})
Vtrim2 t2   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/4)-2*floor(trim_code/8))})
Vtrim1 t1   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/2)-2*floor(trim_code/4))})
Vtrim0 t0   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/1)-2*floor(trim_code/2))})

* EN held low through the ramp, then pulsed with 10 ns edges; LP follows
* the supply
Ven    en   0  pulse(0 {vdd} {ten} 10n 10n {ton - 10n} {ton + toff})
Vlp    lp   0  pwl(0 0 {tramp} {vdd*lp})

* ground pins, 50 pH each, and the host's join between the input and
* output sides. Q1's emitter current is read in Le.
Lvss    vss     0     50p
Lvssrf  vssrf   0     50p
Lvssout vssout  hout  50p
Ljoin   hout    0     {ljoin}

Xdut    rfin rfout vdd vss vssrf vssout en lp t3 t2 t1 t0 vdd  grulna
Xpadin  rfin  0     grulna_pad  cpad={cpad_in}
Xpadout rfout hout  grulna_pad

* 2 mV EMF bursts at 4.5 GHz from 50 ohm, 8 cycles every 200 ns from the
* first EN edge on. The PWL's breakpoints hold the time step short in the
* bursts only. Ten points a cycle are enough, because the gain is taken
* from the power of the output against that of the source over the last five
* cycles, both read on the same breakpoints.
Vsrc   src   0      pwl(
+ 0.000p 0.00u 22.222p 1175.57u 44.444p 1902.11u 66.667p 1902.11u 88.889p 1175.57u 111.111p 0.00u
+ 133.333p -1175.57u 155.556p -1902.11u 177.778p -1902.11u 200.000p -1175.57u 222.222p -0.00u
+ 244.444p 1175.57u 266.667p 1902.11u 288.889p 1902.11u 311.111p 1175.57u 333.333p 0.00u
+ 355.556p -1175.57u 377.778p -1902.11u 400.000p -1902.11u 422.222p -1175.57u 444.444p -0.00u
+ 466.667p 1175.57u 488.889p 1902.11u 511.111p 1902.11u 533.333p 1175.57u 555.556p 0.00u
+ 577.778p -1175.57u 600.000p -1902.11u 622.222p -1902.11u 644.444p -1175.57u 666.667p -0.00u
+ 688.889p 1175.57u 711.111p 1902.11u 733.333p 1902.11u 755.556p 1175.57u 777.778p 0.00u
+ 800.000p -1175.57u 822.222p -1902.11u 844.444p -1902.11u 866.667p -1175.57u 888.889p -0.00u
+ 911.111p 1175.57u 933.333p 1902.11u 955.556p 1902.11u 977.778p 1175.57u 1000.000p 0.00u
+ 1022.222p -1175.57u 1044.444p -1902.11u 1066.667p -1902.11u 1088.889p -1175.57u 1111.111p -0.00u
+ 1133.333p 1175.57u 1155.556p 1902.11u 1177.778p 1902.11u 1200.000p 1175.57u 1222.222p -0.00u
+ 1244.444p -1175.57u 1266.667p -1902.11u 1288.889p -1902.11u 1311.111p -1175.57u 1333.333p -0.00u
+ 1355.556p 1175.57u 1377.778p 1902.11u 1400.000p 1902.11u 1422.222p 1175.57u 1444.444p 0.00u
+ 1466.667p -1175.57u 1488.889p -1902.11u 1511.111p -1902.11u 1533.333p -1175.57u 1555.556p -0.00u
+ 1577.778p 1175.57u 1600.000p 1902.11u 1622.222p 1902.11u 1644.444p 1175.57u 1666.667p 0.00u
+ 1688.889p -1175.57u 1711.111p -1902.11u 1733.333p -1902.11u 1755.556p -1175.57u 1777.778p -0.00u
+ 200n 0
+ ) r=0 td={ten}
Rsrc   src   rfin   50
Rload  rfout hout   50
Eout   vout  0      rfout hout  1

* off limit of the supply current: 1 uA up to 27 C, 5 uA above
Blimit ilimit 0  v = temper > 27.5 ? 5u : 1u

* The step collapsed in a burst soon after EN rose at ss_hot with the
* default abstol and vntol, so both are eased to 0.1 nA and 10 uV, far below
* the off limit and the 2 mV tone.
.control
set num_threads=1
option reltol=1e-4 method=gear abstol=1e-10 vntol=1e-5
save v(vout) v(src) v(ilimit) i(vdd) @l.xdut.xle.l1[i]
tran 5n $&tstop 0 5n

let failed = 0
if time[length(time) - 1] lt tstop - 1n
  echo "measurement failed: the transient stopped early"
  let failed = 1
end
let isupply = -i(vdd)
let ie1 = @l.xdut.xle.l1[i]
let limit_a = v(ilimit)[0]

* The Q1 current is judged between the bursts only, because Le carries the
* tone's RF current too. gap is 1 from 20 ns after each burst starts.
let phase = time - ten - burst*floor((time - ten)/burst)
let gap = (phase gt 20n) | (time lt ten)

* off current before the first EN edge
let t1 = ten - 1.5u
let t2 = ten - 10n
let ioff = -1
meas tran ioff avg isupply from=$&t1 to=$&t2
if ioff lt 0
  echo "measurement failed: ioff"
  let failed = 1
end
let ioff_ua = 1e6*ioff

* Squares of the source EMF and the output over the last five cycles of
* each burst. A burst is then integrated over a window 100 ns wide, because
* a time written into a meas line keeps six digits only, 1 ns past 100 us.
* The edges of the window weigh the two differently, so these powers serve
* the settling only.
let window = (phase gt 655.556p) & (phase lt 1788.889p)
let emf_sq = window*v(src)*v(src)
let out_sq = window*v(vout)*v(vout)
let t1 = ten - 50n
let t2 = ten + 50n
let emf = -1
meas tran emf integ emf_sq from=$&t1 to=$&t2
if emf le 0
  echo "measurement failed: emf"
  let failed = 1
end

let worst_ic = 0
let worst_peak = 0
let worst_gain = 0
let worst_toff = 0
let cycle = 0
while cycle lt cycles
  let bad = 0
  let tup   = ten + cycle*(ton + toff)
  let tdown = tup + ton
  let bursts = floor(ton/burst)

  * final values, from the last gap and the last burst before EN falls
  let t1 = tdown - 60n
  let t2 = tdown - 20n
  let ifinal = -1
  meas tran ifinal avg ie1 from=$&t1 to=$&t2
  let t1 = tup + (bursts - 1)*burst - 50n
  let t2 = tup + (bursts - 1)*burst + 50n
  let out = -1
  meas tran out integ out_sq from=$&t1 to=$&t2
  if (ifinal le 0) | (out le 0)
    echo "measurement failed: final values of cycle $&cycle"
    let bad = 1
  end
  let gfinal = 10*log10(4*out/emf)

  * Q1's settling to 2 % and its peak, over the gaps
  let dev = gap*abs(ie1/ifinal - 1)
  let tsettle = -1
  meas tran tsettle when dev=0.02 cross=last from=$&tup to=$&tdown
  let peak = -1
  let gie1 = gap*ie1
  meas tran peak max gie1 from=$&tup to=$&tdown
  if (tsettle lt 0) | (peak lt 0)
    echo "measurement failed: Q1 current of cycle $&cycle"
    let bad = 1
  end
  let twake_ic = 1e6*(tsettle - tup)
  let ic_peak = 100*peak/ifinal

  * gain of each burst; settled from the burst after the last one that
  * is more than 0.5 dB from final
  let last_out = -1
  let k = 0
  while k lt bursts
    let t1 = tup + k*burst - 50n
    let t2 = tup + k*burst + 50n
    let out = -1
    meas tran out integ out_sq from=$&t1 to=$&t2
    if out lt 0
      echo "measurement failed: burst $&k of cycle $&cycle"
      let bad = 1
    end
    let g = 10*log10(4*out/emf + 1e-24)
    if abs(g - gfinal) gt 0.5
      let last_out = k
    end
    let k = k + 1
  end
  let twake_gain = 1e6*(last_out + 1)*burst

  * time from EN falling until the supply current is under its limit
  let tend = tdown + toff
  let t1 = tend - 200n
  let tunder = -1
  let gsupply = gap*isupply
  meas tran tunder when gsupply=$&limit_a fall=last from=$&tdown to=$&tend
  let iend = -1
  meas tran iend avg isupply from=$&t1 to=$&tend
  if (tunder lt 0) | (iend lt 0) | (iend gt limit_a)
    echo "measurement failed: turn-off of cycle $&cycle"
    let bad = 1
  end
  let toff_time = 1e6*(tunder - tdown)

  if bad eq 1
    let failed = 1
  end
  if (cycles gt 1) & (bad eq 0)
    let number = cycle + 1
    let ifinal_ma = 1000*ifinal
    echo "twake_ic_us_$&number = $&twake_ic"
    echo "ic_peak_pct_$&number = $&ic_peak"
    echo "twake_gain_us_$&number = $&twake_gain"
    echo "toff_us_$&number = $&toff_time"
    echo "ie1_ma_$&number = $&ifinal_ma"
  end
  if twake_ic gt worst_ic
    let worst_ic = twake_ic
  end
  if ic_peak gt worst_peak
    let worst_peak = ic_peak
  end
  if twake_gain gt worst_gain
    let worst_gain = twake_gain
  end
  if toff_time gt worst_toff
    let worst_toff = toff_time
  end
  let cycle = cycle + 1
end

* gain printed from the RMS over the last burst of the first cycle, whose
* times are short enough for a meas line
let t1 = ten + ton - burst + 666.667p
let t2 = ten + ton - burst + 1777.778p
let vrms = -1
let erms = -1
meas tran vrms rms v(vout) from=$&t1 to=$&t2
meas tran erms rms v(src) from=$&t1 to=$&t2
if (vrms le 0) | (erms le 0)
  echo "measurement failed: gain"
  let failed = 1
end
let gain = 20*log10(2*vrms/erms)

* A part that has not woken by the last burst holds its settled values from
* the start, so its wake-up times would read as short. Awake, the tone gain
* is 12 dB or more in either mode; under 0 dB the part is taken as asleep.
if (failed eq 0) & (gain lt 0)
  echo "measurement failed: the part had not woken by the last burst of the on-time; the tone gain there is $&gain dB"
  let failed = 1
end

let ie1_ma = 1000*ifinal
if failed eq 0
  echo "ioff_ua = $&ioff_ua"
  echo "twake_ic_us = $&worst_ic"
  echo "ic_peak_pct = $&worst_peak"
  echo "twake_gain_us = $&worst_gain"
  echo "toff_us = $&worst_toff"
  echo "ie1_ma = $&ie1_ma"
  echo "gain_db = $&gain"
end
.endc
.end

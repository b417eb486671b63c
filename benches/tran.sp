* ----------------------------------------------------------------------------
* tran.sp  power-up, then a 4.5 GHz tone through the whole macro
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

.param tramp  = 1u
.param tone   = 20u
.param famp   = 2m
.csparam famp = {famp}

* supply and trim pins ramp together from 0 V, the supply through
* 1 nH and 0.5 ohm of bond wire and package
Vdd    vsupply  0  pwl(0 0 {tramp} {vdd})
Rvdd   vsupply  vpin  0.5
Lvdd   vpin     vdd   {lvdd_pin}
Vtrim3 t3   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/8)-2*floor(trim_code/16))})
Vtrim2 t2   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/4)-2*floor(trim_code/8))})
Vtrim1 t1   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/2)-2*floor(trim_code/4))})
Vtrim0 t0   0  pwl(0 0 {tramp} {vdd*(floor(trim_code/1)-2*floor(trim_code/2))})

* mode pins follow the supply, EN high
Ven    en   0  pwl(0 0 {tramp} {vdd})
Vlp    lp   0  pwl(0 0 {tramp} {vdd*lp})

* ground pins, 50 pH each, and the host's join between the input and
* output sides. Q1's emitter current is read in Le, because the VSSRF pin
* also carries a share of the RF ground plane's DC current.
Lvss    vss     0     50p
Lvssrf  vssrf   0     50p
Lvssout vssout  hout  50p
Ljoin   hout    0     {ljoin}

Xdut    rfin rfout vdd vss vssrf vssout en lp t3 t2 t1 t0 vdd  grulna
Xpadin  rfin  0     grulna_pad  cpad={cpad_in}
Xpadout rfout hout  grulna_pad

* 2 mV EMF tone at 4.5 GHz from 50 ohm, starting once the bias has settled.
* The sine is written as a repeated 20-point PWL, because its breakpoints
* hold the time step short during the tone only; its peaks are exact.
Vsrc   src   0      pwl(0.000p 0.00u 11.111p 618.03u 22.222p 1175.57u 33.333p 1618.03u 44.444p 1902.11u 55.556p 2000.00u 66.667p 1902.11u 77.778p 1618.03u 88.889p 1175.57u 100.000p 618.03u 111.111p 0.00u 122.222p -618.03u 133.333p -1175.57u 144.444p -1618.03u 155.556p -1902.11u 166.667p -2000.00u 177.778p -1902.11u 188.889p -1618.03u 200.000p -1175.57u 211.111p -618.03u 222.222p -0.00u) r=0 td={tone}
Rsrc   src   rfin   50
Rload  rfout hout   50
Eout   vout  0      rfout hout  1

.control
set num_threads=1
option reltol=1e-4 method=gear
save v(vout) v(xdut.c1) v(xdut.c2) v(xdut.e1) v(xdut.xcore.vb1) v(xdut.xcore.vb2)
save @l.xdut.xle.l1[i] @l.xdut.xl2.l1[i]
tran 20n 20.006505u 0 20n

* operating point just before the tone
meas tran vc1  find v(xdut.c1)         at=19.9u
meas tran vc2  find v(xdut.c2)         at=19.9u
meas tran ve1  find v(xdut.e1)         at=19.9u
meas tran vb1  find v(xdut.xcore.vb1)  at=19.9u
meas tran vb2  find v(xdut.xcore.vb2)  at=19.9u

* Q1's emitter current in Le, and the choke current,
* which carries all of Q2's collector current but the share through Rd2
meas tran ie1      find @l.xdut.xle.l1[i]  at=19.9u
meas tran ie1early find @l.xdut.xle.l1[i]  at=10u
meas tran il2      find @l.xdut.xl2.l1[i]  at=19.9u
let ie1_ma = 1000*ie1
let il2_ma = -1000*il2
let settle = 100*(ie1early/ie1 - 1)
echo "ie1_ma = $&ie1_ma"
echo "il2_ma = $&il2_ma"
echo "ie1_settle_pct = $&settle"

* settling after power-up, the last time that each stage current is
* outside 1 % of its value just before the tone. The window ends there,
* because the tone moves both currents by about 2 %.
let ie1_dev = abs(@l.xdut.xle.l1[i]/ie1 - 1)
let il2_dev = abs(@l.xdut.xl2.l1[i]/il2 - 1)
meas tran ts_ie1   when ie1_dev=0.01 cross=last to=19.9u
meas tran ts_il2   when il2_dev=0.01 cross=last to=19.9u
meas tran ie1_late find @l.xdut.xle.l1[i]  at=17.9u
meas tran il2_late find @l.xdut.xl2.l1[i]  at=17.9u
let ts_ie1_us     = 1e6*ts_ie1
let ts_il2_us     = 1e6*ts_il2
let ie1_drift_pct = 100*(ie1/ie1_late - 1)
let il2_drift_pct = 100*(il2/il2_late - 1)
echo "ts_ie1_us = $&ts_ie1_us"
echo "ts_il2_us = $&ts_il2_us"
echo "ie1_drift_pct = $&ie1_drift_pct"
echo "il2_drift_pct = $&il2_drift_pct"

* Q1's peak current after power-up, as a share of its value before the tone
let ie1_peak = -1
meas tran ie1_peak max @l.xdut.xle.l1[i] from=0 to=19.9u
if ie1_peak gt 0
  let ie1_peak_pct = 100*ie1_peak/ie1
  echo "ie1_peak_pct = $&ie1_peak_pct"
end

let vce1 = vc1 - ve1
let vce2 = vc2
echo "vce1_v = $&vce1"
echo "vce2_v = $&vce2"
echo "vb1_v = $&vb1"
echo "vb2_v = $&vb2"

* output swing over 3 ns of the tone. The run stops between two PWL
* breakpoints, because a stop time 60 fs past one stalled the step.
meas tran vomax max v(vout) from=20.003u to=20.006u
meas tran vomin min v(vout) from=20.003u to=20.006u
let gain = 20*log10((vomax-vomin)/2/(famp/2))
echo "gain_db = $&gain"
.endc
.end

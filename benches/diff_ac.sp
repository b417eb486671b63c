* ----------------------------------------------------------------------------
* diff_ac.sp  gain, match and balance of grulna_diff into the digitizer
* ----------------------------------------------------------------------------
.include $ROOT/netlist/grulna_diff.spice
.include $ROOT/netlist/grulna_diff_core.spice
.include $ROOT/netlist/pad.spice

* host: supply pin, RFIN pad, and the join between the two RF grounds
.param lvdd_pin = 1n
.param cpad_in  = 80f
.param ljoin    = 2n

* mode: 0 full, 1 low power
.param lp       = 0

* digitizer load a side, wiring included
.param cload    = 250f

* supply pin, 1 nH and 0.5 ohm of bond wire and package
Vdd    vsupply  0  {vdd}
Rvdd   vsupply  vpin  0.5
Lvdd   vpin     vdd   {lvdd_pin}

* trim code
Vtrim3 t3   0  {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
Vtrim2 t2   0  {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vtrim1 t1   0  {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim0 t0   0  {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}

* mode pins, static, EN high
Ven    en   0  {vdd}
Vlp    lp   0  {vdd*lp}

* ground pins, 50 pH each, and the host's join between the input and
* output sides
Lvss    vss     0     50p
Lvssrf  vssrf   0     50p
Lvssout vssout  hout  50p
Ljoin   hout    0     {ljoin}

* ITEST is tied to VDD in use
Xdut    rfin outp outn vdd vss vssrf vssout en lp t3 t2 t1 t0 vdd  grulna_diff
Xpadin  rfin  0     grulna_pad  cpad={cpad_in}

* digitizer input a side: wiring, track switch and sampling capacitor,
* and the bias resistor to its own common mode
Vcm     vcm   hout  0.6
Cwp     outp  hout  50f
Rswp    outp  sp    50
Csp     sp    hout  {cload-50f}
Rcmp    outp  vcm   5k
Cwn     outn  hout  50f
Rswn    outn  sn    50
Csn     sn    hout  {cload-50f}
Rcmn    outn  vcm   5k

* 2 V EMF from 50 ohm, so the available voltage is 1 V and S11 is v(rfin) - 1
Vs     src  0  dc 0 ac 2
Rs     src  rfin  50

.control
set num_threads=1
* The first Newton step from all-zero node voltages can drive an HBT's
* thermal node to NaN, so the operating point comes from a 20 us transient
* with the supplies on, as in grulna's benches.
option reltol=1e-4 method=gear
optran 0 0 0 100n 20u 0
ac lin 61 3G 6G

* differential gain over the available source voltage
let gain_db = db(v(outp) - v(outn))
meas ac gain_4p5_db find gain_db at=4.5G
let ripple_db = vecmax(gain_db) - vecmin(gain_db)

* input match
let s11_db = db(v(rfin) - 1)
let s11_max_db = vecmax(s11_db)

* Balance between the two single-ended outputs, taken against hout, where
* the digitizer's capacitors return. Node 0 is the source's ground, 2 nH of
* host join away, and its bounce is common to both outputs.
let outp_se = v(outp) - v(hout)
let outn_se = v(outn) - v(hout)
let amp_error = abs(db(outp_se) - db(outn_se))
let phase_error = abs(abs(180/pi*cph(outp_se/outn_se)) - 180)
let amp_imbalance_db = vecmax(amp_error)
let phase_imbalance_deg = vecmax(phase_error)

echo "ripple_db = $&ripple_db"
echo "s11_max_db = $&s11_max_db"
echo "amp_imbalance_db = $&amp_imbalance_db"
echo "phase_imbalance_deg = $&phase_imbalance_deg"

* curves for the datasheet's balance plot
wrdata balance.txt gain_db amp_error phase_error
.endc
.end

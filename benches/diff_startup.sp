* ----------------------------------------------------------------------------
* diff_startup.sp  bias start-up of grulna_diff after a supply ramp
* ----------------------------------------------------------------------------
.include $ROOT/netlist/grulna_diff.spice
.include $ROOT/netlist/grulna_diff_core.spice

.param lp = 0

* supply ramp, trim bits and mode pins follow the supply
Vdd    vdd  0  pwl(0 0 {tramp} {vdd})
Etrim3 t3   0  vdd 0  {floor(trim_code/8)-2*floor(trim_code/16)}
Etrim2 t2   0  vdd 0  {floor(trim_code/4)-2*floor(trim_code/8)}
Etrim1 t1   0  vdd 0  {floor(trim_code/2)-2*floor(trim_code/4)}
Etrim0 t0   0  vdd 0  {floor(trim_code/1)-2*floor(trim_code/2)}
Een    en   0  vdd 0  1
Elp    lp   0  vdd 0  {lp}

* ITEST tied to VDD as in use, read through a 0 V source
Vitest vdd  itest  0
Rin    rfin   0  50
Routp  outp   0  5k
Routn  outn   0  5k
Xdut   rfin outp outn vdd 0 0 0 en lp t3 t2 t1 t0 itest  grulna_diff

* design value of the reference current
Bdesign design 0 v = 50u*(temper+273.15)/300.15*(0.79+0.03*trim_code)

* The tight abstol and vntol keep the HBT self-heating model from stalling at
* the near-zero bank currents early in the ramp. An abstol of 1e-14 made the
* step collapse once the extracted core had settled, so it stops at 1e-13.
* The reading is taken 100 us after the ramp, well past the settling of the
* core at every corner.
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.save i(vitest) v(design)
.tran {tramp/100} {tramp+100u} 0 1u

.control
set num_threads=1
run
let last = length(time) - 1
let iref_ratio = i(vitest)[last] / v(design)[last]
echo "iref_ratio = $&iref_ratio"
.endc
.end

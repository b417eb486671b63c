* ----------------------------------------------------------------------------
* diff_sp.sp  three-port S-parameters of grulna_diff, 0.1 to 20 GHz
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

* 50 ohm ports, the outputs referenced to the output side. The digitizer
* is left off, because K and B1 of the bare macro cover any passive load on
* the differential port.
Vport1 rfin  0     dc 0 ac 1 portnum 1 z0 50
Vport2 outp  hout  dc 0 ac 1 portnum 2 z0 50
Vport3 outn  hout  dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1
* operating point from a 20 us transient, as in the ac bench
option reltol=1e-4 method=gear
optran 0 0 0 100n 20u 0
sp lin 400 0.05G 20G
set wr_singlescale
set wr_vecnames
wrdata sp3.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end

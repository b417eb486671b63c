* ----------------------------------------------------------------------------
* sp3_balun.sp  ideal centre-tapped balun between three 50 ohm ports
* ----------------------------------------------------------------------------
* Turns ratio sqrt(2), so RFIN is matched to a 100 ohm differential load,
* and the centre tap returns through 75 ohm. Mixed mode: Sds21 = 1,
* Sss11 = Sdd22 = 0, Scc = 0.5 against 25 ohm, and no mode conversion.
.param n = {sqrt(2)}
Vport1 in    0    dc 0 ac 1 portnum 1 z0 50
Vport2 outp  0    dc 0 ac 1 portnum 2 z0 50
Vport3 outn  0    dc 0 ac 1 portnum 3 z0 50

* secondary halves, with sensed currents
Vsa    outp  a    0
Eupper a     ct   in  0  {n/2}
Elower ct    b    in  0  {n/2}
Vsb    b     outn 0
Rct    ct    0    75

* primary takes the ampere-turns of both halves, drawn as a load
Fupper in    0    Vsa  {-n/2}
Flower in    0    Vsb  {-n/2}

.control
set num_threads=1
sp lin 5 0.05G 20G
set wr_singlescale
set wr_vecnames
wrdata sp3_balun.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end

* ----------------------------------------------------------------------------
* sp_series50.sp  50 ohm series resistor between two 50 ohm ports
* ----------------------------------------------------------------------------
* S11 = 1/3 and S21 = 2/3 at every frequency, and Re(Zin) = 100 ohm.
* wrs2p refuses to write without an Rbase vector in the plot.
Vport1 p1  0   dc 0 ac 1 portnum 1 z0 50
Vport2 p2  0   dc 0 ac 1 portnum 2 z0 50
Rser   p1  p2  50

.control
set num_threads=1
sp lin 21 1G 21G
let Rbase = 50
wrs2p sp_series50.s2p
.endc
.end

* ----------------------------------------------------------------------------
* q1_composite.sp  noise optimum of Q1 with Cex and Le, as used
* ----------------------------------------------------------------------------
* Q1 is the five Nx = 10 instances at 5 mA, with Cex across base and emitter
* and Le in the emitter, as in the first stage. The optimum source impedance
* and Fmin come from four .noise runs: inoise^2 = a + b Rs + c Xs + d (Rs^2 + Xs^2).
.include $ROOT/netlist/ind_q10.spice

* noiseless source
Vsrc   src  0    dc 0 ac 1
Rsrc   src  bx   50   noisy=0
Lsrc   bx   b    1f

* Q1, Cex and Le; the emitter current is fed below Le, which is grounded for RF
XQ1_1  c  b  e  0  npn13G2  Nx=10
XQ1_2  c  b  e  0  npn13G2  Nx=10
XQ1_3  c  b  e  0  npn13G2  Nx=10
XQ1_4  c  b  e  0  npn13G2  Nx=10
XQ1_5  c  b  e  0  npn13G2  Nx=10
XCex   b  e  0   cap_rfcmim  w=9.4e-6 l=9.4e-6 wfeed=5e-6
XLe    e  g      ind_q10     l=0.333n
Iemit  g  vee    dc 5m
Vee    vee 0     -2
Cemit  g  0      1

* collector near 1.0 V VCE, noiseless sense load
Rload  c  vc   10  noisy=0
Vcoll  vc 0    0.15

.control
set num_threads=1
option reltol=1e-4

let kt0    = 4*1.380649e-23*290
let omega  = 2*pi*4.5e9
let rlo    = 10
let rmid   = 50
let rhi    = 200
let xtest  = 50

alter Lsrc = 1e-15
alter Rsrc = $&rlo
noise v(c) Vsrc lin 1 4.5g 4.5g
setplot const
let nlo = noise1.inoise_spectrum^2
destroy all

alter Rsrc = $&rmid
noise v(c) Vsrc lin 1 4.5g 4.5g
setplot const
let nmid = noise1.inoise_spectrum^2
destroy all

alter Rsrc = $&rhi
noise v(c) Vsrc lin 1 4.5g 4.5g
setplot const
let nhi = noise1.inoise_spectrum^2
destroy all

let lx = xtest/omega
alter Lsrc = $&lx
alter Rsrc = $&rmid
noise v(c) Vsrc lin 1 4.5g 4.5g
setplot const
let nx_test = noise1.inoise_spectrum^2
destroy all

let s1   = (nmid - nlo)/(rmid - rlo)
let s2   = (nhi - nmid)/(rhi - rmid)
let d    = (s2 - s1)/(rhi - rlo)
let b    = s1 - d*(rlo + rmid)
let a    = nlo - b*rlo - d*rlo^2
let c    = (nx_test - nmid - d*xtest^2)/xtest
let xopt = -c/(2*d)
let ropt = sqrt(a/d - xopt^2)
let fmin = 10*log10(1 + (b + 2*d*ropt)/kt0)
let f50  = 10*log10(1 + (a + b*50 + d*2500)/(kt0*50))
echo "composite_ropt_ohm = $&ropt"
echo "composite_xopt_ohm = $&xopt"
echo "composite_fmin_db = $&fmin"
echo "composite_f50_db = $&f50"
.endc
.end

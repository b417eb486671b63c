* ----------------------------------------------------------------------------
* q1_device.sp  noise parameters and emitter count of Q1
* ----------------------------------------------------------------------------
* One npn13G2 with Nx = 10 is measured at 5 mA / N for each instance count N.
* N identical instances at N times the current have exactly N times its
* admittances, so the optimum source impedance of an N-instance Q1 at 5 mA is
* the single instance's value divided by N. The noise parameters come from
* four .noise runs: inoise^2 = a + b Rs + c Xs + d (Rs^2 + Xs^2).

* noiseless source, so that inoise is the device's own noise
Vsrc   src  0    dc 0 ac 1
Rsrc   src  bx   50   noisy=0
Lsrc   bx   b    1f

* device, emitter fed by an ideal current and grounded for RF
XQ     c  b  e  0  npn13G2  Nx=10
Iemit  e  vee  dc 1m
Vee    vee 0   -2
Cemit  e  0    1

* collector near 1.0 V VCE, noiseless sense load
Rload  c  vc   10  noisy=0
Vcoll  vc 0    0.15

.control
set num_threads=1
option reltol=1e-4

* ---------------------------------------------------------------- constants
let kt0      = 4*1.380649e-23*290
let nx       = 10
let area     = nx*0.07*0.9
let omega    = 2*pi*4.5e9
let itotal   = 5e-3
let rlo      = 10
let rmid     = 50
let rhi      = 200
let xtest    = 50
let target   = 50
let chosen   = 5

let counts     = vector(13)
let counts[0]  = 24
let counts[1]  = 20
let counts[2]  = 16
let counts[3]  = 14
let counts[4]  = 12
let counts[5]  = 11
let counts[6]  = 10
let counts[7]  = 9
let counts[8]  = 8
let counts[9]  = 7
let counts[10] = 6
let counts[11] = 5
let counts[12] = 4
let points   = length(counts)
let fmin_db  = vector(points)
let ropt_q1  = vector(points)
let xopt_q1  = vector(points)
let density  = vector(points)
let density_best = 0
let fmin_best    = 100

* ---------------------------------------------------------------- noise parameters
echo "instances  jc_ma_um2  fmin_db  ropt_ohm  xopt_ohm"
let k = 0
repeat 13
  let ie = itotal/counts[k]
  alter Iemit dc = $&ie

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
  let fmin = 1 + (b + 2*d*ropt)/kt0

  let ropt_q1[k] = ropt/counts[k]
  let xopt_q1[k] = xopt/counts[k]
  let fmin_db[k] = 10*log10(fmin)
  let density[k] = ie*1e3/area
  if fmin_db[k] < fmin_best
    let fmin_best    = fmin_db[k]
    let density_best = density[k]
  end

  let row_n    = counts[k]
  let row_jc   = density[k]
  let row_fmin = fmin_db[k]
  let row_r    = ropt_q1[k]
  let row_x    = xopt_q1[k]
  echo "$&row_n  $&row_jc  $&row_fmin  $&row_r  $&row_x"
  let k = k + 1
end

* ---------------------------------------------------------------- count for 50 ohm
let k = 0
let found = 0
repeat 12
  if found = 0
    if ropt_q1[k] <= target
      if ropt_q1[k+1] > target
        let t      = (target - ropt_q1[k])/(ropt_q1[k+1] - ropt_q1[k])
        let jc50   = density[k] + t*(density[k+1] - density[k])
        let fmin50 = fmin_db[k] + t*(fmin_db[k+1] - fmin_db[k])
        let xopt50 = xopt_q1[k] + t*(xopt_q1[k+1] - xopt_q1[k])
        let found  = 1
      end
    end
  end
  let k = k + 1
end

* ---------------------------------------------------------------- count in use
let k = 0
repeat 13
  if counts[k] = chosen
    let ropt_used = ropt_q1[k]
    let fmin_used = fmin_db[k]
    let jc_used   = density[k]
  end
  let k = k + 1
end

echo "jc_min_noise_ma_um2 = $&density_best"
echo "fmin_min_db = $&fmin_best"
if found = 1
  let emitters = itotal*1e3/(jc50*0.07*0.9)
  let instances = emitters/nx
  echo "jc_ropt50_ma_um2 = $&jc50"
  echo "fmin_ropt50_db = $&fmin50"
  echo "xopt_ropt50_ohm = $&xopt50"
  echo "emitter_count = $&emitters"
  echo "instances_nx10 = $&instances"
  echo "instances_used = $&chosen"
  echo "jc_used_ma_um2 = $&jc_used"
  echo "ropt_used_ohm = $&ropt_used"
  echo "fmin_used_db = $&fmin_used"
else
  echo "error: no instance count gives 50 ohm"
  quit 1
end
.endc
.end

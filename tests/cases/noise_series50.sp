* ----------------------------------------------------------------------------
* noise_series50.sp  50 ohm series resistor at 290 K, noise figure 3.01 dB
* ----------------------------------------------------------------------------
* The source and load are noiseless, so the input-referred density is the
* series resistor's own 4kT0R and F = 1 + 50/50.
.temp 16.85
Vsrc   src  0    dc 0 ac 1
Rsrc   src  in   50  noisy=0
Rser   in   out  50
Rload  out  0    1k  noisy=0

.control
set num_threads=1
noise v(out) Vsrc lin 31 3G 6G
setplot noise1
wrdata noise_series50.txt inoise_spectrum
.endc
.end

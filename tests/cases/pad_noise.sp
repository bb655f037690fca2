* Matched 6 dB resistive T pad in 50 ohm for the .noise check.
* Series arms z0 (k-1)/(k+1), shunt arm 2 z0 k/(k^2-1), k = 10^(6/20).
* Source and load resistors are noiseless, so inoise_spectrum holds the pad's
* noise alone; the pad is at the circuit temperature set by .temp.
.param kk={pwr(10, 6/20)}
.param rarm={50*(kk-1)/(kk+1)} rshunt={2*50*kk/(kk*kk-1)}
.temp 27
.control
set num_threads=1
noise v(out) vs lin 3 5e9 6e9
setplot noise1
set filetype=binary
write pad_noise.raw inoise_spectrum onoise_spectrum
.endc
vs in 0 dc 0 ac 1
rs in p1 50 noisy=0
r1 p1 mid {rarm}
r2 mid 0 {rshunt}
r3 mid out {rarm}
rl out 0 50 noisy=0
.end

* Series R-L-C between port 1 and port 2, both ports in 50 ohm.
* Two copies: 'f' is driven at port 1 (run fwd), 'r' at port 2 (run rev).
* Each source has an EMF of 1 V behind 50 ohm; the far port ends in 50 ohm.
* f0 = 1/(2 pi sqrt(20n * 40f)) = 5.627 GHz; Q = 2 pi f0 L / (R + 100) = 6.4.
.param rser=10 lser=20n cser=40f
.control
set num_threads=1
ac lin 1501 4e9 7e9
set filetype=binary
write series_rlc_bin.raw v(p1f) v(p2f) v(p1r) v(p2r)
set filetype=ascii
write series_rlc_asc.raw v(p1f) v(p2f) v(p1r) v(p2r)
.endc
vf ef 0 dc 0 ac 1
rsf ef p1f 50
rf p1f af {rser}
lf af bf {lser}
cf bf p2f {cser}
rlf p2f 0 50
vr er 0 dc 0 ac 1
rsr er p2r 50
rr p1r ar {rser}
lr ar br {lser}
cr br p2r {cser}
rlr p1r 0 50
.end

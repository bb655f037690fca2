* Asymmetric two-port: series 30 ohm from port 1, then 1 pF shunt at port 2.
* Copy 'f' is driven at port 1 (run fwd), copy 'r' at port 2 (run rev);
* EMF 1 V behind 50 ohm, the far port ends in 50 ohm.
.control
set num_threads=1
ac lin 61 1e9 7e9
set filetype=binary
write rc_ell.raw v(p1f) v(p2f) v(p1r) v(p2r)
.endc
vf ef 0 dc 0 ac 1
rsf ef p1f 50
rf p1f p2f 30
cf p2f 0 1p
rlf p2f 0 50
vr er 0 dc 0 ac 1
rsr er p2r 50
rr p1r p2r 30
cr p2r 0 1p
rlr p1r 0 50
.end

* R-C low pass written as raw files for the raw-file reader's tests:
* complex (.ac) and real (.tran) plots, binary and ascii, and one file with both.
.control
set num_threads=1
ac dec 5 1e6 1e10
tran 0.1n 20n
set filetype=binary
write ac_bin.raw ac1.in ac1.out
write tran_bin.raw tran1.in tran1.out
write both_bin.raw ac1.out tran1.out
set filetype=ascii
write ac_asc.raw ac1.in ac1.out
write tran_asc.raw tran1.in tran1.out
write both_asc.raw ac1.out tran1.out
.endc
v1 in 0 dc 0 ac 1 sin(0 1 100meg)
r1 in out 1k
c1 out 0 1p
.end

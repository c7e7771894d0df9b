RC low-pass for the wrdata reader
* A plain RC so that the file format, not the circuit, is under test.
v1 in 0 sin(0 1 1g)
r1 in out 1k
c1 out 0 100f
.control
set wr_singlescale
set wr_vecnames
tran 50p 1n
wrdata measure_rc.txt v(in) v(out) i(v1)
.endc
.end

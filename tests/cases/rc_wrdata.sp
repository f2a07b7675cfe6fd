rc sample for wrdata
vin in 0 pulse(0 1.2 1n 100p 100p 4.9n 10n)
r1 in out 1k
c1 out 0 1p
.tran 50p 12n
.control
set wr_vecnames
set wr_singlescale
run
wrdata rc_wrdata.txt v(in) v(out) i(vin)
rusage all
.endc
.end

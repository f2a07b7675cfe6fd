divider held by a preset
vin in 0 1.2
r1 in mid 1k
r2 mid 0 2k
c1 mid 0 1p
r3 in low 1k
r4 low 0 1k
.ic v(mid)=0.5
.tran 50p 2n
.control
run
.endc
.end

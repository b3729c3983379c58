* a transient far longer than the guard allows
vin in 0 sin(0 1 1g)
r1 in out 1k
c1 out 0 1p
.control
tran 0.01p 10u 0 0.01p
.endc
.end

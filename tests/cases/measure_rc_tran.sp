* RC step for the settle test, tau = 1 us

vin in 0 pwl(0 0 1u 0 1.001u 1)
r1 in out 1k
c1 out 0 1n

.control
set wr_singlescale
set wr_vecnames
tran 100n 12u
wrdata measure_rc_tran.txt v(out)
.endc

.end

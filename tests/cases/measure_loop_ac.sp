* Two-pole loop gain for the phase margin test: 40 dB, poles at 1 kHz and 100 kHz

vin in 0 dc 0 ac 1
egain a 0 in 0 100
r1 a b 1k
c1 b 0 159.155n
ebuffer c 0 b 0 1
r2 c d 1k
c2 d 0 1.59155n

.control
set wr_singlescale
set wr_vecnames
ac dec 10 100 10meg
let loopgain = v(d) / v(in)
wrdata measure_loop_ac.txt loopgain
.endc

.end

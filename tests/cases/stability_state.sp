stability state case: a regulator after READY with code 010110, plain elements
.subckt core VDD VOUT
rnb VDD NB 300k
rnb0 NB 0 100k
rpg VDD PG 1k
rpg0 PG 0 1k
.ends core

.subckt ldo VDD VSS EN VOUT READY
rready EN READY 1k
reni EN eni 1k
xcore VDD VOUT core
rb5 VDD b5n 1k
rb4 b4n VSS 1k
rb3 VDD b3n 1k
rb2 b2n VSS 1k
rb1 b1n VSS 1k
rb0 VDD b0n 1k
rcal cal VSS 1k
rcaln VDD caln 1k
rtrst trst VSS 1k
rstrobe strobe VSS 1k
.ends ldo

vsupply vdd 0 1.2
ven en 0 1.2
vref vref 0 0.9
rout vdd vout 1k
rload vout 0 3k
xdut vdd 0 en vout ready ldo

.tran 1n 10n 9n
.control
save all
run
set filetype=ascii
write stability_state.raw
.endc
.end

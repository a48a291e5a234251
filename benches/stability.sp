stability: loop gain broken at the stage-1 input, calibrated code tied
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/ldo.sp
.param iload=1e-4

* SUPPLY AND INPUTS
vsupply vdd 0 {vdd}
vref vref_src 0 0.9
xrref vref_src vref 0 r10k

* CODE AND CONTROLS
* Code 010110, the code that calibration finds at tt, tied with kit cells (B5N..B0N = 1 0 1 0 0 1).
xhi1 b5n vdd 0 sg13g2_tiehi
xlo1 b4n vdd 0 sg13g2_tielo
xhi2 b3n vdd 0 sg13g2_tiehi
xlo2 b2n vdd 0 sg13g2_tielo
xlo3 b1n vdd 0 sg13g2_tielo
xhi3 b0n vdd 0 sg13g2_tiehi
xhi4 eni vdd 0 sg13g2_tiehi
xlo4 cal vdd 0 sg13g2_tielo
xhi5 caln vdd 0 sg13g2_tiehi
xlo5 trst vdd 0 sg13g2_tielo
xlo6 strobe vdd 0 sg13g2_tielo

* CORE WITH THE LOOP BROKEN
* The injection source sits between VOUT and the stage-1 gate, which draws no current.
xbias vdd 0 eni nb pb bias
xringamp vdd 0 eni vref fb pg nb pb vdz ringamp
xdac vdd 0 pb b0n b1n b2n b3n b4n b5n vdz dzdac
xreplica vdd 0 cal caln trst nb pb vdz y replica
xcomparator vdd 0 strobe vref y cmp strongarm
xpower vdd_pass vout_pass pg powerstage
xstrap_s vdd vdd_pass Rparasitic r=0.5
xstrap_d vout_pass vout Rparasitic r=0.5
vinject fb vout dc 0 ac 1
xcout vout 0 cout

* LOAD
irefl 0 irefl {min(iload, 100u)}
irefh 0 irefh {max(iload - 100u, 0)}
xload vout 0 irefl irefh load_sink

.control
op
print v(vout) v(pg) v(xringamp.v1) v(xringamp.vgp) v(xringamp.vgn)
ac dec 20 100 1g
let loop = -v(vout)/v(fb)
set wr_singlescale
set wr_vecnames
wrdata stability.txt loop
.endc
.end

.subckt bootgate vin boot sample vdd vss

* HOLD INVERTER
* The weak pull-down keeps cbb at ground while boot takes its first charge, so cbb
* cannot dip below ground. The strong pull-up clamps cbb first at turn-off, so boot
* follows cbt down to VDD before the cascode pulls it.
xmhn hold sample vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow release
xmhp hold sample vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast clamp
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, sets the delay and damps Miller kicks

* BOOTSTRAP CAPACITOR
xcb cbt cbb sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 295 fF, ten times the gate load

* RECHARGE
* The charge switch is a pmos gated by boot, so the capacitor refills whenever
* sample is low, with no clock edge needed after power-up.
xmchg cbt boot vdd cbt sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills in a few ns
xmbot cbb hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds cbb against the boost current

* BOOST PATH
xmtop boot gp cbt cbt sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ boot follows cbt closely at turn-off
xmin cbb boot vin vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only tracks vin, no DC current
xmgs gp sample cbb vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with cgp, ramps the boost on over about 100 ps
xmgb gp boot cbb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds gp at cbb above VDD - Vth
xmgp gp sample vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only turns xmtop off
xcgp gp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF

* RELEASE
* The pull-down is weaker than its cascode, so mid stays near VDD - Vth while boot
* comes down. mid sits at VDD while tracking, so the cascode never sees more than vin.
xmcas boot vdd mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps 3.2 V off the pull-down
xmoff mid hold vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weaker than the cascode
xmmid mid hold vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds mid against boot's kick

* WIRE ESTIMATES
cwhold hold vss 1f
cwcbt cbt vss 1f
cwcbb cbb vss 6f $ metal3 plate over substrate
cwgp gp vss 1f
cwmid mid vss 1f
.ends bootgate

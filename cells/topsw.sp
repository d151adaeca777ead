.subckt topsw top_p top_n on vrefp vdd vss

* GATE INVERTER
xmin gate on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 ns into both switch gates
xmip gate on vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* SWITCHES
* Wells sit at VDD because the top plates can rise above VREFP while converting.
xmsp top_p gate vrefp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=72 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ lvt, under 500 ohm at ss_cold
xmsn top_n gate vrefp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=72 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ lvt, under 500 ohm at ss_cold

* WIRE ESTIMATES
cwgate gate vss 2f $ shared gate line across both arrays
.ends topsw

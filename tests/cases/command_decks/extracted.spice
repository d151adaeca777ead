* The cells of bench model
* comparator, extracted by Magic
.subckt comparator inp inn clk outp outn vbn vcasc vdd vss
X0 x2_rp x2_lp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 vdd po vss sky130_fd_pr__res_high_po_0p69 l=41.3
.ends
* digbuf, schematic
.subckt digbuf in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
.ends

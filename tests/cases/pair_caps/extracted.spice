* two pairs with known wiring capacitance
.subckt cell a b c d vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 a vss 2f
C1 b vss 1.5e-15
C2 a b 0.5f
C3 c vss 0.004p
C4 d
+ vss 3000a
C5 c vdd 1f $ coupling to the supply
C6 d vdd c=1.2f
C7 vss vss 9f
C8 A VDD 0.25f
* C9 a vss 100f
.ends cell

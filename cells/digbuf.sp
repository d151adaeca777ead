.subckt digbuf in out vdd vss

* FIRST STAGE
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the bridge drives it
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about equal edges with mn1

* OUTPUT STAGE
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fan-out of 3
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 100 fF loads in under 1 ns

* WIRE ESTIMATE
cw mid vss 1f
.ends digbuf

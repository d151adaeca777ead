.subckt latch inp inn clk outp outn vdd vss

* CLOCK BUFFER
xmc1n clkb clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, digbuf drives it
xmc1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about equal edges
xmc2n clki clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the tail and four resets
xmc2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ fast release of the resets

* STRONGARM
xm0 sn clki vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ tail, sets the integration rate
xm1a xa inp sn vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ latch offset well under 15 mV, few fF on the preamp
xm1b xb inn sn vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xm1a
xm2a lp ln xa vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled, minimum for speed
xm2b ln lp xb vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm2a
xm3a lp ln vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled, restores the high side
xm3b ln lp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm3a
xm4a lp clki vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ output reset well within half a clock
xm4b ln clki vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xm4a
xm5a xa clki vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ internal reset, no memory between strobes
xm5b xb clki vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xm5a

* OUTPUT INVERTERS
* They give both StrongARM outputs the same load whatever the held state, so
* the last decision does not bias the next one.
xm6a rp lp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on lp
xm7a rp lp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about equal edges
xm6b rn ln vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xm6a
xm7b rn ln vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm7a

* SET-RESET LATCH
xm8a pa rn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair of the NOR
xm9a outp outn pa vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair of the NOR
xm10a outp rn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, loads rn lightly
xm11a outp outn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds outp low
xm8b pb rp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xm8a
xm9b outn outp pb vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xm9a
xm10b outn rp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xm10a
xm11b outn outp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xm11a

.ends latch

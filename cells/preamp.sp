.subckt preamp inp inn outp outn vbn vcasc vdd vss

* NOISE DESIGN
* Per side e_n^2 = 8kT/(3 gm1) + 4kT/(R gm1^2) + K/(Cox W L f). With gm1 = 0.5 mS
* and R = 20 kOhm the thermal part is 7.1 nV/rtHz differential. The 40 fF
* capacitors, the latch input and the wiring make C_L about 50 fF, so R C_L is
* 1 ns and the noise bandwidth 1/(4 R C_L) is 250 MHz, which integrates the
* thermal part to about 113 uV rms. The kit's nfet_01v8 flicker (NOIA 2.5e42,
* EF 0.84) has its corner in the tens of MHz for a small pair, so the pair is
* 28/0.5 um to hold the flicker part near 90 uV and the total near 145 uV.
* Note that the kit's thermal model (tnoimod = 1) gives the pair about 2.4 times
* 8kT/(3 gm1) in power, so .noise reads about 170 uV at typical.

* INPUT PAIR
xm1a da inp tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ gm1 0.56 mS at 30 uA, W L set the flicker
xm1b db inn tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ matches xm1a

* CASCODES
xm2a outn vcasc da vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ low Vgs leaves the pair its drain headroom
xm2b outp vcasc db vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches xm2a

* TAIL UNITS
xmt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=4.5 nf=3 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ 15 uA unit, Vdsat near 0.15 V
xmt2 tail vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=4.5 nf=3 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ matches xmt1
xmt3 tail vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=4.5 nf=3 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ matches xmt1
xmt4 tail vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=4.5 nf=3 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ matches xmt1

* LOADS
xr1a vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ 20 kOhm, 0.4 % sigma
xr1b vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=41.3 $ matches xr1a

* OUTPUT POLE
xc1a outn vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 $ 40 fF, sets the output pole
xc1b outp vss sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 $ matches xc1a

* WIRE ESTIMATES
cwtail tail vss 1f
cwda da vss 1f
cwdb db vss 1f
cwoutn outn vss 1f
cwoutp outp vss 1f
.ends preamp

.subckt preamp inp inn outp outn vbn vcasc vdd vss

* NOISE DESIGN
* Per side e_n^2 = 8kT/(3 gm1) + 4kT/(R gm1^2) + K/(Cox W L f) in the long-channel
* form, with gm1 = 0.5 mS and R = 20 kOhm. The kit's channel noise (BSIM4,
* tnoimod = 1) is about 1.65 x 4kT gm1 for this pair, 2.5 times the long-channel
* 2/3, so the thermal part is that much higher. The 40 fF capacitors set the
* output pole together with the latch input and the drawn wiring. The pair's
* 28/0.5 um area holds the flicker share of the noise power under about a fifth.
* The measured budget at each corner is in the design notes.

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

.ends preamp

.subckt capdrv bot vin boot up dn vrefp vrefn vdd vss units=512

* SIZES
* Switch widths follow the group, so every group settles with one time constant,
* and stop at the minimum width below about 16 units.
.param scale={units/512}
.param wup={max(0.42, 24*scale)} nfup={max(1, floor(wup/2))}
.param wdn={max(0.42, 8*scale)} nfdn={max(1, floor(wdn/2))}
.param wleg={max(0.42, 12*scale)} nfleg={max(1, floor(wleg/2))}
.param wbn={max(0.42, 2*scale)} wbp={max(0.84, 4*scale)}
.param wmn={max(0.42, 0.8*scale)} wmp={max(0.84, 1.6*scale)}

* REFERENCE SWITCHES
xmup bot gup vrefp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w={wup} nf={nfup}
+ ad={floor((nfup+1)/2)*wup/nfup*0.29} as={(nfup+1-floor((nfup+1)/2))*wup/nfup*0.29}
+ pd={floor((nfup+1)/2)*2*(wup/nfup+0.29)} ps={(nfup+1-floor((nfup+1)/2))*2*(wup/nfup+0.29)} $ about 500 ohm at ss_cold against the 1 kohm that settling allows
xmdn bot gdn vrefn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={wdn} nf={nfdn}
+ ad={floor((nfdn+1)/2)*wdn/nfdn*0.29} as={(nfdn+1-floor((nfdn+1)/2))*wdn/nfdn*0.29}
+ pd={floor((nfdn+1)/2)*2*(wdn/nfdn+0.29)} ps={(nfdn+1-floor((nfdn+1)/2))*2*(wdn/nfdn+0.29)} $ lvt, only 0.3 V of drive above VREFN at ss_cold

* INPUT LEG
xmleg bot boot vin vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={wleg} nf={nfleg}
+ ad={floor((nfleg+1)/2)*wleg/nfleg*0.29} as={(nfleg+1-floor((nfleg+1)/2))*wleg/nfleg*0.29}
+ pd={floor((nfleg+1)/2)*2*(wleg/nfleg+0.29)} ps={(nfleg+1-floor((nfleg+1)/2))*2*(wleg/nfleg+0.29)} $ 70 ohm, lvt keeps the body-effect spread small

* PULL-UP GATE, INVERTED THREE TIMES
xmu1n upb up vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the logic
xmu1p upb up vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for even edges
xmu2n upm upb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wmn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)} $ fan-out of about 3 to the last stage
xmu2p upm upb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wmp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)} $ twice the nmos
xmu3n gup upm vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wbn} ad={wbn*0.29} as={wbn*0.29} pd={2*(wbn+0.29)} ps={2*(wbn+0.29)} $ switch gate in about 1 ns
xmu3p gup upm vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wbp} ad={wbp*0.29} as={wbp*0.29} pd={2*(wbp+0.29)} ps={2*(wbp+0.29)} $ twice the nmos

* PULL-DOWN GATE, TWO INVERTERS
xmd1n dnb dn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the logic
xmd1p dnb dn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xmd2n gdn dnb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wmn} ad={wmn*0.29} as={wmn*0.29} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)} $ switch gate in about 1 ns
xmd2p gdn dnb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wmp} ad={wmp*0.29} as={wmp*0.29} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)} $ twice the nmos

* WIRE ESTIMATES
cwupb upb vss 1f
cwupm upm vss 1f
cwgup gup vss 1f
cwdnb dnb vss 1f
cwgdn gdn vss 1f
.ends capdrv

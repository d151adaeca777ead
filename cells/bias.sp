.subckt bias vbn vcasc vrefp vdd vss

* CONSTANT-GM CORE
xmn1 na na vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ pair's current density at 5 uA
xmn2 vbp na ns vss sky130_fd_pr__nfet_01v8 l=0.5 w=18 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ four times xmn1
xrs ns vss vss sky130_fd_pr__res_high_po w=0.69 l=27 $ sets gm of xmn1, same poly as the preamp loads keeps gm1 R fixed
xmp1 na vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low Vdsat leaves the vcasc branch 0.3 V of headroom
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xmp1

* TAIL GATE
xmp3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xmp1
xmn3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=1 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one third of a tail unit, so 12 times its current in the tail

* CASCODE GATE
* A replica of the core current through poly above VREFP. The offset grows from
* 0.26 V at ss_cold to 0.44 V at ff_hot, which keeps the pair out of triode at
* the slow corner and the cascode saturated at the fast one.
xmp4 vcasc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xmp1
xrc vcasc vrefp vss sky130_fd_pr__res_high_po w=0.35 l=77 $ 78 kOhm, vcasc = VREFP + 0.35 V at typical

* START-UP
* Without xms1 the core at ss_cold stays near zero current for about 0.19 ms
* after a 1 us supply ramp, until leakage lifts it (startup deck run for 20 ms
* with xms1 removed). xms1 pulls vbp down, so the tail is at its operating
* current 2 us after the ramp (startup bench); xms3 then shuts xms1 off.
xms1 vbp start na vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kicks the core out of zero current
xms2 start vss vdd vdd sky130_fd_pr__pfet_01v8 l=20 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xms3 start na vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns xms1 off once the core runs

* WIRE ESTIMATES
cwna na vss 1f
cwns ns vss 1f
cwvbp vbp vss 1f
cwstart start vss 1f
.ends bias

mosnib switch_ron: on-resistance of the top-plate switch, the MSB driver and the MSB input leg

* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
crefp vrefp 0 1n
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
crefn vrefn 0 1n

* CONTROL
* Every test holds its level from 300 ns to 400 ns, 500 ns, ... so the bootstrap
* capacitor charges first with sample low.
vhigh high_src 0 {vdd}
vlow low_src 0 0
vsample sample_src 0 pulse(0 {vdd} 300n 0.5n 0.5n 1u 2u)
xbon high_src on vdd 0 digbuf
xbup high_src up vdd 0 digbuf
xbdn high_src dn vdd 0 digbuf
xboff low_src off vdd 0 digbuf
xbsample sample_src sample vdd 0 digbuf

* TEST LEVELS
vlevel level_src 0 pwl(0 0.5 400n 0.5 405n 0.7 500n 0.7 505n 0.9 600n 0.9 605n 1.1 700n 1.1 705n 1.3)
vtop top_src 0 pwl(0 0.9 500n 0.9 505n 1.1 600n 1.1 605n 1.3)

* TOP-PLATE SWITCH
* Its reference pin steps through the top-plate range, and 10 uA flows through the P switch.
rtopref top_src topref 10
ctopref topref 0 1n
itop 0 top_p 10u
xtop top_p top_n on topref vdd 0 topsw
ctopp top_p 0 1p
ctopn top_n 0 1p

* MSB DRIVER, PULL-UP AND PULL-DOWN
iup bot_up 0 10u
xdrvup bot_up vcm 0 up off vrefp vrefn vdd 0 capdrv units=512
idn 0 bot_dn 10u
xdrvdn bot_dn vcm 0 off dn vrefp vrefn vdd 0 capdrv units=512
vcm_src cm_src 0 {vcmi}
rcm cm_src vcm 100
cbotup bot_up 0 1p
cbotdn bot_dn 0 1p

* MSB INPUT LEG WITH ITS BOOTGATE
rlevel level_src vin 100
xboot vin boot sample vdd 0 bootgate
cwboot boot 0 1f
ileg 0 bot_leg 10u
xdrvleg bot_leg vin boot off off vrefp vrefn vdd 0 capdrv units=512
cbotleg bot_leg 0 1p

.control
set num_threads=1
save v(top_p) v(topref) v(bot_up) v(vrefp) v(bot_dn) v(vrefn) v(bot_leg) v(vin)
tran 0.5n 800n
let rtop = (v(top_p) - v(topref)) / 10u
let rup = (v(vrefp) - v(bot_up)) / 10u
let rdn = (v(bot_dn) - v(vrefn)) / 10u
let rleg = (v(bot_leg) - v(vin)) / 10u
meas tran topsw_ron_0v9_ohm avg rtop from=480n to=500n
meas tran topsw_ron_1v1_ohm avg rtop from=580n to=600n
meas tran topsw_ron_1v3_ohm avg rtop from=680n to=700n
meas tran pullup_ron_ohm avg rup from=680n to=700n
meas tran pulldown_ron_ohm avg rdn from=680n to=700n
meas tran leg_ron_0v5_ohm avg rleg from=380n to=400n
meas tran leg_ron_0v7_ohm avg rleg from=480n to=500n
meas tran leg_ron_0v9_ohm avg rleg from=580n to=600n
meas tran leg_ron_1v1_ohm avg rleg from=680n to=700n
meas tran leg_ron_1v3_ohm avg rleg from=780n to=800n

* WORST CASES
let topsw_ron = topsw_ron_0v9_ohm
foreach level topsw_ron_1v1_ohm topsw_ron_1v3_ohm
  if $level > topsw_ron
    let topsw_ron = $level
  end
end
let legmax = leg_ron_0v5_ohm
let legmin = leg_ron_0v5_ohm
foreach level leg_ron_0v7_ohm leg_ron_0v9_ohm leg_ron_1v1_ohm leg_ron_1v3_ohm
  if $level > legmax
    let legmax = $level
  end
  if $level < legmin
    let legmin = $level
  end
end
let legvar = (legmax - legmin) / legmin * 100
echo "topsw_ron_ohm = $&topsw_ron"
echo "leg_ron_ohm = $&legmax"
echo "leg_ron_var_pct = $&legvar"
.endc
.end

mosnib capdrv_overlap: charge from VREFP to VREFN while an MSB driver's up and dn overlap

.include cells/logic_io.sp

* SUPPLY
vvdd vdd 0 {vdd}

* EDGES
* At the first edge up rises and dn falls, at the second up falls and dn rises, as
* the MSB group's controls do when its trial bit is set and then cleared. The
* falling control turns a switch off and the rising one turns a switch on, on the
* P side and on the N side, whose up and dn are swapped. A case's skew is how much
* later the rising control reaches its port than the falling one, so a positive
* skew breaks before it makes.
* Each control ramps over 200 ps into a digbuf, as the bridges drive it, and
* crosses half the supply at its port delay after the edge.
.param tedge1=50n tedge2=150n ramp=200p
.param bridge=0.40n
.param up_rise={bridge+routed_up9_rise} up_fall={bridge+routed_up9_fall}
.param dn_rise={bridge+routed_dn9_rise} dn_fall={bridge+routed_dn9_fall}

.subckt pair up_src dn_src vdd vcm cross_p cross_n
+ up_rise=1n up_fall=1n dn_rise=1n dn_fall=1n tedge1=50n tedge2=150n ramp=200p

* CONTROLS
vup up_src 0 pwl(0 0 {tedge1+up_rise-ramp/2} 0 {tedge1+up_rise+ramp/2} {vdd}
+ {tedge2+up_fall-ramp/2} {vdd} {tedge2+up_fall+ramp/2} 0)
vdn dn_src 0 pwl(0 {vdd} {tedge1+dn_fall-ramp/2} {vdd} {tedge1+dn_fall+ramp/2} 0
+ {tedge2+dn_rise-ramp/2} 0 {tedge2+dn_rise+ramp/2} {vdd})
xbup up_src up vdd 0 digbuf
xbdn dn_src dn vdd 0 digbuf

* REFERENCES, ONE PAIR A DRIVER
* Ideal sources, so that each one's current is that driver's alone.
vrefp_p refp_p 0 {vrefp}
vrefn_p refn_p 0 {vrefn}
vrefp_n refp_n 0 {vrefp}
vrefn_n refn_n 0 {vrefn}

* MSB DRIVERS AND THEIR PLATES
* Each bottom plate sees its 512 units in series with the rest of its array.
xdrvp botp vcm 0 up dn refp_p refn_p vdd 0 capdrv units=512
xdrvn botn vcm 0 dn up refp_n refn_n vdd 0 capdrv units=512
cbotp botp topp 4.73p
ctopp topp 0 4.73p
cbotn botn topn 4.73p
ctopn topn 0 4.73p

* PASSED CHARGE
* In fA, VREFP to VREFN: into VREFN while a plate rises, out of VREFP while it falls
bcross_p cross_p 0 v = 1e15*(i(vrefn_p)*(time < {tedge2-10n}) - i(vrefp_p)*(time >= {tedge2-10n}))
bcross_n cross_n 0 v = 1e15*(-i(vrefp_n)*(time < {tedge2-10n}) + i(vrefn_n)*(time >= {tedge2-10n}))
.ends pair

vcm cm 0 {vcmi}

* CASES
* bridges: every port at the bridges' 0.40 ns, as in the normal converter decks
* routed: the routed slow-corner delays of up[9] and dn[9]
* skew_p5: the falling control 5 ns ahead at both edges, the reference for the others
* skew_m0p5 to skew_m2: the rising control ahead, which the 5 ns bound on every
* control allows without a bound on skew
xbridges up_b dn_b vdd cm cross_bridges_p cross_bridges_n pair
+ up_rise={bridge} up_fall={bridge} dn_rise={bridge} dn_fall={bridge}
xrouted up_r dn_r vdd cm cross_routed_p cross_routed_n pair
+ up_rise={up_rise} up_fall={up_fall} dn_rise={dn_rise} dn_fall={dn_fall}
xskew_p5 up_5 dn_5 vdd cm cross_skew_p5_p cross_skew_p5_n pair
+ up_rise={bridge+5n} up_fall={bridge} dn_rise={bridge+5n} dn_fall={bridge}
xskew_m0p5 up_m05 dn_m05 vdd cm cross_skew_m0p5_p cross_skew_m0p5_n pair
+ up_rise={bridge} up_fall={bridge+0.5n} dn_rise={bridge} dn_fall={bridge+0.5n}
xskew_m1 up_m1 dn_m1 vdd cm cross_skew_m1_p cross_skew_m1_n pair
+ up_rise={bridge} up_fall={bridge+1n} dn_rise={bridge} dn_fall={bridge+1n}
xskew_m2 up_m2 dn_m2 vdd cm cross_skew_m2_p cross_skew_m2_n pair
+ up_rise={bridge} up_fall={bridge+2n} dn_rise={bridge} dn_fall={bridge+2n}

.control
set num_threads=1
save v(cross_bridges_p) v(cross_bridges_n) v(cross_routed_p) v(cross_routed_n)
+ v(cross_skew_p5_p) v(cross_skew_p5_n) v(cross_skew_m0p5_p) v(cross_skew_m0p5_n)
+ v(cross_skew_m1_p) v(cross_skew_m1_n) v(cross_skew_m2_p) v(cross_skew_m2_n)
tran 10p 250n

* CHARGE AT EACH EDGE, LESS THE REFERENCE CASE'S
* Both edges of the reference case move no charge across, so what it reads is the
* switches' gate coupling into the reference pins, the same in every case.
let unmeasured = 1e30
let worst_fc = 0
foreach case bridges routed skew_p5 skew_m0p5 skew_m1 skew_m2
  foreach side p n
    let edge1_fc = unmeasured
    let edge2_fc = unmeasured
    meas tran edge1_fc integ v(cross_{$case}_{$side}) from=40n to=140n
    meas tran edge2_fc integ v(cross_{$case}_{$side}) from=140n to=240n
    if edge1_fc eq unmeasured or edge2_fc eq unmeasured
      echo "capdrv_overlap: a charge was not measured"
      quit 1
    end
    let edge1_{$case}_{$side} = edge1_fc
    let edge2_{$case}_{$side} = edge2_fc
  end
end
foreach case bridges routed skew_m0p5 skew_m1 skew_m2
  let worst = 0
  foreach side p n
    foreach edge edge1 edge2
      let passed = {$edge}_{$case}_{$side} - {$edge}_skew_p5_{$side}
      if passed gt worst
        let worst = passed
      end
    end
  end
  let overlap_{$case}_fc = worst
  echo "overlap_{$case}_fc = $&worst"
end
.endc
.end

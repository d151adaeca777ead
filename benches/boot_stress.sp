mosnib boot_stress: terminal voltages of the bootstrap devices and input legs, 10 % beyond full scale
.param wide=1 vpp=1.76
.include benches/sampler_common.sp
.include benches/sampler_first_trial.sp

* INPUT, 100 OHM A SIDE
* Three tracks at the positive peak, then one at the negative peak after a step in
* cycle 8, away from tracking. The last track starts the N side at its 1.34 V peak
* with its MSB plate left at VREFN by the first trial.
vdiff diff 0 pwl(0 {vpp/2} {t0+5u} {vpp/2} {t0+5.1u} {-vpp/2})
vcm cm 0 {vcmi}
binp inp_src 0 v = v(cm) + v(diff)/2
binn inn_src 0 v = v(cm) - v(diff)/2
rinp inp_src vinp 100
rinn inn_src vinn 100

* Ground as a saved node, for the stress sums below
vzero zero 0 0

* The tight truncation-error control resolves the sub-nanosecond kicks at each
* switching edge, which a fixed 1 ns step would smooth away.
.options reltol=1e-4 trtol=1
.control
set num_threads=1
save vdd zero vinp vinn track_h track_l xs.boothp xs.bootlp xs.boothn xs.bootln
+ xs.botp9 xs.botp8 xs.botp7 xs.botp6 xs.botp5 xs.botp4 xs.botp3 xs.botp2 xs.botp1 xs.botp0 xs.botpd
+ xs.botn9 xs.botn8 xs.botn7 xs.botn6 xs.botn5 xs.botn4 xs.botn3 xs.botn2 xs.botn1 xs.botn0 xs.botnd
+ xs.xboothp.hold xs.xboothp.cbt xs.xboothp.cbb xs.xboothp.gp xs.xboothp.mid
+ xs.xbootlp.hold xs.xbootlp.cbt xs.xbootlp.cbb xs.xbootlp.gp xs.xbootlp.mid
+ xs.xboothn.hold xs.xboothn.cbt xs.xboothn.cbb xs.xboothn.gp xs.xboothn.mid
+ xs.xbootln.hold xs.xbootln.cbt xs.xbootln.cbb xs.xbootln.gp xs.xbootln.mid
define larger(m, x) (m + x + abs(m - x)) / 2
define peak(a, b) vecmax(abs(a - b))
set gs = 0
set gd = 0
set ds = 0
set runs = 0

* BOTH RANGES
foreach wide 1 0
  if $wide = 0
    alterparam vpp=0.88
    alterparam wide=0
    reset
  end
  tran 0.1n 8.25u 0 1n
  let vgs_max = $gs
  let vgd_max = $gd
  let vds_max = $ds

* Every device of the four bootgates, as drain, gate and source
  set gates = ( xs.xboothp xs.xbootlp xs.xboothn xs.xbootln )
  set boots = ( xs.boothp xs.bootlp xs.boothn xs.bootln )
  set inputs = ( vinp vinp vinn vinn )
  set samples = ( track_h track_l track_h track_l )
  let k = 1
  while k <= 4
    set x = $gates[$&k]
    set boot = $boots[$&k]
    set in = $inputs[$&k]
    set sample = $samples[$&k]
    set drains = ( {$x}.hold {$x}.hold {$x}.cbt {$x}.cbb $boot {$x}.cbb {$x}.gp {$x}.gp {$x}.gp $boot {$x}.mid {$x}.mid )
    set controls = ( $sample $sample $boot {$x}.hold {$x}.gp $boot $sample $boot $sample vdd {$x}.hold {$x}.hold )
    set sources = ( zero vdd vdd zero {$x}.cbt $in {$x}.cbb {$x}.cbb vdd {$x}.mid zero vdd )
    let j = 1
    while j <= 12
      set d = $drains[$&j]
      set g = $controls[$&j]
      set s = $sources[$&j]
      let vgs_max = larger(vgs_max, peak(v($g), v($s)))
      let vgd_max = larger(vgd_max, peak(v($g), v($d)))
      let vds_max = larger(vds_max, peak(v($d), v($s)))
      let j = j + 1
    end
    let k = k + 1
  end

* Every input leg, drain on the bottom plate and source on the input
  foreach side p n
    set in = vin$side
    set boot = xs.booth$side
    foreach group 9 8 7 6 5 4 3 2 1 0 d
      let vgs_max = larger(vgs_max, peak(v($boot), v($in)))
      let vgd_max = larger(vgd_max, peak(v($boot), v(xs.bot$side$group)))
      let vds_max = larger(vds_max, peak(v(xs.bot$side$group), v($in)))
      set boot = xs.bootl$side
    end
  end
  set gs = "$&vgs_max"
  set gd = "$&vgd_max"
  set ds = "$&vds_max"
  let count = $runs + 1
  set runs = "$&count"
end

* The figures are printed only once both ranges have run.
if $runs = 2
  echo "vgs_max_v = $gs"
  echo "vgd_max_v = $gd"
  echo "vds_max_v = $ds"
end
.endc
.end

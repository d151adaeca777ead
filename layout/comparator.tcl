set out build/layout
file mkdir $out
load comparator -silent
units microns

# HELPERS
proc grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}

# A via with its metal pads. Each pad reaches past the cut by the larger
# enclosure along the wire that it joins, so the rule holds in both directions.
proc via {layer x y} {
    set pads [dict get {
        viali {viali 0.085 0.085}
        via1 {via1 0.13 0.13 metal1 0.13 0.16 metal2 0.16 0.13}
        via2 {via2 0.14 0.14 metal2 0.185 0.14 metal3 0.17 0.185}
        via3 {via3 0.16 0.16 metal4 0.165 0.165}
    } $layer]
    foreach {type dx dy} $pads {
        rect $type [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

proc device {type orient x y args} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p guard 0
    foreach {key value} $args { dict set p $key $value }
    set saved [units]
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$p]
    units {*}$saved
    getcell $cell $orient child 0 0 parent $x $y
}

# SPINES
# The preamp sits below the latch. Taps drop on metal 1 to horizontal metal 2
# tracks, which meet vertical metal 3 spines. The two nets of a pair have
# spines mirrored about x = 0, and each of their tracks is either mirrored at
# the same height or spans the axis symmetrically. The supplies are a pair as
# well, so each left net has vss's spine beside it and each right net vdd's.
# The pairs' totals match, but their split between the supplies does not: da
# and db couple 0.11 and 1.77 fF to vdd, inp and inn 0.10 and 0.22 fF, outp
# and outn 3.15 and 3.43 fF, the rest of each going to vss. A supply step
# therefore reaches these pairs partly as a differential one.
set spine_x [dict create tail 0 clki 0]
foreach left {vss da inp pn vbn clk} right {vdd db inn po vcasc clkb} x {11.5 12.2 12.9 13.6 14.3 15.0} {
    dict set spine_x $left -$x
    dict set spine_x $right $x
}
foreach left {xa lp rp outp} right {xb ln rn outn} x {2.8 3.5 4.2 4.9} {
    dict set spine_x $left -$x
    dict set spine_x $right $x
}

# differential pairs
set mate [dict create]
foreach {left right} {inp inn da db pn po xa xb lp ln rp rn outp outn} {
    dict set mate $left $right
    dict set mate $right $left
}
set ring_x {vss 10 vdd 8.5}
set spine_y [dict create]

# Metal 2 track at y for net, with vias on the taps at xs, on its spine and,
# with inner set, on its own guard ring. It spans the axis out to its farthest
# tap or spine, unless split is set for a track that shares its height with
# the pair's other net.
proc track {net y xs {inner 1} {split 0}} {
    global spine_x spine_y ring_x
    foreach x $xs { via via1 $x $y }
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        lappend xs [expr {$sx - 0.2}] [expr {$sx + 0.2}]
        via via2 $sx $y
        dict lappend spine_y $net $y
    }
    if {$inner && [dict exists $ring_x $net]} {
        set rx [expr {[dict get $ring_x $net] * ([dict get $spine_x $net] < 0 ? -1 : 1)}]
        via via1 $rx $y
    }
    if {!$split} {
        set reach 0
        foreach x $xs { set reach [expr {max($reach, abs($x))}] }
        lappend xs -$reach $reach
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.13}]
}

# Row of single-finger l = 0.15 devices, each {x w left right gate}. Sources
# and drains go down to the slots in below (listed upward), gates up to the
# slots in above. A slot of two nets of a pair holds both at one height, each
# on its own side. A net listed twice takes its taps on the nearer slot, and
# the other one is a shield.
proc row {type below above devices} {
    global y mate
    set pad [dict get {nfet_01v8 0.275 pfet_01v8 0.32} $type]
    set shift [dict get {nfet_01v8 0.155 pfet_01v8 0.18} $type]
    set low [expr {$y + 0.3}]
    set bottom [expr {$low + 0.6 * [llength $below]}]
    set top $bottom
    set sd {}
    set gates {}
    foreach d $devices {
        lassign $d x w left right gate
        device $type 0 $x [expr {$bottom + $w / 2.0 + $shift}] w $w l 0.15 nf 1 botc 0
        set ypad [expr {$bottom + $w + $pad}]
        set top [expr {max($top, $ypad)}]
        dict lappend sd $left [expr {$x - 0.22}]
        dict lappend sd $right [expr {$x + 0.22}]
        dict lappend gates $gate [list $x $ypad]
    }
    set high [expr {$top + 0.6}]
    set slots {}
    foreach slot [lreverse $below] k [lreverse [lsearch -all $below *]] {
        lappend slots $slot [expr {$low + 0.6 * $k}] sd
    }
    foreach slot $above k [lsearch -all $above *] {
        lappend slots $slot [expr {$high + 0.6 * $k}] gate
    }

    # nearest slot of each net
    set tap_y [dict create]
    foreach {slot yt kind} $slots {
        foreach net $slot {
            if {![dict exists $tap_y $kind$net]} { dict set tap_y $kind$net $yt }
        }
    }

    # Both nets of a pair on two slots drop to the farther one, so their
    # drops cross the same tracks.
    set done {}
    foreach {slot yt kind} $slots {
        foreach net $slot {
            set xs {}
            if {[lsearch $done $kind$net] < 0} {
                lappend done $kind$net
                set reach $yt
                if {[dict exists $mate $net] && [dict exists $tap_y $kind[dict get $mate $net]]} {
                    set other [dict get $tap_y $kind[dict get $mate $net]]
                    set reach [expr {$kind eq "sd" ? min($yt, $other) : max($yt, $other)}]
                }
                if {$kind eq "sd" && [dict exists $sd $net]} {
                    foreach xc [dict get $sd $net] {
                        rect metal1 [expr {$xc - 0.115}] [expr {$reach - 0.13}] [expr {$xc + 0.115}] [expr {$bottom + 0.1}]
                        lappend xs $xc
                    }
                }
                if {$kind eq "gate" && [dict exists $gates $net]} {
                    foreach g [dict get $gates $net] {
                        lassign $g xc ypad
                        rect metal1 [expr {$xc - 0.115}] $ypad [expr {$xc + 0.115}] [expr {$reach + 0.13}]
                        lappend xs $xc
                    }
                }
            }
            track $net $yt $xs 1 [expr {[llength $slot] > 1}]
        }
    }
    set y [expr {$high + 0.6 * [llength $above]}]
}

# Tap ring of diffusion, local interconnect and metal 1 (type psd or nsd)
proc ring {type x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $type]
    foreach {layer h} [list $type 0.25 $contact 0.085 locali 0.165 viali 0.085 metal1 0.165] {
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
}

# PREAMP TAIL
# Twelve l = 1 fingers in one row: the four tail units, sources on vss.
set y_tail 0
device nfet_01v8 0 0 $y_tail w 1.5 l 1 nf 12
set vss_cols {}
set tail_cols {}
for {set k 0} {$k <= 12} {incr k} {
    lappend [expr {$k % 2 ? "tail_cols" : "vss_cols"}] [expr {-7.74 + 1.29 * $k}]
}
track vss [expr {$y_tail - 0.35}] $vss_cols
track tail [expr {$y_tail + 0.35}] $tail_cols
set pads {}
for {set k 0} {$k < 12} {incr k} { lappend pads [expr {-7.095 + 1.29 * $k}] }
track vbn [expr {$y_tail + 1.025}] $pads

# PREAMP INPUT PAIR
# Two rows of six 7 um fingers, D A B B A D over D B A A B D. A dummy's gate
# and outer diffusion are tied to the drain beside it, so LVS drops it as a
# shorted device and the dummies stay on the poly pitch. The extraction keeps
# the shorted dummies' junctions on da and db. inp is strapped above each row
# and inn below, so the rows mirror each other about the line between them
# with A and B exchanged.
proc pair_row {yc columns top bottom} {
    device nfet_01v8 0 0 $yc w 7 l 0.5 nf 6
    foreach net {da tail db} dy {1.5 0 -1.5} {
        set xs {}
        foreach c $columns k {0 1 2 3 4 5 6} {
            if {$c eq $net} { lappend xs [expr {-2.37 + 0.79 * $k}] }
        }
        track $net [expr {$yc + $dy}] $xs
    }
    foreach gates [list $top $bottom] sign {1 -1} {
        set xs {}
        foreach g [lrange $gates 1 end] { lappend xs [expr {-1.975 + 0.79 * $g}] }
        track [lindex $gates 0] [expr {$yc + 3.775 * $sign}] $xs

        # dummy gates to the outer drains
        foreach x {-1.975 1.975} xo {-2.37 2.37} {
            rect metal1 $x [expr {$yc + 3.66 * $sign}] $xo [expr {$yc + 3.89 * $sign}]
            rect metal1 [expr {$xo - 0.115}] [expr {$yc + 3.3 * $sign}] [expr {$xo + 0.115}] [expr {$yc + 3.89 * $sign}]
        }

        # vss shield outside the strap
        track vss [expr {$yc + 4.4 * $sign}] {} 0
    }
}
set y_p1 [expr {$y_tail + 6.4}]
set y_p2 [expr {$y_p1 + 8.8}]
pair_row $y_p1 {da da tail db tail da da} {inp 1 4} {inn 2 3}
pair_row $y_p2 {db db tail da tail db db} {inp 2 3} {inn 1 4}

# PREAMP CASCODES
# Two 5 um fingers per side, mirrored.
set y [expr {$y_p2 + 4.9}]
row nfet_01v8 {{da db} {pn po}} {vcasc} {
    {-3.0 5 da pn vcasc} {-1.8 5 pn da vcasc} {1.8 5 db po vcasc} {3.0 5 po db vcasc}
}
set preamp_top [expr {$y + 0.5}]
ring psd -10 [expr {$y_tail - 2}] 10 $preamp_top

# LOAD RESISTORS
# One array of four strips: dummy, pn load, po load, dummy. The loads run in
# opposite directions and are point-symmetric about the array's centre. Each
# load end leaves on metal 2 to a metal 3 riser beyond the array's end, to
# keep metal 2 off both load bodies. With the latch above, po couples 1.52 fF
# to vdd and 10.11 fF to vss, and pn 0.57 and 10.95 fF.
set res_l 41.3
set res_head [expr {$res_l / 2 + 1}]
set riser_x 22.35
proc load_end {net x y yt} {
    global spine_x spine_y riser_x
    set xo [expr {$x < 0 ? -$riser_x : $riser_x}]
    set sx [dict get $spine_x $net]
    via via1 $x $y
    rect metal2 [expr {min($x, $xo) - 0.2}] [expr {$y - 0.13}] [expr {max($x, $xo) + 0.2}] [expr {$y + 0.13}]
    via via2 $xo $y
    rect metal3 [expr {$xo - 0.17}] [expr {min($y, $yt) - 0.2}] [expr {$xo + 0.17}] [expr {max($y, $yt) + 0.2}]
    via via2 $xo $yt
    via via2 $sx $yt
    rect metal2 [expr {min($xo, $sx) - 0.2}] [expr {$yt - 0.13}] [expr {max($xo, $sx) + 0.2}] [expr {$yt + 0.13}]
    dict lappend spine_y $net $yt
}
set y_res [expr {$preamp_top + 3.5}]
device res_high_po_0p69 90 0 $y_res l $res_l nx 4

# dummies on vss
foreach dy {-1.755 1.755} {
    track vss [expr {$y_res + $dy}] [list -$res_head $res_head] 0
}

# load ends
load_end pn -$res_head [expr {$y_res - 0.585}] [expr {$y_res - 2.5}]
load_end po $res_head [expr {$y_res + 0.585}] [expr {$y_res + 2.5}]

# Supply ends. Each load's vdd end takes its riser and then 22.35 um of metal 2
# to the axis, where one metal 1 strap joins the two and feeds the vdd spine
# from its middle, so both loads see the same metal to the common point.
proc supply_end {x y yt} {
    global riser_x
    set xo [expr {$x < 0 ? -$riser_x : $riser_x}]
    via via1 $x $y
    rect metal2 [expr {min($x, $xo) - 0.2}] [expr {$y - 0.13}] [expr {max($x, $xo) + 0.2}] [expr {$y + 0.13}]
    via via2 $xo $y
    rect metal3 [expr {$xo - 0.17}] [expr {min($y, $yt) - 0.2}] [expr {$xo + 0.17}] [expr {max($y, $yt) + 0.2}]
    via via2 $xo $yt
    rect metal2 [expr {min($xo, 0) - 0.2}] [expr {$yt - 0.13}] [expr {max($xo, 0) + 0.2}] [expr {$yt + 0.13}]
    via via1 0 $yt
}
supply_end $res_head [expr {$y_res - 0.585}] [expr {$y_res - 2.5}]
supply_end -$res_head [expr {$y_res + 0.585}] [expr {$y_res + 2.5}]
rect metal1 -0.15 [expr {$y_res - 2.66}] 0.15 [expr {$y_res + 2.66}]
via via1 0 $y_res
set vdd_x [dict get $spine_x vdd]
rect metal2 -0.2 [expr {$y_res - 0.13}] [expr {$vdd_x + 0.2}] [expr {$y_res + 0.13}]
via via2 $vdd_x $y_res
dict lappend spine_y vdd $y_res

# OUTPUT CAPACITORS
# Over the resistor array, the right one mirrored. The generated cell has its
# top plate 0.73 um left of its origin and its bottom-plate metal 4 strip 2.59
# to 3.07 um right of it. A MiM edge keeps 1.34 um from any other metal 3.
device cap_mim_m3_1 0 -4.4 $y_res w 4.32 l 4.32
device cap_mim_m3_1 h 4.4 $y_res w 4.32 l 4.32

# bottom plates to vss below the array
set vss_x [dict get $spine_x vss]
foreach x {-1.57 1.57} {
    rect metal4 [expr {$x - 0.23}] $y_res [expr {$x + 0.23}] [expr {$y_res - 3.3}]
}
rect metal4 $vss_x [expr {$y_res - 2.7}] [expr {-$vss_x}] [expr {$y_res - 3.3}]
via via3 $vss_x [expr {$y_res - 3}]
dict lappend spine_y vss [expr {$y_res - 3}]

# top plates to the output spines
foreach net {pn po} x {-5.13 5.13} {
    set sx [dict get $spine_x $net]
    set yt [expr {$y_res + 3.5}]
    rect metal4 [expr {$x - 0.3}] $y_res [expr {$x + 0.3}] [expr {$yt + 0.3}]
    rect metal4 [expr {min($x, $sx) - 0.3}] [expr {$yt - 0.3}] [expr {max($x, $sx) + 0.3}] [expr {$yt + 0.3}]
    via via3 $sx $yt
    dict lappend spine_y $net $yt
}

# LATCH NMOS
# Input pair A B B A between dummies, the tail split to both ends. po drives
# the two outer fingers, beside the vss dummies, and pn the two inner ones,
# so po carries about 0.15 fF more wiring than pn. The order moves the trip
# point by about 0.07 mV, with a sign that follows the order.
set latch_bottom [expr {$y_res + 5}]
set y [expr {$latch_bottom + 0.5}]
row nfet_01v8 {sn vss xa xb vss} {vss po pn vss clki} {
    {-4.2 1.5 vss sn clki} {-3.0 2 vss vss vss} {-1.8 2 sn xa po} {-0.6 2 xb sn pn}
    {0.6 2 sn xb pn} {1.8 2 xa sn po} {3.0 2 vss vss vss} {4.2 1.5 sn vss clki}
}
# Cross-coupled pair at the centre, then output inverters and the NOR
# pull-downs. Each pair of gate tracks lies between two shields.
row nfet_01v8 {vss {outp outn} {rp rn} {lp ln} {xa xb}} {vss lp ln vss rp rn vss outp outn vss} {
    {-4.2 0.5 outp vss outn} {-3.0 0.5 vss outp rn} {-1.8 0.5 vss rp lp} {-0.6 1 lp xa ln}
    {0.6 1 xb ln lp} {1.8 0.5 rn vss ln} {3.0 0.5 outn vss rp} {4.2 0.5 vss outn outp}
}

# LATCH PMOS
# Cross-coupled pair, output and internal resets, output inverters and the
# NOR pull-ups, mirrored outward from the centre.
set nwell_bottom [expr {$y + 0.5}]
set y [expr {$nwell_bottom + 0.5}]
row pfet_01v8 {{outp outn} {pa pb} {rp rn} {xa xb} {lp ln} vdd} {clki vdd lp ln vdd rp rn vdd outp outn vdd} {
    {-6.6 1.5 outp pa outn} {-5.4 1.5 pa vdd rn} {-4.2 1 vdd rp lp} {-3.0 0.6 xa vdd clki}
    {-1.8 0.6 vdd lp clki} {-0.6 1 lp vdd ln} {0.6 1 vdd ln lp} {1.8 0.6 ln vdd clki}
    {3.0 0.6 vdd xb clki} {4.2 1 rn vdd ln} {5.4 1.5 vdd pb rp} {6.6 1.5 pb outn outp}
}

# CLOCK BUFFER
# At the far side from the preamp: pull-ups in the latch's n-well, then
# the pull-downs.
row pfet_01v8 {vdd clkb clki} {clk clkb} {{-0.6 1 vdd clkb clk} {0.6 3.5 clki vdd clkb}}
set nwell_top [expr {$y + 0.5}]
ring nsd -8.5 $nwell_bottom 8.5 $nwell_top
rect nwell -9 [expr {$nwell_bottom - 0.45}] 9 [expr {$nwell_top + 0.45}]
set y [expr {$nwell_top + 1}]
row nfet_01v8 {vss clkb clki} {clk clkb} {{-0.6 0.42 vss clkb clk} {0.6 1.5 clki vss clkb}}
ring psd -10 $latch_bottom 10 [expr {$y + 0.5}]

# SPINES AND PORTS
# Both spines of a pair run over the same height.
foreach {left right} {vss vdd da db inp inn pn po vbn vcasc clk clkb xa xb lp ln rp rn outp outn} {
    set ys [concat [dict get $spine_y $left] [dict get $spine_y $right]]
    dict set spine_y $left $ys
    dict set spine_y $right $ys
}
dict for {net ys} $spine_y {
    set x [dict get $spine_x $net]
    rect metal3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] \
        [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
}
set index 0
foreach port {inp inn clk outp outn vbn vcasc vdd vss} {
    set x [dict get $spine_x $port]
    set yl [expr {[tcl::mathfunc::min {*}[dict get $spine_y $port]] - 0.35}]
    box values $x $yl $x $yl
    label $port c metal3
    port make [incr index]
}

select top cell
drc check
drc catchup
puts "DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  [llength $boxes] $why: [lrange $boxes 0 2]" }
puts "Cell box: [box values]"
gds write $out/comparator.gds
quit -noprompt

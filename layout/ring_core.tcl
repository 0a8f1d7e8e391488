# HELPERS
# Every coordinate is in um. A device is drawn once by the kit's generator into
# a cell of its own and placed as an instance, because the generators always
# draw about the origin.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {x y half} {
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
}

proc via1 {x y} { square $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { square $x $y 0.14; sky130::via2_draw }
proc via3 {x y} { square $x $y 0.16; sky130::via3_draw }

# Tap or guard ring (li) up to metal 1
proc mcon {x y} {
    square $x $y 0.165
    paint li
    square $x $y 0.085
    sky130::mcon_draw
}

# Start a cell empty, also when an earlier run left it on disk
proc fresh {cell} {
    load $cell -silent
    box values -1000um -1000um 1000um 1000um
    select area
    delete
}

proc device {cell name parameters} {
    fresh $cell
    box values 0 0 0 0
    sky130::${name}_draw [dict merge [sky130::${name}_defaults] $parameters]
    save $cell
}

# Labels go on a square of their own, because Magic keeps a label only on
# paint of the cell that holds it.
proc pin {name layer x y {port 0}} {
    square $x $y 0.1
    paint $layer
    label $name c $layer
    if {$port} {
        port make
    }
}

proc place {cell x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

# DEVICES
# One generator finger is one schematic device. The pair and the loads are one
# multi-finger device each, wired finger by finger below, at the generator's
# own finger pitch (0.59) and gate contact rows (2.275 from the centre on the
# pair, 2.32 on the loads). Tail units come in pairs that share a drain, so
# every unit keeps its own source and resistor.
device pair sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.3 nf 16 guard 1}
device load sky130_fd_pr__pfet_01v8 {w 4 l 0.3 nf 12 guard 1}
device tail_pair sky130_fd_pr__nfet_01v8 {w 20 l 1 nf 2 guard 1}
device tail_res sky130_fd_pr__res_high_po_1p41 {w 1.41 l 6.7 nx 10 guard 1}
device load_res sky130_fd_pr__res_high_po_0p69 {w 0.69 l 14 nx 4 guard 1}
device stage_cap sky130_fd_pr__cap_mim_m3_1 {w 4.1 l 4.1}
device replica_load sky130_fd_pr__pfet_01v8 {w 4 l 0.3 nf 12 guard 1}
device replica_res sky130_fd_pr__res_high_po_0p69 {w 0.69 l 13.7 nx 4 guard 1}
device replica_tail_res sky130_fd_pr__res_high_po_1p41 {w 1.41 l 6.7 nx 8 guard 1}

# DELAY CELL AND REPLICA SLICE
# Cell pitch, device column centre, and the two output lines (metal 3) at the
# right edge. The next cell's gate buses reach back over these lines.
# A replica slice is a delay cell with eight tail units, its own loads and
# load resistors, no stage capacitors, and its pair gates tied to vdd (top)
# and vss (bottom). outn becomes vrep and outp the replica's high node.
set W 22.0
set cx 10.5
set xn 20.2
set xp 21.1
set yres 6.56
set ytail 24.5
set ypair 39.6
set yload 46.75
set yrl 53.675

foreach {cell pairs tail_res_cell load_cell load_res_cell gate stretch rail} {
    delay_cell 5 tail_res load load_res 2.32 0.0 9.0
    replica_slice 4 replica_tail_res replica_load replica_res 2.27 0.2 6.0
} {
    fresh $cell

    place $tail_res_cell $cx $yres
    # Tail pairs at 3.72 share their guard ring sides
    set middle [expr {($pairs - 1) / 2.0}]
    for {set i 0} {$i < $pairs} {incr i} {
        place tail_pair [expr {$cx + 3.72 * ($i - $middle)}] $ytail
    }
    place pair $cx $ypair
    place $load_cell $cx $yload
    place $load_res_cell $cx $yrl 90

    # Supply rails
    set vss_bottom [expr {$yres - 5.995}]
    set vss_top [expr {$yrl + 2.665}]
    rect m1 0 [expr {$vss_bottom - 0.175}] $W [expr {$vss_bottom + 0.175}]
    rect m1 0 [expr {$vss_top - 0.2}] $W [expr {$vss_top + 0.2}]
    rect m1 0.05 [expr {$vss_bottom - 0.175}] 0.45 [expr {$vss_top + 0.2}]
    for {set x [expr {$cx - $rail}]} {$x <= $cx + $rail} {set x [expr {$x + 1.5}]} {
        mcon $x $vss_bottom
        mcon $x $vss_top
    }

    # Tail resistors, tail devices and their taps
    # Each tail source drops straight onto its own resistor, so every unit
    # source stays apart.
    set sources {}
    for {set i 0} {$i < $pairs} {incr i} {
        set c [expr {$cx + 3.72 * ($i - $middle)}]
        lappend sources [expr {$c - 1.29}] [expr {$c + 1.29}]
        mcon $c [expr {$yres + 5.995}]
        mcon $c [expr {$ytail - 10.785}]
        rect m1 [expr {$c - 0.115}] [expr {$yres + 5.995}] [expr {$c + 0.115}] [expr {$ytail - 10.785}]
        via1 $c [expr {$ytail + 7.0}]
        via1 [expr {$c - 0.645}] [expr {$ytail + 10.275}]
        via1 [expr {$c + 0.645}] [expr {$ytail + 10.275}]
    }
    for {set j 0} {$j < 2 * $pairs} {incr j} {
        set x [lindex $sources $j]
        set r [expr {$cx + 1.89 * ($j - 2 * $middle - 0.5)}]
        rect m1 [expr {$r - 0.655}] $vss_bottom [expr {$r + 0.655}] [expr {$yres - 5.0}]
        via1 $x [expr {$yres + 4.94}]
        via1 $x [expr {$ytail - 9.75}]
        rect m2 [expr {$x - 0.15}] [expr {$yres + 4.94}] [expr {$x + 0.15}] [expr {$ytail - 9.75}]
    }
    # The replica's slices share one tail node, so there the drain bar runs the
    # whole slice and joins its neighbours.
    if {$cell eq "delay_cell"} {
        set reach [expr {3.72 * $middle + 0.3}]
        rect m2 [expr {$cx - $reach}] [expr {$ytail + 6.8}] [expr {$cx + $reach}] [expr {$ytail + 7.2}]
    } else {
        rect m2 0 [expr {$ytail + 6.8}] $W [expr {$ytail + 7.2}]
    }
    rect m2 0 [expr {$ytail + 10.09}] $W [expr {$ytail + 10.46}]
    via2 $cx [expr {$ytail + 7.0}]
    rect m3 [expr {$cx - 0.2}] [expr {$ytail + 7.0}] [expr {$cx + 0.2}] [expr {$ypair - 1.3}]
    foreach x [list [expr {$cx - 5.1}] [expr {$cx + 5.1}]] {
        mcon $x [expr {$ytail + 10.785}]
        mcon $x [expr {$ypair - 2.785}]
        rect m1 [expr {$x - 0.115}] [expr {$ytail + 10.785}] [expr {$x + 0.115}] [expr {$ypair - 2.785}]
    }

    # Input pair, common centroid ABBA
    # Strips alternate outn, tail, outp, tail, so gate k belongs to inp where its
    # drain strip is outn. inp takes the top gate contacts and inn the bottom ones.
    for {set k 0} {$k <= 16} {incr k} {
        set x [expr {$cx - 4.72 + 0.59 * $k}]
        if {$k % 2} {
            via1 $x [expr {$ypair - 1.3}]
        } elseif {$k % 4 == 0} {
            via1 $x $ypair
        } else {
            via1 $x [expr {$ypair + 1.3}]
        }
    }
    # A gate contact left without a via is grown to metal 1's minimum area.
    for {set k 1} {$k <= 16} {incr k} {
        set x [expr {$cx - 4.425 + 0.59 * ($k - 1)}]
        if {$k % 4 < 2} {
            via1 $x [expr {$ypair + 2.275}]
            rect m1 [expr {$x - 0.145}] [expr {$ypair - 2.48}] [expr {$x + 0.145}] [expr {$ypair - 2.16}]
        } else {
            via1 $x [expr {$ypair - 2.275}]
            rect m1 [expr {$x - 0.145}] [expr {$ypair + 2.16}] [expr {$x + 0.145}] [expr {$ypair + 2.48}]
        }
    }
    rect m2 [expr {$xn - $W - 0.2}] [expr {$ypair - 2.455}] [expr {$cx + 4.035 + 0.2}] [expr {$ypair - 2.095}]
    rect m2 [expr {$cx - 4.33}] [expr {$ypair - 1.48}] [expr {$cx + 4.33}] [expr {$ypair - 1.12}]
    rect m2 [expr {$cx - 4.92}] [expr {$ypair - 0.18}] [expr {$xn + 0.2}] [expr {$ypair + 0.18}]
    rect m2 [expr {$cx - 3.74}] [expr {$ypair + 1.12}] [expr {$xp + 0.2}] [expr {$ypair + 1.48}]
    rect m2 [expr {$xp - $W - 0.2}] [expr {$ypair + 2.095}] [expr {$cx + 4.425 + 0.2}] [expr {$ypair + 2.455}]
    via2 $cx [expr {$ypair - 1.3}]
    via2 $xn $ypair
    via2 $xp [expr {$ypair + 1.3}]
    if {$cell eq "delay_cell"} {
        via2 [expr {$xn - $W}] [expr {$ypair - 2.275}]
        via2 [expr {$xp - $W}] [expr {$ypair + 2.275}]
    } else {
        via1 0.25 [expr {$ypair - 2.275}]
        via2 1.0 [expr {$ypair + 2.275}]
        via2 1.0 [expr {$yload + 1.3}]
        rect m3 0.8 [expr {$ypair + 2.275}] 1.2 [expr {$yload + 1.3}]
    }

    # Loads, interdigitated
    # Even strips are vdd, odd strips alternate outn and outp. pgate takes the
    # bottom gate contacts.
    for {set k 0} {$k <= 12} {incr k} {
        set x [expr {$cx - 3.54 + 0.59 * $k}]
        if {$k % 2 == 0} {
            via1 $x [expr {$yload + 1.3}]
        } elseif {$k % 4 == 1} {
            via1 $x $yload
        } else {
            via1 $x [expr {$yload - 1.3}]
        }
    }
    for {set k 1} {$k <= 12} {incr k} {
        set x [expr {$cx - 3.245 + 0.59 * ($k - 1)}]
        via1 $x [expr {$yload - $gate}]
        rect m1 [expr {$x - 0.145}] [expr {$yload + $gate - 0.115}] [expr {$x + 0.145}] [expr {$yload + $gate + 0.205}]
    }
    rect m2 0 [expr {$yload - $gate - 0.18}] $W [expr {$yload - $gate + 0.18}]
    rect m2 [expr {$cx - 1.95}] [expr {$yload - 1.48}] [expr {$xp + 0.2}] [expr {$yload - 1.12}]
    rect m2 [expr {$cx - 3.15}] [expr {$yload - 0.18}] [expr {$xn + 0.2}] [expr {$yload + 0.18}]
    rect m2 0 [expr {$yload + 1.12}] $W [expr {$yload + 1.48}]
    via2 $xp [expr {$yload - 1.3}]
    via2 $xn $yload
    foreach x [list [expr {$cx - 4.11}] [expr {$cx + 4.11}]] {
        mcon $x [expr {$yload + 1.3}]
        via1 $x [expr {$yload + 1.3}]
    }

    # Load resistors, ABBA
    # Turned on their side, so the vdd ends face left and the output ends face the
    # output lines.
    set left [expr {$cx - 8.0 - $stretch}]
    rect m1 [expr {$left - 0.25}] [expr {$yrl - 2.05}] [expr {$left + 0.25}] [expr {$yrl + 2.05}]
    via1 $left [expr {$yrl - 1.755}]
    rect m2 [expr {$left - 0.15}] [expr {$yload + 1.3}] [expr {$left + 0.15}] [expr {$yrl - 1.755}]
    foreach offset {-1.755 -0.585 0.585 1.755} line [list $xn $xp $xp $xn] {
        set y [expr {$yrl + $offset}]
        via1 [expr {$cx + 8.3 + $stretch}] $y
        rect m2 [expr {$cx + 8.2 + $stretch}] [expr {$y - 0.18}] [expr {$line + 0.2}] [expr {$y + 0.18}]
        via2 $line $y
    }

    # Stage capacitors
    # Metal 3 must stay 1.34 um from a MIM plate, so both plates reach the output
    # lines in metal 4: the top plates straight across, the bottom plates round
    # the outside of the pair.
    set xcap 15.8
    set ycap {18.6 24.4}
    set ylow [expr {[lindex $ycap 0] - 2.8}]
    set yhigh [expr {[lindex $ycap 1] + 2.8}]
    if {$cell eq "delay_cell"} {
        foreach y $ycap {
            place stage_cap $xcap $y h
            rect m4 [expr {$xcap + 2.585}] [expr {$y - 0.4}] [expr {$xp + 0.25}] [expr {$y + 0.4}]
            via3 $xp $y
        }
        rect m4 [expr {$xcap - 2.96}] [expr {$ylow - 0.2}] [expr {$xcap - 2.48}] [expr {[lindex $ycap 0] - 2.19}]
        rect m4 [expr {$xcap - 2.96}] [expr {[lindex $ycap 1] + 2.19}] [expr {$xcap - 2.48}] [expr {$yhigh + 0.2}]
        foreach y [list $ylow $yhigh] {
            rect m4 [expr {$xcap - 2.96}] [expr {$y - 0.2}] [expr {$xn + 0.25}] [expr {$y + 0.2}]
            via3 $xn $y
        }
    }

    # Output lines
    rect m3 [expr {$xn - 0.2}] [expr {$ylow - 0.2}] [expr {$xn + 0.2}] [expr {$yrl + 1.955}]
    rect m3 [expr {$xp - 0.2}] [expr {[lindex $ycap 0] - 0.4}] [expr {$xp + 0.2}] [expr {$yrl + 0.785}]

    save $cell
}

# RING ROW
# Stage four returns to stage one crossed: its outn reaches the landing of
# stage one's inp and its outp the landing of inn, on two metal 4 wires.
fresh ring_row
for {set i 0} {$i < 4} {incr i} {
    place delay_cell [expr {$W * $i}] 0
}

set yreturn_n 43.0
set yreturn_p 36.2
set end [expr {3 * $W}]
rect m3 [expr {$xp - $W - 0.2}] [expr {$ypair + 2.275}] [expr {$xp - $W + 0.2}] $yreturn_n
rect m3 [expr {$xn - $W - 0.2}] $yreturn_p [expr {$xn - $W + 0.2}] [expr {$ypair - 2.275}]
via3 [expr {$xp - $W}] $yreturn_n
via3 [expr {$xn - $W}] $yreturn_p
via3 [expr {$end + $xn}] $yreturn_n
via3 [expr {$end + $xp}] $yreturn_p
rect m4 [expr {$xp - $W - 0.2}] [expr {$yreturn_n - 0.2}] [expr {$end + $xn + 0.2}] [expr {$yreturn_n + 0.2}]
rect m4 [expr {$xn - $W - 0.2}] [expr {$yreturn_p - 0.2}] [expr {$end + $xp + 0.2}] [expr {$yreturn_p + 0.2}]

# Ports and stage nodes
set ymid [expr {($ypair + $yload) / 2}]
pin outp metal3 [expr {$end + $xp}] $ymid 1
pin outn metal3 [expr {$end + $xn}] $ymid 1
pin pgate metal2 1.0 [expr {$yload - 2.32}] 1
pin ntail metal2 1.0 [expr {$ytail + 10.275}] 1
pin vdd metal2 1.0 [expr {$yload + 1.3}] 1
pin vss metal1 1.0 $vss_bottom 1
foreach stage {1 2 3} {
    set x0 [expr {$W * ($stage - 1)}]
    pin s${stage}p metal3 [expr {$x0 + $xp}] $ymid
    pin s${stage}n metal3 [expr {$x0 + $xn}] $ymid
}
save ring_row

# REPLICA CELL
# Three slices side by side. Their vrep lines and their high lines are tied on
# two metal 4 wires at the heights of the ring's return wire.
fresh replica_cell
for {set i 0} {$i < 3} {incr i} {
    place replica_slice [expr {$W * $i}] 0
}
set last [expr {2 * $W}]
rect m4 [expr {$xn - 0.2}] [expr {$yreturn_n - 0.2}] [expr {$last + $xn + 0.2}] [expr {$yreturn_n + 0.2}]
rect m4 [expr {$xp - 0.2}] [expr {$yreturn_p - 0.2}] [expr {$last + $xp + 0.2}] [expr {$yreturn_p + 0.2}]
for {set i 0} {$i < 3} {incr i} {
    via3 [expr {$W * $i + $xn}] $yreturn_n
    via3 [expr {$W * $i + $xp}] $yreturn_p
}
pin vrep metal3 [expr {$last + $xn}] $ymid 1
pin pgate metal2 1.0 [expr {$yload - 2.27}] 1
pin ntail metal2 1.0 [expr {$ytail + 10.275}] 1
pin vdd metal2 2.0 [expr {$yload + 1.3}] 1
pin vss metal1 1.0 $vss_bottom 1
pin high metal3 [expr {$last + $xp}] $ymid
save replica_cell


# REPLICA AMPLIFIER
# Local x runs from the replica's right edge (-3.5). The n devices stack in
# one column above the vss rail, the p devices share one row under the vdd
# line with their guard rings overlapped, and the five MIM plates lie in one
# row under the whole core. Every net between devices rises on its own metal 3
# lane at the x below.
device amp_tail sky130_fd_pr__nfet_01v8 {w 2 l 1 nf 13 guard 1}
device amp_pair sky130_fd_pr__nfet_01v8 {w 6 l 0.5 nf 32 guard 1}
device amp_mirror sky130_fd_pr__nfet_01v8 {w 10 l 1 nf 12 guard 1}
device amp_diode sky130_fd_pr__pfet_01v8_lvt {w 5 l 0.5 nf 6 guard 1}
device amp_cascode sky130_fd_pr__pfet_01v8_lvt {w 8 l 0.5 nf 3 guard 1}
device amp_bias sky130_fd_pr__pfet_01v8_lvt {w 2.5 l 0.5 nf 1 guard 1}
# The generator lists 30 um as its largest plate but draws the schematic's
# 35 um as asked, and both DRC decks pass it.
device amp_cap sky130_fd_pr__cap_mim_m3_1 {w 35 l 35 nx 5 ny 1}

proc tap {x y} { mcon $x $y; via1 $x $y }
proc bus {y x1 x2} { rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.18}] [expr {$x2 + 0.2}] [expr {$y + 0.18}] }
proc lane {x y1 y2} { rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }

# Strip k and gate g of a device of nf fingers at pitch p about x
proc strip {x nf p k} { expr {$x - $nf * $p / 2.0 + $p * $k} }
proc gate {x nf p g} { expr {$x - $nf * $p / 2.0 + $p * ($g - 0.5)} }

fresh replica_amp
set ax 11.6
set yt 3.5
set yp 11.5
set ym 24.0
set yq 44.0
set lane_vss -3.0
set lane_d1 6.0
set lane_tail 11.6
set lane_out 12.5
set lane_d3 15.5
set lane_vcas 19.985
set lane_d2 21.0
set lane_vrep 24.0

place amp_tail $ax $yt
place amp_pair $ax $yp
place amp_mirror $ax $ym
set xb1 1.23
set xb2 3.16
set xa 7.065
set xca 11.76
set xcb 15.27
set xb 19.965
place amp_bias $xb1 $yq
place amp_bias $xb2 $yq
place amp_diode $xa $yq
place amp_cascode $xca $yq
place amp_cascode $xcb $yq
place amp_diode $xb $yq

# Supplies
rect m1 -3.5 0.39 26.0 0.74
via1 $lane_vss 0.565
via2 $lane_vss 0.565
lane $lane_vss 0.565 21.0
rect m2 -3.5 47.87 -0.85 48.23
rect m2 -1.15 45.32 -0.85 48.23
bus 45.5 -1.0 25.1
foreach {x half} [list $xb1 1.23 $xb2 1.23 $xa 3.205 $xca 2.02 $xcb 2.02 $xb 3.205] {
    tap [expr {$x - $half + 0.265}] 45.5
    tap [expr {$x + $half - 0.265}] 45.5
}

# Tail and vcas sink
# Strips 0 to 12 alternate vss and tail, strip 13 is the vcas sink's drain.
for {set k 0} {$k <= 12} {incr k} {
    via1 [strip $ax 13 1.29 $k] [expr {$yt + ($k % 2 ? 0.5 : -0.5)}]
}
via1 [strip $ax 13 1.29 13] [expr {$yt + 0.5}]
for {set g 1} {$g <= 13} {incr g} {
    via1 [gate $ax 13 1.29 $g] [expr {$yt - 1.275}]
}
bus [expr {$yt - 1.275}] [gate $ax 13 1.29 1] [gate $ax 13 1.29 13]
bus [expr {$yt - 0.5}] $lane_vss [strip $ax 13 1.29 12]
bus [expr {$yt + 0.5}] [strip $ax 13 1.29 1] [strip $ax 13 1.29 11]
tap [expr {$ax - 9.22 + 0.265}] [expr {$yt - 0.5}]
via2 $lane_vss [expr {$yt - 0.5}]
via2 $lane_tail [expr {$yt + 0.5}]
via2 $lane_vcas [expr {$yt + 0.5}]
lane $lane_tail [expr {$yt + 0.5}] [expr {$yp - 1.5}]
lane $lane_vcas [expr {$yt + 0.5}] [expr {$yq - 4.32}]

# Input pair, common centroid ABBA
# Strips alternate d1, tail, d2, tail. inp takes the top gate contacts and inn
# the bottom ones.
for {set k 0} {$k <= 32} {incr k} {
    set x [strip $ax 32 0.79 $k]
    if {$k % 2} {
        via1 $x [expr {$yp - 1.5}]
    } elseif {$k % 4 == 0} {
        via1 $x [expr {$yp + 1.5}]
    } else {
        via1 $x $yp
    }
}
for {set g 1} {$g <= 32} {incr g} {
    via1 [gate $ax 32 0.79 $g] [expr {$yp + ($g % 4 < 2 ? 3.275 : -3.275)}]
}
bus [expr {$yp + 3.275}] [gate $ax 32 0.79 1] [expr {$lane_vrep + 0.1}]
bus [expr {$yp - 3.275}] [gate $ax 32 0.79 2] [gate $ax 32 0.79 31]
bus [expr {$yp + 1.5}] [strip $ax 32 0.79 0] [strip $ax 32 0.79 32]
bus $yp [strip $ax 32 0.79 2] [strip $ax 32 0.79 30]
bus [expr {$yp - 1.5}] [strip $ax 32 0.79 1] [strip $ax 32 0.79 31]
set guard [expr {$ax - 13.475 + 0.265}]
tap $guard 9.0
rect m2 $lane_vss 8.82 $guard 9.18
via2 $lane_vss 9.0
via2 $lane_tail [expr {$yp - 1.5}]
via2 $lane_d1 [expr {$yp + 1.5}]
via2 $lane_d2 $yp
via2 $lane_vrep [expr {$yp + 3.275}]
lane $lane_d1 [expr {$yp + 1.5}] $yq
lane $lane_d2 $yp $yq
lane $lane_vrep [expr {$yp + 3.275}] 43.2

# NMOS mirror
# Even strips are drains, d3 on 0, 4, 8, 12 and out on 2, 6, 10. Every gate is d3.
for {set k 0} {$k <= 12} {incr k} {
    set x [strip $ax 12 1.29 $k]
    if {$k % 2} {
        via1 $x [expr {$ym - 3.0}]
    } elseif {$k % 4 == 0} {
        via1 $x [expr {$ym + 3.0}]
    } else {
        via1 $x $ym
    }
}
for {set g 1} {$g <= 12} {incr g} {
    via1 [gate $ax 12 1.29 $g] [expr {$ym - 5.275}]
}
bus [expr {$ym - 5.275}] [gate $ax 12 1.29 1] [gate $ax 12 1.29 12]
bus [expr {$ym - 3.0}] $lane_vss [strip $ax 12 1.29 11]
bus $ym [strip $ax 12 1.29 2] [strip $ax 12 1.29 10]
bus [expr {$ym + 3.0}] [strip $ax 12 1.29 0] [strip $ax 12 1.29 12]
tap [expr {$ax - 8.575 + 0.265}] [expr {$ym - 3.0}]
via2 $lane_vss [expr {$ym - 3.0}]
via2 $lane_out $ym
via2 $lane_d3 [expr {$ym - 5.275}]
via2 $lane_d3 [expr {$ym + 3.0}]
lane $lane_out $ym 53.2
lane $lane_d3 [expr {$ym - 5.275}] $yq

# P devices
# Diodes: odd strips are vdd, drains d1 (d2) and x3 (x4) alternate on the
# even ones. Cascodes: x3 (x4) on strips 0 and 2.
foreach {x near far} [list $xa {0 4} {2 6} $xb {2 6} {0 4}] {
    for {set k 0} {$k <= 6} {incr k} {
        set y [expr {$k % 2 ? $yq + 1.5 : ($k in $near ? $yq : $yq - 1.5)}]
        via1 [strip $x 6 0.79 $k] $y
    }
    for {set g 1} {$g <= 6} {incr g} {
        via1 [gate $x 6 0.79 $g] [expr {$yq - 2.82}]
    }
    bus [expr {$yq - 2.82}] [gate $x 6 0.79 1] [gate $x 6 0.79 6]
    bus $yq [strip $x 6 0.79 [lindex $near 0]] [strip $x 6 0.79 [lindex $near 1]]
}
foreach x [list $xca $xcb] {
    for {set k 0} {$k <= 3} {incr k} {
        via1 [strip $x 3 0.79 $k] [expr {$k % 2 ? $yq : $yq - 1.5}]
    }
    for {set g 1} {$g <= 3} {incr g} {
        via1 [gate $x 3 0.79 $g] [expr {$yq - 4.32}]
    }
    bus $yq [strip $x 3 0.79 1] [strip $x 3 0.79 3]
}
bus [expr {$yq - 1.5}] [strip $xa 6 0.79 2] [strip $xca 3 0.79 2]
bus [expr {$yq - 1.5}] [strip $xcb 3 0.79 0] [strip $xb 6 0.79 4]
bus [expr {$yq - 4.32}] $xb2 $lane_vcas
via2 $lane_vcas [expr {$yq - 4.32}]
via2 $lane_d1 [expr {$yq - 2.82}]
via2 $lane_d1 $yq
via2 $lane_d2 [expr {$yq - 2.82}]
via2 $lane_d2 $yq
via2 $lane_out $yq
via2 $lane_d3 $yq

# Cascode bias
# vb1 joins the first diode's drain and gate to the second's source, and the
# second's gate and drain reach the vcas bus on one wide metal 2 block.
via1 [strip $xb1 1 0.79 0] 44.9
rect m2 0.685 44.77 0.985 45.5
via1 [strip $xb1 1 0.79 1] $yq
via1 [strip $xb2 1 0.79 0] $yq
via1 $xb1 [expr {$yq - 1.57}]
rect m2 1.08 [expr {$yq - 1.57}] 1.38 $yq
bus $yq 1.28 [strip $xb2 1 0.79 0]
via1 $xb2 [expr {$yq - 1.57}]
via1 [strip $xb2 1 0.79 1] 43.2
rect m2 3.01 [expr {$yq - 4.5}] 3.705 43.33

# Compensation plates
# Bottom plates (out) meet below the row, top plates (vdd) above it, and each
# reaches the column on its own metal 4 vertical.
set xcaps -67.55
set ycaps -19.2
place amp_cap $xcaps $ycaps
for {set i 0} {$i < 5} {incr i} {
    set c [expr {$xcaps + 38.06 * ($i - 2)}]
    rect m4 [expr {$c - 1.0}] [expr {$ycaps + 17.2}] [expr {$c + 1.0}] [expr {$ycaps + 19.4}]
    rect m4 [expr {$c + 17.93}] [expr {$ycaps - 19.4}] [expr {$c + 18.41}] [expr {$ycaps - 17.5}]
}
rect m4 [expr {$xcaps - 77.12}] [expr {$ycaps + 19.0}] 25.3 [expr {$ycaps + 19.4}]
rect m4 [expr {$xcaps - 58.19}] [expr {$ycaps - 19.4}] 27.7 [expr {$ycaps - 19.0}]
rect m4 24.9 [expr {$ycaps + 19.0}] 25.3 45.66
via2 25.1 45.5
via3 25.1 45.5
rect m3 24.9 45.15 25.3 45.85
rect m4 27.3 [expr {$ycaps - 19.4}] 27.7 53.2
rect m4 12.3 52.8 27.7 53.2
via3 $lane_out 53.0

pin inp metal2 [gate $ax 32 0.79 1] [expr {$yp + 3.275}] 1
pin inn metal2 [gate $ax 32 0.79 2] [expr {$yp - 3.275}] 1
pin out metal3 $lane_out 50.0 1
pin nbias metal2 [gate $ax 13 1.29 1] [expr {$yt - 1.275}] 1
pin vdd metal2 -3.0 48.05 1
pin vss metal1 -3.0 0.565 1
save replica_amp

# RING CORE
# The replica abuts the row as a fifth cell would, so pgate, ntail, vdd and vss
# run straight on. vrep crosses to the amplifier on metal 4, and the
# amplifier's output climbs over its own p devices to the pgate bus.
set xreplica [expr {4 * $W}]
set xamp [expr {$xreplica + 3 * $W + 3.5}]
fresh ring_core
place ring_row 0 0
place replica_cell $xreplica 0
place replica_amp $xamp 0

set xvrep [expr {$xreplica + 2 * $W + $xn}]
rect m4 [expr {$xvrep - 0.2}] [expr {$yreturn_n - 0.2}] [expr {$xamp + $lane_vrep + 0.2}] [expr {$yreturn_n + 0.2}]
via3 [expr {$xamp + $lane_vrep}] $yreturn_n

set ypgate [expr {$yload - 2.27}]
rect m2 [expr {$xamp - 3.5}] [expr {$ypgate - 0.18}] [expr {$xamp - 1.86}] [expr {$ypgate + 0.18}]
via2 [expr {$xamp - 2.0}] $ypgate
rect m3 [expr {$xamp - 2.2}] [expr {$ypgate - 0.14}] [expr {$xamp - 1.8}] 52.2
rect m3 [expr {$xamp - 2.2}] 51.8 [expr {$xamp + $lane_out + 0.2}] 52.2

pin outp metal3 [expr {3 * $W + $xp}] $ymid 1
pin outn metal3 [expr {3 * $W + $xn}] $ymid 1
pin ntail metal2 1.0 [expr {$ytail + 10.275}] 1
pin vref metal2 [expr {$xamp + [gate $ax 32 0.79 2]}] [expr {$yp - 3.275}] 1
pin nbias metal2 [expr {$xamp + [gate $ax 13 1.29 1]}] [expr {$yt - 1.275}] 1
pin vdd metal2 1.0 [expr {$yload + 1.3}] 1
pin vss metal1 1.0 $vss_bottom 1
pin vrep metal4 [expr {$xvrep + 2.0}] $yreturn_n
pin pgate metal3 [expr {$xamp - 2.0}] 50.0
foreach stage {1 2 3} {
    set x0 [expr {$W * ($stage - 1)}]
    pin s${stage}p metal3 [expr {$x0 + $xp}] $ymid
    pin s${stage}n metal3 [expr {$x0 + $xn}] $ymid
}
save ring_core

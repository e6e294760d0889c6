drc off
load core -silent

proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# metal1 pads run along a vertical strip (v) or a horizontal bar (h)
proc via1 {x y {along v}} {
    if {$along eq "v"} { set dx 0.13; set dy 0.16 } else { set dx 0.16; set dy 0.13 }
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal2 to metal4 over a via1 pad, metal3 at its minimum area
proc via23 {x y} {
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
    rect metal4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc hwire {layer y x0 x1 {width 0.3}} { rect $layer $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}] }
proc vwire {layer x y0 y1 {width 0.5}} { rect $layer [expr {$x - $width / 2}] $y0 [expr {$x + $width / 2}] $y1 }

# the generator puts the lower left corner of the device's abutment box at the box
proc place {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$args
}

# tie a tap ring side (0.17 um of li at x) to metal1 reaching over to xfar
proc tie {x y0 y1 xfar} {
    rect mcon [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect metal1 [expr {min($x - 0.145, $xfar)}] [expr {$y0 - 0.06}] [expr {max($x + 0.145, $xfar)}] [expr {$y1 + 0.06}]
}

proc pin {name layer x0 y0 x1 y1 index} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# array plan
# rows from the top, columns from the left, inside one ring of dummies. every
# position has its point mirror through the centre in the same group, so each
# range, and the gain diodes (g), share the array centroid. ranges 3 and 4 sit
# on either side of the centre. range 0 is kept out of the middle row, so that
# its output runs in two rows only.
set plan {
    {0 0 1 2 0 0}
    {1 g 3 4 g 1}
    {0 0 2 1 0 0}
}
set pitch_x 7.86
set pitch_y 7.57
set columns 8
set rows 5

# track heights above the row centre
# out0 runs on metal4 over the gap between the out1 and out2 tracks, because
# every femtofarad on out0 adds to the carry into the next slice.
set track(vg) 3.275
set track(in) 2.45
set track(out1) 1.7
set track(out0) 0.85
set track(out2) 0.0
set track(out3) -0.85
set track(out4) -1.7
set track(vcas) -2.275
set track(vss) -3.2

# buses right of the array
set bus_x 64.0
foreach net {out1 out2 out3 out4 vcas vg in vss} {
    set bus($net) $bus_x
    set bus_x [expr {$bus_x + 1.0}]
}

# units and cascodes
# offsets from a slot's corner, and the strip and contact offsets used below,
# are those of the generated unit (w 6 l 4.5) and cascode (w 4 l 0.5).
set unit_count 0
set diode_count 0
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {$i * $pitch_x}]
        set y [expr {$j * $pitch_y}]
        set cx [expr {$x + 2.965}]
        set cy [expr {$y + 3.785}]
        set kx [expr {$cx + 3.93}]
        if {$i == 0 || $i == $columns - 1 || $j == 0 || $j == $rows - 1} {
            set role dummy
        } else {
            set role [lindex $plan [expr {$rows - 2 - $j}] [expr {$i - 1}]]
        }
        switch $role {
            dummy {
                set name xdummy${i}_$j
                set cascode xdummycascode${i}_$j
            }
            g {
                set name xdiode$diode_count
                set cascode xdummycascode${i}_$j
                incr diode_count
            }
            default {
                set name xunit$unit_count
                set cascode xcascode$unit_count
                incr unit_count
            }
        }
        place $name sky130_fd_pr__nfet_01v8 $x $y w 6 l 4.5 nf 1
        place $cascode sky130_fd_pr__nfet_01v8 [expr {$x + 5.93}] [expr {$y + 1.0}] w 4 l 0.5 nf 1
        set cell($i,$j) [list $role $cx $cy $kx]
    }
}

# dummy metal
# every terminal of a dummy is shorted to its tap ring, which is vss.
foreach key [array names cell] {
    lassign $cell($key) role cx cy kx
    if {$role eq "dummy"} {
        rect metal1 [expr {$cx - 3.11}] [expr {$cy - 3.39}] [expr {$cx + 2.51}] [expr {$cy + 3.39}]
        rect metal1 [expr {$cx + 2.28}] [expr {$cy - 2.39}] [expr {$kx + 0.51}] [expr {$cy + 2.39}]
        rect mcon [expr {$cx - 3.05}] [expr {$cy - 2.0}] [expr {$cx - 2.88}] [expr {$cy + 2.0}]
    } elseif {$role eq "g"} {
        rect metal1 [expr {$kx - 0.51}] [expr {$cy - 2.39}] [expr {$kx + 0.51}] [expr {$cy + 2.39}]
        tie [expr {$kx + 0.965}] [expr {$cy - 1.5}] [expr {$cy + 1.5}] [expr {$kx + 0.51}]
    }
}

# live rows
for {set j 1} {$j < $rows - 1} {incr j} {
    array unset start
    for {set i 0} {$i < $columns} {incr i} {
        lassign $cell($i,$j) role cx cy kx
        if {$role eq "dummy"} {
            via1 $cx [expr {$cy + $track(vss)}]
            lappend start(vss) $cx
            continue
        }

        # gate and source
        via1 $cx [expr {$cy + $track(vg)}] h
        via1 [expr {$cx - 2.395}] [expr {$cy + $track(in)}]
        lappend start(vg) $cx
        lappend start(in) [expr {$cx - 2.395}]

        if {$role eq "g"} {
            # diode: drain strip up to the gate contact
            rect metal1 [expr {$cx + 2.1}] [expr {$cy + 2.9}] [expr {$cx + 2.51}] [expr {$cy + 3.39}]
            continue
        }

        # drain to cascode source, cascode gate and drain
        rect metal1 [expr {$cx + 2.28}] [expr {$cy - 0.15}] [expr {$kx - 0.28}] [expr {$cy + 0.15}]
        via1 $kx [expr {$cy + $track(vcas)}] h
        set out out$role
        via1 [expr {$kx + 0.395}] [expr {$cy + $track($out)}]
        lappend start(vcas) $kx
        if {$role == 0} {
            via23 [expr {$kx + 0.395}] [expr {$cy + $track(out0)}]
            lappend out0_drains($j) [expr {$kx + 0.395}]
        } else {
            lappend start($out) [expr {$kx + 0.395}]
        }
    }
    foreach net [array names start] {
        set y [expr {$cy + $track($net)}]
        if {![info exists lowest($net)]} { set lowest($net) $y }
        set highest($net) $y
        hwire metal2 $y [expr {[tcl::mathfunc::min {*}$start($net)] - 0.2}] [expr {$bus($net) + 0.19}]
        via2 $bus($net) $y
    }
}
set array_top [expr {$rows * $pitch_y}]

# booster
set amp_x 74.0
set amp_cx [expr {$amp_x + 9.39}]
set amp_cy 10.785
place xamp sky130_fd_pr__nfet_01v8_lvt $amp_x 0 w 20 l 0.2 nf 36

# amplifier strips: even ones are sources, odd ones drains
for {set k 0} {$k <= 36} {incr k} {
    set x [expr {$amp_cx - 8.82 + 0.49 * $k}]
    if {$k % 2 == 0} {
        via1 $x [expr {$amp_cy - 9.0}]
        via1 $x [expr {$amp_cy - 3.0}]
    } else {
        via1 $x [expr {$amp_cy + 3.0}]
        via1 $x [expr {$amp_cy + 9.0}]
    }
}
set strip_left [expr {$amp_cx - 8.82 - 0.2}]
set strip_right [expr {$amp_cx + 8.82 + 0.2}]
hwire metal2 [expr {$amp_cy - 9.0}] [expr {$bus(vss) - 0.19}] $strip_right
hwire metal2 [expr {$amp_cy - 3.0}] $strip_left $strip_right
hwire metal2 [expr {$amp_cy + 3.0}] [expr {$strip_left + 0.49}] [expr {$strip_right - 0.49}]
hwire metal2 [expr {$amp_cy + 9.0}] [expr {$strip_left + 0.49}] [expr {$strip_right - 0.49}]
via2 $bus(vss) [expr {$amp_cy - 9.0}]
tie [expr {$amp_x + 18.78}] 12.0 18.0 [expr {$amp_cx + 8.82 - 0.115}]

# amplifier gate: odd fingers contact at the top, even ones at the bottom
set gate_top [expr {$amp_cy + 10.275}]
set gate_bottom [expr {$amp_cy - 10.275}]
hwire metal1 $gate_top [expr {$amp_cx - 8.085 - 0.145}] [expr {$amp_cx + 8.575 + 0.145}] 0.23
hwire metal1 $gate_bottom [expr {$amp_cx - 8.575 - 0.145}] [expr {$amp_cx + 8.085 + 0.145}] 0.23
set riser [expr {$amp_cx + 7.6}]
foreach y [list $gate_top $gate_bottom] {
    via1 $riser $y h
    via2 $riser $y
}
vwire metal3 $riser $gate_bottom $gate_top
hwire metal2 $gate_bottom [expr {$bus(in) - 0.19}] $riser
via2 $bus(in) $gate_bottom

# pfets, diffusion tops aligned so that one metal1 bar joins their gates
set top 35.0
set pload_x 74.0
set pload_cx [expr {$pload_x + 2.04}]
place xpload sky130_fd_pr__pfet_01v8 $pload_x [expr {$top - 5.0 - 5.83}] w 10 l 0.2 nf 6
set pdiode_x 80.0
set pdiode_cx [expr {$pdiode_x + 0.815}]
place xpdiode sky130_fd_pr__pfet_01v8 $pdiode_x [expr {$top - 1.0 - 1.83}] w 2 l 0.2 nf 1
set pcas_x 83.6
set pcas_cx [expr {$pcas_x + 0.815}]
place xpcas sky130_fd_pr__pfet_01v8 $pcas_x [expr {$top - 0.21 - 1.04}] w 0.42 l 0.2 nf 1

# gates
rect poly [expr {$pload_cx - 1.325}] [expr {$top + 0.1}] [expr {$pload_cx + 1.325}] [expr {$top + 0.485}]
hwire metal1 [expr {$top + 0.32}] [expr {$pload_cx - 1.37}] [expr {$pcas_cx + 0.145}] 0.23
rect metal1 [expr {$pdiode_cx + 0.13}] [expr {$top - 0.1}] [expr {$pdiode_cx + 0.36}] [expr {$top + 0.435}]

# bottom gate contacts, widened to the metal1 minimum area
hwire metal1 [expr {$top - 10.32}] [expr {$pload_cx - 1.225 - 0.145}] [expr {$pload_cx + 0.735 + 0.145}] 0.23
rect metal1 [expr {$pdiode_cx - 0.145}] [expr {$top - 2.55}] [expr {$pdiode_cx + 0.145}] [expr {$top - 2.205}]
rect metal1 [expr {$pcas_cx - 0.145}] [expr {$top - 0.97}] [expr {$pcas_cx + 0.145}] [expr {$top - 0.625}]

# sources and wells
set vdd_y [expr {$top - 0.21}]
for {set k 0} {$k <= 6} {incr k 2} {
    via1 [expr {$pload_cx - 1.47 + 0.49 * $k}] $vdd_y
}
via1 [expr {$pdiode_cx - 0.245}] $vdd_y
via1 [expr {$pcas_cx - 0.245}] $vdd_y
hwire metal2 $vdd_y [expr {$pload_cx - 1.47 - 0.2}] [expr {$pcas_cx - 0.245 + 0.13}]
tie $pload_x [expr {$top - 9.0}] [expr {$top - 2.0}] [expr {$pload_cx - 1.47 + 0.115}]
tie $pdiode_x [expr {$top - 1.7}] [expr {$top - 0.9}] [expr {$pdiode_cx - 0.245 + 0.115}]
tie $pcas_x [expr {$top - 0.35}] [expr {$top - 0.07}] [expr {$pcas_cx - 0.245 + 0.115}]

# load drains to the gate bus
set vg_y 30.6
for {set k 1} {$k <= 5} {incr k 2} {
    via1 [expr {$pload_cx - 1.47 + 0.49 * $k}] $vg_y
}
hwire metal2 $vg_y [expr {$bus(vg) - 0.19}] [expr {$pload_cx + 0.98 + 0.2}]
via2 $bus(vg) $vg_y
set vg_riser [expr {$amp_x + 1.5}]
via2 $vg_riser $vg_y
via2 $vg_riser [expr {$amp_cy + 9.0}]
vwire metal3 $vg_riser [expr {$amp_cy + 9.0}] $vg_y

# cascode bias pfet drain
set vcas_y 31.6
set pcas_drain [expr {$pcas_cx + 0.245}]
via1 $pcas_drain $vdd_y
rect metal2 [expr {$pcas_drain - 0.15}] [expr {$vcas_y - 0.15}] [expr {$pcas_drain + 0.15}] [expr {$vdd_y + 0.13}]

# cascode bias string above the amplifier, casmid in the middle
set bias_y 25.285
set casb_x 79.5
set casb_cx [expr {$casb_x + 0.965}]
place xcasb sky130_fd_pr__nfet_01v8_lvt $casb_x [expr {$bias_y - 2.785}] w 4 l 0.5 nf 1
set casa_x [expr {$casb_x + 1.93 + 0.6}]
set casa_cx [expr {$casa_x + 4.715}]
place xcasa sky130_fd_pr__nfet_01v8 $casa_x [expr {$bias_y - 1.035}] w 0.5 l 8 nf 1
rect metal1 [expr {$casb_cx + 0.28}] [expr {$bias_y - 0.15}] [expr {$casa_cx - 4.03}] [expr {$bias_y + 0.15}]
rect metal1 [expr {$casb_cx + 0.1}] [expr {$bias_y + 1.9}] [expr {$casb_cx + 0.51}] [expr {$bias_y + 2.39}]
rect metal1 [expr {$casa_cx + 3.9}] $bias_y [expr {$casa_cx + 4.26}] [expr {$bias_y + 0.64}]

# casa drain up to the bias pfet
set casa_drain [expr {$casa_cx + 4.145}]
via1 $casa_drain $bias_y
rect metal2 [expr {$casa_drain - 0.15}] $bias_y [expr {$casa_drain + 0.15}] [expr {$vcas_y + 0.15}]
hwire metal2 $vcas_y [expr {$bus(vcas) - 0.19}] [expr {$casa_drain + 0.15}]
via2 $bus(vcas) $vcas_y

# casb source down to the amplifier sources
set casb_source [expr {$casb_cx - 0.395}]
tie $casb_x [expr {$bias_y - 1.5}] [expr {$bias_y + 1.5}] [expr {$casb_source + 0.115}]
via1 $casb_source [expr {$bias_y - 1.7}]
via2 $casb_source [expr {$bias_y - 1.7}]
via2 $casb_source [expr {$amp_cy - 3.0}]
vwire metal3 $casb_source [expr {$amp_cy - 3.0}] [expr {$bias_y - 1.7}] 0.38

# out0 on metal4
# the upper row runs its whole width. the lower row's drains join on either
# side of the centre, and the innermost drain of each side rises to the upper
# row. the right riser goes on to the top edge for the port.
set middle [expr {$columns * $pitch_x / 2}]
set lower_y [expr {1 * $pitch_y + 3.785 + $track(out0)}]
set upper_y [expr {3 * $pitch_y + 3.785 + $track(out0)}]
set upper [lsort -real $out0_drains(3)]
hwire metal4 $upper_y [lindex $upper 0] [lindex $upper end]
set left {}
set right {}
foreach x $out0_drains(1) {
    if {$x < $middle} { lappend left $x } else { lappend right $x }
}
set left [lsort -real $left]
set right [lsort -real $right]
hwire metal4 $lower_y [lindex $left 0] [lindex $left end]
hwire metal4 $lower_y [lindex $right 0] [lindex $right end]
vwire metal4 [lindex $left end] $lower_y $upper_y 0.3
set out0_x [lindex $right 0]
vwire metal4 $out0_x $lower_y $array_top 0.3

# buses
foreach net {out1 out2 out3 out4} {
    vwire metal3 $bus($net) [expr {$lowest($net) - 0.25}] [expr {$array_top - 0.3}]
}
vwire metal3 $bus(vcas) [expr {$lowest(vcas) - 0.25}] [expr {$vcas_y + 0.25}]
vwire metal3 $bus(vg) [expr {$lowest(vg) - 0.25}] [expr {$vg_y + 0.25}]
vwire metal3 $bus(in) [expr {$gate_bottom - 0.25}] [expr {$highest(in) + 0.25}]
vwire metal3 $bus(vss) [expr {$amp_cy - 9.25}] [expr {$highest(vss) + 0.25}]

# ports
pin out0 metal4 [expr {$out0_x - 0.15}] [expr {$array_top - 1.0}] [expr {$out0_x + 0.15}] $array_top 2
set index 2
foreach net {out1 out2 out3 out4} {
    incr index
    pin $net metal3 [expr {$bus($net) - 0.25}] [expr {$array_top - 1.3}] [expr {$bus($net) + 0.25}] [expr {$array_top - 0.3}] $index
}
pin in metal3 [expr {$bus(in) - 0.25}] [expr {$gate_bottom - 0.25}] [expr {$bus(in) + 0.25}] [expr {$gate_bottom + 0.75}] 1
pin ib_core metal1 [expr {$pdiode_cx - 0.3}] [expr {$top + 0.205}] [expr {$pdiode_cx + 0.3}] [expr {$top + 0.435}] 7
pin vdd metal2 [expr {$pload_cx - 0.5}] [expr {$vdd_y - 0.15}] [expr {$pload_cx + 0.5}] [expr {$vdd_y + 0.15}] 8
pin vss metal3 [expr {$bus(vss) - 0.25}] [expr {$amp_cy - 9.25}] [expr {$bus(vss) + 0.25}] [expr {$amp_cy - 8.25}] 9

select top cell
puts [format "core area %.2f x %.2f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt

# ============================================================================
# layout/cislane_buffer.tcl      Buffer core placement and wiring (Magic)
# ============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   layout/cislane_buffer.tcl     (from the project root, after layout/pcells.py)
#
# Every pair is drawn common-centroid in the orders of layout/patterns.tcl,
# and the wires of side n mirror those of side p about the core's axis.

# ============================================================================
# Units a side, as in xschem/cislane_buffer.sch
# ============================================================================

# unit sizes are set in layout/pcells.py

set q1_units  10
set q2_units   8
set m1_units  15
set m3_units   3
set cr_units   8
set cs_units   4

set pdk    $env(PDK_ROOT)/ihp-sg13g2
set build  build/layout
source layout/patterns.tcl
source $build/pcells.tcl

# ============================================================================
# Helpers
# ============================================================================

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via stack from metal level low up to metal level high, all in one box
proc vias {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc place {cell name x y {orient 0}} {
    box 0um 0um 0um 0um
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

set port_count 0
proc pin {name layer x1 y1 x2 y2} {
    global port_count
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [incr port_count]
}

# ============================================================================
# Cells
# ============================================================================

# the kit's KLayout deck judges the result, so Magic's own DRC stays off
drc off
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $build/pcells.gds
load cislane_buffer -silent
box 0um 0um 0um 0um

# ============================================================================
# Orders
# ============================================================================

set sink_pattern [sink_rows $m1_units $m3_units 12]
set q2_pattern   [abba_row $q2_units]
set q1_pattern   [abba_row $q1_units]
set cap_inner    [cap_rows $cr_units $cs_units]
check_centroid "sink rows"       $sink_pattern            {A B C D}
check_centroid "Q2 row"          [list $q2_pattern]       {p n}
check_centroid "Q1 row"          [list $q1_pattern]       {p n}
check_centroid "capacitor array" $cap_inner               {rp rn sp sn}

# ============================================================================
# Floor plan (um)
# ============================================================================

array set sink_cell {A cislane_m1_unit B cislane_m1_unit C cislane_m3_unit D cislane_m3_unit}
array set sink_name {A Mp1 B Mn1 C Mp3 D Mn3}
array set sink_net  {A emitp B emitn C outp D outn}
set sink_pitch  [expr {max($unit(cislane_m1_unit,width), $unit(cislane_m3_unit,width)) + 1.0}]
set sink_height [expr {max($unit(cislane_m1_unit,height), $unit(cislane_m3_unit,height))}]
set row_pitch   [expr {$sink_height + 9.3}]
set sink_half 0.0
foreach pattern $sink_pattern {
    set sink_half [expr {max($sink_half, [llength $pattern] * $sink_pitch / 2.0)}]
}

set npn_pitch 7.1
set q2_half   [expr {[llength $q2_pattern] * $npn_pitch / 2.0}]
set q1_reach  [expr {([llength $q1_pattern] - 1) * $npn_pitch / 2.0 + 3.45}]

set cap_w     8.12
set cap_gap   1.88
set cap_pitch [expr {$cap_w + $cap_gap}]
set cap_cols  [expr {[llength [lindex $cap_inner 0]] + 2}]
set cap_x0    [expr {-($cap_cols * $cap_pitch - $cap_gap) / 2.0}]

# vertical trunks on Metal4 outside the sink rows, the Q2 row and the array
set trunk_base [expr {max($sink_half, $q2_half, -$cap_x0) + 2.5}]
set trunk_x(emitp) [expr {-$trunk_base}]
set trunk_x(emitn) $trunk_base
set trunk_x(vss)   [expr {-$trunk_base - 3.0}]
set trunk_x(vssr)  [expr {$trunk_base + 3.0}]
set trunk_x(vbn)   [expr {-$trunk_base - 6.0}]
set trunk_half 1.0

# buses on Metal3 reach the trunks
set bus_left  [expr {$trunk_x(vss) - 1.0}]
set bus_right [expr {-$bus_left}]
set bus_half  0.5

# Rc and the decoupling capacitors stand beyond this
set side_x [expr {max($q1_reach, -$trunk_x(vbn) + 2.0)}]

proc bus {net y {x1 ""} {x2 ""}} {
    global bus_left bus_right bus_half trunk_x trunk_half
    if {$x1 eq ""} {set x1 $bus_left}
    if {$x2 eq ""} {set x2 $bus_right}
    rect metal3 $x1 [expr {$y - $bus_half}] $x2 [expr {$y + $bus_half}]
    foreach trunk [array names trunk_x] {
        set x $trunk_x($trunk)
        if {($trunk eq $net || ($net eq "vss" && $trunk eq "vssr")) && $x > $x1 && $x < $x2} {
            vias 3 4 [expr {$x - $trunk_half}] [expr {$y - $bus_half}] \
                     [expr {$x + $trunk_half}] [expr {$y + $bus_half}]
        }
    }
}

# a Metal2 stub from a pin down or up to a bus, with its via onto the bus
proc stub {x y_pin y_bus} {
    global bus_half
    rect metal2 [expr {$x - 0.3}] $y_pin [expr {$x + 0.3}] \
        [expr {$y_bus + ($y_bus < $y_pin ? -$bus_half : $bus_half)}]
    vias 2 3 [expr {$x - 0.3}] [expr {$y_bus - $bus_half}] \
             [expr {$x + 0.3}] [expr {$y_bus + $bus_half}]
}

# ============================================================================
# Sinks M1 and M3
# ============================================================================

# Each M3 drain rises on Metal4 in its own column to the Q2 collectors and the
# Q1 emitters, so that no output bus runs along the sink rows. Units of one
# side in one column share their riser.
set count(A) 0; set count(B) 0; set count(C) 0; set count(D) 0
set sink_taps {}
set row 0
foreach pattern $sink_pattern {
    set y0 [expr {$row * $row_pitch}]
    set length [llength $pattern]
    set vss_y [expr {$y0 - 1.8}]
    set row_end [expr {$length * $sink_pitch / 2.0}]

    # gate line to the vbn trunk
    rect metal1 [expr {$trunk_x(vbn) - 1.0}] [expr {$y0 - 0.62}] $row_end [expr {$y0 - 0.26}]
    rect metal1 [expr {$trunk_x(vbn) - 1.0}] [expr {$y0 - 1.2}] [expr {$trunk_x(vbn) + 1.0}] [expr {$y0 - 0.26}]
    vias 1 4 [expr {$trunk_x(vbn) - 0.9}] [expr {$y0 - 1.1}] [expr {$trunk_x(vbn) + 0.9}] [expr {$y0 - 0.4}]

    # source bus below the row, drain buses above it
    bus vss $vss_y
    set drain_y(emitp) [expr {$y0 + $sink_height + 1.1}]
    set drain_y(emitn) [expr {$y0 + $sink_height + 4.1}]
    bus emitp $drain_y(emitp) $bus_left $row_end
    bus emitn $drain_y(emitn) -$row_end $bus_right

    set centres {}
    set column 0
    foreach kind $pattern {
        set cell   $sink_cell($kind)
        set width  $unit($cell,width)
        set height $unit($cell,height)
        set xc     [expr {($column - ($length - 1) / 2.0) * $sink_pitch}]
        set left   [expr {$xc - $width / 2.0}]
        lappend centres $xc
        place $cell $sink_name($kind)_$count($kind) $left $y0
        incr count($kind)

        # gate poly joined below the fingers and contacted
        set gates $unit($cell,gates)
        set half_length [expr {$unit($cell,length) / 2.0}]
        rect poly [expr {$left + [lindex $gates 0] - $half_length}] [expr {$y0 - 0.70}] \
                  [expr {$left + [lindex $gates end] + $half_length}] [expr {$y0 + $unit($cell,poly_bottom)}]
        foreach gate $gates {
            set x [expr {$left + $gate}]
            rect pc [expr {$x - 0.15}] [expr {$y0 - 0.59}] [expr {$x + 0.15}] [expr {$y0 - 0.29}]
        }

        # sources (even strips) and drains (odd strips) strapped on Metal2
        set source_top   [expr {$y0 + $height / 2.0 - 0.5}]
        set drain_bottom [expr {$y0 + $height / 2.0 + 0.5}]
        rect metal2 $left [expr {$y0 + 0.3}] [expr {$left + $width}] $source_top
        rect metal2 $left $drain_bottom [expr {$left + $width}] [expr {$y0 + $height - 0.3}]
        set strip 0
        foreach centre $unit($cell,strips) {
            set x [expr {$left + $centre}]
            if {$strip % 2 == 0} {
                vias 1 2 [expr {$x - 0.13}] [expr {$y0 + 0.45}] [expr {$x + 0.13}] [expr {$source_top - 0.15}]
            } else {
                vias 1 2 [expr {$x - 0.13}] [expr {$drain_bottom + 0.15}] [expr {$x + 0.13}] [expr {$y0 + $height - 0.45}]
            }
            incr strip
        }

        # side n units mirror the stub places of side p
        set quarter [expr {round($width * 25.0) / 100.0}]
        if {$kind in {A C}} {
            set drain_x  [expr {$left + $quarter}]
            set source_x [expr {$left + $width - $quarter}]
        } else {
            set drain_x  [expr {$left + $width - $quarter}]
            set source_x [expr {$left + $quarter}]
        }
        if {$kind in {C D}} {
            vias 2 4 [expr {$drain_x - 0.5}] [expr {$drain_bottom + 0.1}] [expr {$drain_x + 0.5}] [expr {$y0 + $height - 0.4}]
            set key [list $sink_net($kind) $drain_x]
            if {![info exists riser($key)]} {
                set riser($key) [expr {$drain_bottom + 0.1}]
            }
        } else {
            stub $drain_x [expr {$y0 + $height - 0.5}] $drain_y($sink_net($kind))
        }
        stub $source_x [expr {$y0 + 0.5}] $vss_y
        incr column
    }
    lappend sink_taps [list $vss_y [expr {-$row_end}] $row_end $centres]
    incr row
}
set sink_top [expr {($row - 1) * $row_pitch}]

# ============================================================================
# Cascodes Q2: one ABBA row, a dummy at each end
# ============================================================================

set q2_low(vss)   [expr {$sink_top + $sink_height + 6.1}]
set q2_low(vb2)   [expr {$q2_low(vss) + 2.0}]
set q2_low(emitp) [expr {$q2_low(vss) + 4.0}]
set q2_low(emitn) [expr {$q2_low(vss) + 6.0}]
set q2_y          [expr {$q2_low(emitn) + 3.5}]
set q2_up(outp)   [expr {$q2_y + 3.5}]
set q2_up(outn)   [expr {$q2_y + 6.5}]

# the Q1 rows' lowest bus takes the Q2 dummies' collectors
set q1_y [expr {$q2_y + 20.5}]
set q1_down(vss)  [expr {$q1_y - 12.0}]
set q1_down(inp)  [expr {$q1_y - 10.0}]
set q1_down(outp) [expr {$q1_y - 8.0}]
set q1_down(outn) [expr {$q1_y - 5.0}]
set q1_down(inn)  [expr {$q1_y - 3.0}]
set q1_up(colp)   [expr {$q1_y + 3.3}]
set q1_up(coln)   [expr {$q1_y + 5.3}]
set q1_up(vss)    [expr {$q1_y + 7.3}]
set q1_up(vcca)   [expr {$q1_y + 9.3}]

# base and collector pins: side p reaches left and right, side n mirrors it
proc bipolar_pins {cx y side base emitter collector} {
    set reach [expr {$side eq "n" ? -1.0 : 1.0}]
    rect metal1 [expr {$cx - $reach * 2.8}] [expr {$y - 1.26}] [expr {$cx - $reach * 0.9}] [expr {$y - 1.02}]
    vias 1 2 [expr {$cx - $reach * 2.8}] [expr {$y - 1.44}] [expr {$cx - $reach * 2.2}] [expr {$y - 0.84}]
    stub [expr {$cx - $reach * 2.5}] [expr {$y - 1.1}] $base
    stub $cx [expr {$y - 0.5}] $emitter
    rect metal1 [expr {$cx + $reach * 0.9}] [expr {$y + 1.01}] [expr {$cx + $reach * 2.8}] [expr {$y + 1.25}]
    vias 1 2 [expr {$cx + $reach * 2.2}] [expr {$y + 0.83}] [expr {$cx + $reach * 2.8}] [expr {$y + 1.43}]
    stub [expr {$cx + $reach * 2.5}] [expr {$y + 1.1}] $collector
}

proc bipolar_row {pattern y stage dummy_pins pins_name} {
    global npn_pitch
    upvar $pins_name pins
    set index(p) 0; set index(n) 0; set index(d) 0
    set units [llength $pattern]
    set unit 0
    foreach side $pattern {
        set cx [expr {($unit - ($units - 1) / 2.0) * $npn_pitch}]
        if {$side eq "d"} {
            place npn13G2 Qd${stage}_$index(d) $cx $y
            bipolar_pins $cx $y p {*}$dummy_pins
        } else {
            place npn13G2 Q${side}${stage}_$index($side) $cx $y
            bipolar_pins $cx $y $side {*}$pins($side)
        }
        incr index($side)
        incr unit
    }
}

set q2_right [expr {$q2_half - $npn_pitch / 2.0}]
set q2_left  [expr {-$q2_right}]
bus vss   $q2_low(vss)
bus vb2   $q2_low(vb2)   $q2_left $q2_right
bus emitp $q2_low(emitp) $bus_left $q2_right
bus emitn $q2_low(emitn) $q2_left $bus_right

set pins(p) [list $q2_low(vb2) $q2_low(emitp) $q2_up(outp)]
set pins(n) [list $q2_low(vb2) $q2_low(emitn) $q2_up(outn)]
bipolar_row $q2_pattern $q2_y 2 [list $q2_low(vss) $q2_low(vss) $q1_down(vss)] pins

# ============================================================================
# Followers Q1: one ABBA row, a dummy at each end
# ============================================================================

# each input bus lies beside its own output bus, which follows it, and the two
# sides are kept 2 um apart
set q1_out [expr {$q1_reach - $npn_pitch - 2.45}]
set q1_vss [expr {max($q1_reach, $bus_right)}]
bus vss  $q1_down(vss)  -$q1_vss $q1_vss
bus inp  $q1_down(inp)  -$q1_reach $q1_reach
bus inn  $q1_down(inn)  -$q1_reach $q1_reach
bus outp $q1_down(outp) -$q1_out $q1_out
bus outn $q1_down(outn) -$q1_out $q1_out
bus colp $q1_up(colp)   [expr {-$side_x - 30.0}] $q1_reach
bus coln $q1_up(coln)   -$q1_reach [expr {$side_x + 30.0}]
bus vss  $q1_up(vss)    -$q1_vss $q1_vss
bus vcca $q1_up(vcca)   [expr {-$side_x - 23.0}] [expr {$side_x + 23.0}]

set pins(p) [list $q1_down(inp) $q1_down(outp) $q1_up(colp)]
set pins(n) [list $q1_down(inn) $q1_down(outn) $q1_up(coln)]
bipolar_row $q1_pattern $q1_y 1 [list $q1_down(vss) $q1_down(vss) $q1_up(vss)] pins

# ============================================================================
# Output risers
# ============================================================================

# each riser takes the Q2 collectors' bus and ends on the Q1 emitters' bus
foreach net {outp outn} {
    set reach($net,left)  $q2_left
    set reach($net,right) $q2_right
}
foreach key [array names riser] {
    lassign $key net x
    rect metal4 [expr {$x - 0.5}] $riser($key) [expr {$x + 0.5}] [expr {$q1_down($net) + $bus_half}]
    foreach y [list $q2_up($net) $q1_down($net)] {
        vias 3 4 [expr {$x - 0.5}] [expr {$y - $bus_half}] [expr {$x + 0.5}] [expr {$y + $bus_half}]
    }
    set reach($net,left)  [expr {min($reach($net,left), $x - 1.0)}]
    set reach($net,right) [expr {max($reach($net,right), $x + 1.0)}]
}
foreach net {outp outn} {
    bus $net $q2_up($net) $reach($net,left) $reach($net,right)
}

# ============================================================================
# Trunks
# ============================================================================

set cap_y0 [expr {$q1_y + 17.0}]
set jog_y  [expr {$cap_y0 - 5.0}]
proc trunk {net y1 y2} {
    global trunk_x trunk_half
    set x $trunk_x($net)
    rect metal4 [expr {$x - $trunk_half}] $y1 [expr {$x + $trunk_half}] $y2
}
trunk vbn   -1.2 [expr {$sink_top - 0.26}]
trunk emitp [expr {$sink_height + 0.6}] [expr {$jog_y + 0.75}]
trunk emitn [expr {$sink_height + 0.6}] [expr {$jog_y + 0.75}]

# ============================================================================
# Sampling and replica capacitors: one common-centroid array, dummy ring
# ============================================================================

# rows bottom to top with the ring: r = replica Cr, s = sampling Cs, p/n = side
set cap_grid [list [lrepeat $cap_cols d]]
foreach pattern $cap_inner {
    lappend cap_grid [concat d $pattern d]
}
lappend cap_grid [lrepeat $cap_cols d]
set rows [llength $cap_grid]
set cols $cap_cols
set cap_top [expr {$cap_y0 + ($rows - 1) * $cap_pitch}]
set cap_right [expr {-$cap_x0}]
set inner_left  [expr {$cap_x0 + $cap_pitch - 0.5}]
set inner_right [expr {-$inner_left}]

# TM2 lines and M4 lines inside a unit, from its bottom edge
set line1 {0.8 2.8}
set line2 [list [expr {$cap_w - 2.8}] [expr {$cap_w - 0.8}]]
set emit_line(p) {1.0 3.0}
set emit_line(n) [list [expr {$cap_w - 3.0}] [expr {$cap_w - 1.0}]]

# A dummy inside the array is tied to a dummy beside it on TopMetal1 (top
# plates) and Metal5 (bottom plates), and so on out to the ring.
proc bridge {x1 y1 x2 y2} {
    global cap_w
    if {$x1 == $x2} {
        set low [expr {min($y1, $y2)}]
        set high [expr {max($y1, $y2)}]
        rect metal5 [expr {$x1 + 0.5}] [expr {$low + $cap_w}] [expr {$x1 + $cap_w - 0.5}] $high
        rect metal6 [expr {$x1 + 1.0}] [expr {$low + $cap_w - 1.0}] [expr {$x1 + $cap_w - 1.0}] [expr {$high + 1.0}]
    } else {
        set low [expr {min($x1, $x2)}]
        set high [expr {max($x1, $x2)}]
        rect metal5 [expr {$low + $cap_w}] [expr {$y1 + 0.5}] $high [expr {$y1 + $cap_w - 0.5}]
        rect metal6 [expr {$low + $cap_w - 1.0}] [expr {$y1 + 1.0}] [expr {$high + 1.0}] [expr {$y1 + $cap_w - 1.0}]
    }
}

# vss on Metal5: the dummy ring and the Cs rows
rect metal5 [expr {$cap_x0 - 3.6}] [expr {$cap_y0 - 3.6}] [expr {$cap_right + 3.6}] [expr {$cap_y0 + $cap_w + 0.6}]
rect metal5 [expr {$cap_x0 - 3.6}] [expr {$cap_top - 0.6}] [expr {$cap_right + 3.6}] [expr {$cap_top + $cap_w + 3.6}]
rect metal5 [expr {$cap_x0 - 3.6}] [expr {$cap_y0 - 3.6}] [expr {$cap_x0 + $cap_w + 0.6}] [expr {$cap_top + $cap_w + 3.6}]
rect metal5 [expr {$cap_right - $cap_w - 0.6}] [expr {$cap_y0 - 3.6}] [expr {$cap_right + 3.6}] [expr {$cap_top + $cap_w + 3.6}]

set count(rp) 0; set count(rn) 0; set count(sp) 0; set count(sn) 0; set count(d) 0
set replica_rows {}
set middle_row [expr {$rows / 2}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$cap_y0 + $row * $cap_pitch}]
    set inner [expr {$row > 0 && $row < $rows - 1}]
    set pattern [lindex $cap_grid $row]
    if {$inner && [lsearch -glob $pattern s*] >= 0} {
        rect metal5 [expr {$cap_x0 - 3.6}] [expr {$y - 0.6}] [expr {$cap_right + 3.6}] [expr {$y + $cap_w + 0.6}]
        set cs_y $y
        rect metal7 $inner_left [expr {$y + [lindex $line1 0]}] $inner_right [expr {$y + [lindex $line1 1]}]
        rect metal7 $inner_left [expr {$y + [lindex $line2 0]}] $inner_right [expr {$y + [lindex $line2 1]}]
    } elseif {$inner} {
        lappend replica_rows $y
        rect metal7 [expr {$cap_x0 - 3.0}] [expr {$y + [lindex $line1 0]}] $inner_right [expr {$y + [lindex $line1 1]}]
        rect metal7 $inner_left [expr {$y + [lindex $line2 0]}] [expr {$cap_right + 3.0}] [expr {$y + [lindex $line2 1]}]
        rect metal4 [expr {$cap_x0 + 2.0}] [expr {$y + [lindex $emit_line(p) 0]}] [expr {$cap_right - 5.0}] [expr {$y + [lindex $emit_line(p) 1]}]
        rect metal4 [expr {$cap_x0 + 5.0}] [expr {$y + [lindex $emit_line(n) 0]}] [expr {$cap_right - 2.0}] [expr {$y + [lindex $emit_line(n) 1]}]
    }
    for {set col 0} {$col < $cols} {incr col} {
        set x [expr {$cap_x0 + $col * $cap_pitch}]
        set xc [expr {$x + $cap_w / 2.0}]
        set kind [lindex $pattern $col]
        set side [string index $kind 1]
        switch -- [string index $kind 0] {
            r {
                place cislane_cap_unit C${side}r_$count($kind) $x $y
                set line [expr {$side eq "p" ? $line1 : $line2}]
                vias 6 7 [expr {$xc - 1.0}] [expr {$y + [lindex $line 0]}] [expr {$xc + 1.0}] [expr {$y + [lindex $line 1]}]
                vias 4 5 [expr {$xc - 1.0}] [expr {$y + [lindex $emit_line($side) 0]}] \
                         [expr {$xc + 1.0}] [expr {$y + [lindex $emit_line($side) 1]}]
            }
            s {
                place cislane_cap_unit C${side}s_$count($kind) $x $y
                set line [expr {$side eq "p" ? $line1 : $line2}]
                vias 6 7 [expr {$xc - 1.0}] [expr {$y + [lindex $line 0]}] [expr {$xc + 1.0}] [expr {$y + [lindex $line 1]}]
            }
            d {
                place cislane_cap_unit Cd_$count($kind) $x $y
                # ring: top plate tied to its own bottom plate outside the MIM
                if {$row == 0} {
                    rect metal6 [expr {$x + 0.5}] [expr {$y - 3.3}] [expr {$x + $cap_w - 0.5}] [expr {$y + 1.0}]
                    vias 5 6 [expr {$x + 1.0}] [expr {$y - 3.0}] [expr {$x + $cap_w - 1.0}] [expr {$y - 1.4}]
                } elseif {$row == $rows - 1} {
                    rect metal6 [expr {$x + 0.5}] [expr {$y + $cap_w - 1.0}] [expr {$x + $cap_w - 0.5}] [expr {$y + $cap_w + 3.3}]
                    vias 5 6 [expr {$x + 1.0}] [expr {$y + $cap_w + 1.4}] [expr {$x + $cap_w - 1.0}] [expr {$y + $cap_w + 3.0}]
                } elseif {$col == 0} {
                    rect metal6 [expr {$x - 3.3}] [expr {$y + 0.5}] [expr {$x + 1.0}] [expr {$y + $cap_w - 0.5}]
                    vias 5 6 [expr {$x - 3.0}] [expr {$y + 1.0}] [expr {$x - 1.4}] [expr {$y + $cap_w - 1.0}]
                } elseif {$col == $cols - 1} {
                    rect metal6 [expr {$x + $cap_w - 1.0}] [expr {$y + 0.5}] [expr {$x + $cap_w + 3.3}] [expr {$y + $cap_w - 0.5}]
                    vias 5 6 [expr {$x + $cap_w + 1.4}] [expr {$y + 1.0}] [expr {$x + $cap_w + 3.0}] [expr {$y + $cap_w - 1.0}]
                } elseif {[lsearch -glob $pattern r*] >= 0} {
                    # inside a replica row: towards the ring row beside it
                    set outer [expr {$row < $middle_row ? $row - 1 : $row + 1}]
                    if {$outer != 0 && $outer != $rows - 1} {
                        error "dummy in row $row column $col has no ring row beside it"
                    }
                    bridge $x $y $x [expr {$cap_y0 + $outer * $cap_pitch}]
                } elseif {[lindex $cap_grid [expr {$row - 1}] $col] eq "d"} {
                    bridge $x $y $x [expr {$y - $cap_pitch}]
                } else {
                    set step [expr {$col < $cols / 2 ? -1 : 1}]
                    if {[lindex $pattern [expr {$col + $step}]] ne "d"} {
                        error "dummy in row $row column $col has no dummy beside it"
                    }
                    bridge $x $y [expr {$x + $step * $cap_pitch}] $y
                }
            }
        }
        incr count($kind)
    }
}

# replica top plates joined outside the ring, bottom plates down to Q2
set first_replica [lindex $replica_rows 0]
set last_replica  [lindex $replica_rows end]
rect metal7 [expr {$cap_x0 - 3.0}] [expr {$first_replica + [lindex $line1 0]}] \
            [expr {$cap_x0 - 1.0}] [expr {$last_replica + [lindex $line1 1]}]
rect metal7 [expr {$cap_right + 1.0}] [expr {$first_replica + [lindex $line2 0]}] \
            [expr {$cap_right + 3.0}] [expr {$last_replica + [lindex $line2 1]}]
rect metal4 [expr {$cap_x0 + 2.0}] [expr {$jog_y - 0.75}] \
            [expr {$cap_x0 + 4.0}] [expr {$last_replica + [lindex $emit_line(p) 1]}]
rect metal4 [expr {$cap_right - 4.0}] [expr {$jog_y - 0.75}] \
            [expr {$cap_right - 2.0}] [expr {$last_replica + [lindex $emit_line(n) 1]}]
rect metal4 [expr {$trunk_x(emitp) - $trunk_half}] [expr {$jog_y - 0.75}] [expr {$cap_x0 + 4.0}] [expr {$jog_y + 0.75}]
rect metal4 [expr {$cap_right - 4.0}] [expr {$jog_y - 0.75}] [expr {$trunk_x(emitn) + $trunk_half}] [expr {$jog_y + 0.75}]

# ============================================================================
# Collector resistors Rc and decoupling capacitors
# ============================================================================

set rc_y [expr {$q1_y - 13.8}]
set decap_y $cap_y0
foreach side {p n} sign {-1 1} {
    # Rc: vcca at its lower terminal, col at its upper one
    set rc_left [expr {$side eq "p" ? -$side_x - 23.0 : $side_x + 13.0}]
    place cislane_rc R${side}c $rc_left $rc_y
    set col_x [expr {$sign * ($side_x + 22.0)}]
    set vcca_x [expr {$sign * ($side_x + 14.2)}]
    set col_y [expr {$rc_y + $unit(cislane_rc,top_terminal)}]
    rect metal1 [expr {$col_x - 0.8}] $col_y [expr {$col_x + 0.8}] [expr {$col_y + 1.07}]
    vias 1 3 [expr {$col_x - 0.7}] [expr {$col_y + 0.37}] [expr {$col_x + 0.7}] [expr {$col_y + 0.97}]
    rect metal3 [expr {$col_x - 0.8}] [expr {$col_y + 0.37}] [expr {$col_x + 0.8}] [expr {$q1_up(col$side) + 0.5}]
    rect metal1 [expr {$vcca_x - 0.8}] [expr {$rc_y - 1.2}] [expr {$vcca_x + 0.8}] [expr {$rc_y - 0.13}]
    vias 1 4 [expr {$vcca_x - 0.7}] [expr {$rc_y - 1.1}] [expr {$vcca_x + 0.7}] [expr {$rc_y - 0.5}]
    rect metal4 [expr {$vcca_x - 0.8}] [expr {$rc_y - 1.2}] [expr {$vcca_x + 0.8}] [expr {$q1_up(vcca) + 0.5}]
    vias 3 4 [expr {$vcca_x - 0.8}] [expr {$q1_up(vcca) - 0.5}] [expr {$vcca_x + 0.8}] [expr {$q1_up(vcca) + 0.5}]

    # decoupling capacitor: top plate to col through Metal5, bottom plate on vss
    set decap_left [expr {$side eq "p" ? -$side_x - 34.0 : $side_x + 9.0}]
    place cislane_cap_decap C${side}d $decap_left $decap_y
    set near [expr {$sign * ($side_x + 19.0)}]
    set far  [expr {$sign * ($side_x + 30.0)}]
    rect metal5 $near [expr {$q1_up(col$side) - 0.5}] $far [expr {$q1_y + 8.8}]
    vias 3 5 [expr {$near + $sign * 0.5}] [expr {$q1_up(col$side) - 0.5}] [expr {$far - $sign * 0.5}] [expr {$q1_up(col$side) + 0.5}]
    vias 5 6 [expr {$near + $sign * 0.5}] [expr {$q1_y + 6.0}] [expr {$far - $sign * 0.5}] [expr {$q1_y + 8.3}]
    rect metal6 $near [expr {$q1_y + 5.5}] $far [expr {$decap_y + 1.0}]
}

# vss: the array's Metal5 to both decoupling capacitors and the vss trunks
set strap_y1 [expr {$cs_y + 1.0}]
set strap_y2 [expr {$cs_y + $cap_w - 1.0}]
rect metal5 [expr {-$side_x - 22.0}] $strap_y1 [expr {$side_x + 22.0}] $strap_y2
trunk vss  -2.3 $strap_y2
trunk vssr -2.3 $strap_y2
vias 4 5 [expr {$trunk_x(vss) - $trunk_half}] $strap_y1 [expr {$trunk_x(vss) + $trunk_half}] $strap_y2
vias 4 5 [expr {$trunk_x(vssr) - $trunk_half}] $strap_y1 [expr {$trunk_x(vssr) + $trunk_half}] $strap_y2

# ============================================================================
# Substrate taps
# ============================================================================

# the vias onto each sink row's tap sit at the unit centres, clear of the
# Metal2 stubs
proc tap {y x1 x2 via_xs} {
    rect psd $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
    rect metal1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    foreach x $via_xs {
        vias 1 3 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
    }
}
foreach row_tap $sink_taps {
    lassign $row_tap y x1 x2 centres
    tap $y [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] $centres
}
foreach {y span} [list $q2_low(vss) $q2_right $q1_down(vss) [expr {$q1_reach - 2.0}]] {
    set centres {}
    set last [expr {int(($span - 4.0) / 4.0)}]
    for {set step -$last} {$step <= $last} {incr step} {
        lappend centres [expr {4.0 * $step}]
    }
    tap $y [expr {-$span}] $span $centres
}

# ============================================================================
# Ports
# ============================================================================

pin inp   metal3 -40.0 [expr {$q1_down(inp) - 0.5}] -39.0 [expr {$q1_down(inp) + 0.5}]
pin inn   metal3  39.0 [expr {$q1_down(inn) - 0.5}]  40.0 [expr {$q1_down(inn) + 0.5}]
pin repp  metal7 [expr {$cap_x0 - 3.0}] [expr {$cs_y}] [expr {$cap_x0 - 1.0}] [expr {$cs_y + 1.0}]
pin repn  metal7 [expr {$cap_right + 1.0}] [expr {$cs_y}] [expr {$cap_right + 3.0}] [expr {$cs_y + 1.0}]
pin outp  metal3 [expr {-$q1_out}] [expr {$q1_down(outp) - 0.5}] [expr {-$q1_out + 1.0}] [expr {$q1_down(outp) + 0.5}]
pin outn  metal3 [expr {$q1_out - 1.0}] [expr {$q1_down(outn) - 0.5}] $q1_out [expr {$q1_down(outn) + 0.5}]
pin holdp metal7 [expr {$inner_left + 1.0}] [expr {$cs_y + [lindex $line1 0]}] [expr {$inner_left + 2.0}] [expr {$cs_y + [lindex $line1 1]}]
pin holdn metal7 [expr {$inner_right - 2.0}] [expr {$cs_y + [lindex $line2 0]}] [expr {$inner_right - 1.0}] [expr {$cs_y + [lindex $line2 1]}]
pin vbn   metal4 [expr {$trunk_x(vbn) - 1.0}] 10.0 [expr {$trunk_x(vbn) + 1.0}] 11.0
pin vb2   metal3 -1.0 [expr {$q2_low(vb2) - 0.5}] 1.0 [expr {$q2_low(vb2) + 0.5}]
pin vcca  metal3 -1.0 [expr {$q1_up(vcca) - 0.5}] 1.0 [expr {$q1_up(vcca) + 0.5}]
pin vss   metal4 [expr {$trunk_x(vss) - 1.0}] 20.0 [expr {$trunk_x(vss) + 1.0}] 21.0

# ============================================================================
# Output
# ============================================================================

select top cell
gds write $build/cislane_buffer.gds
quit -noprompt

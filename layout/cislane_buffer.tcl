# ============================================================================
# layout/cislane_buffer.tcl      Buffer core placement and wiring (Magic)
# ============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   layout/cislane_buffer.tcl     (from the project root, after layout/pcells.py)
#
# The left half carries side p and the right half side n, drawn as mirror
# images so that the replica and sampling wires match between the sides.

set pdk    $env(PDK_ROOT)/ihp-sg13g2
set build  build/layout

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
# Floor plan (um)
# ============================================================================

# vertical trunks on Metal4, p side; side n is the mirror image
set trunk_x(emitp) -63.1
set trunk_x(outp)  -66.1
set trunk_x(vss)   -69.1
set trunk_x(vbn)   -72.1
set trunk_x(emitn)  63.1
set trunk_x(outn)   66.1
set trunk_x(vssr)   69.1
set trunk_half 1.0

# buses on Metal3 reach the trunks
set bus_left  -70.1
set bus_right  70.1
set bus_half   0.5

proc bus {net y {x1 ""} {x2 ""}} {
    global bus_left bus_right bus_half trunk_x trunk_half
    if {$x1 eq ""} {set x1 $bus_left}
    if {$x2 eq ""} {set x2 $bus_right}
    rect metal3 $x1 [expr {$y - $bus_half}] $x2 [expr {$y + $bus_half}]
    foreach trunk [array names trunk_x] {
        if {$trunk eq $net || ($net eq "vss" && $trunk eq "vssr")} {
            set x $trunk_x($trunk)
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
# Sinks M1 and M3: three interdigitated rows of 40u/0.5u units
# ============================================================================

# A = M1p (emitp), B = M1n (emitn), C = M3p (outp), D = M3n (outn). The M3
# pair sits in the middle column of every row, under its own Metal4 riser to
# the Q2 collectors, so that no output bus runs along the sink rows.
set sink_rows {
    {A B A B A C D B A B A B}
    {B A B A B C D A B A B A}
    {A B A B A C D B A B A B}
}
array set sink_net {A emitp B emitn C outp D outn}
set sink_pitch 10.1
set sink_left  -60.1
set sink_row_pitch 13.3

set row 0
set count(A) 0; set count(B) 0; set count(C) 0; set count(D) 0
foreach pattern $sink_rows {
    set y0 [expr {$row * $sink_row_pitch}]
    set vss_y [expr {$y0 - 1.8}]
    set gate_y1 [expr {$y0 - 0.62}]
    set gate_y2 [expr {$y0 - 0.26}]

    # gate line to the vbn trunk
    rect metal1 [expr {$trunk_x(vbn) - 1.0}] $gate_y1 [expr {-$sink_left}] $gate_y2
    rect metal1 [expr {$trunk_x(vbn) - 1.0}] [expr {$y0 - 1.2}] [expr {$trunk_x(vbn) + 1.0}] $gate_y2
    vias 1 4 [expr {$trunk_x(vbn) - 0.9}] [expr {$y0 - 1.1}] [expr {$trunk_x(vbn) + 0.9}] [expr {$y0 - 0.4}]

    # source bus below the row, drain buses above it
    bus vss $vss_y
    set drain_y(emitp) [expr {$y0 + 5.1}]
    set drain_y(emitn) [expr {$y0 + 8.1}]
    bus emitp $drain_y(emitp)
    bus emitn $drain_y(emitn)

    set unit 0
    foreach kind $pattern {
        set left [expr {$sink_left + $unit * $sink_pitch}]
        set name M$kind$count($kind)
        incr count($kind)
        place cislane_sink_unit $name $left $y0

        # gate poly joined below the fingers and contacted
        rect poly [expr {$left + 0.34}] [expr {$y0 - 0.70}] [expr {$left + 8.76}] [expr {$y0 - 0.18}]
        for {set finger 0} {$finger < 10} {incr finger} {
            set xc [expr {$left + 0.59 + 0.88 * $finger}]
            rect pc [expr {$xc - 0.15}] [expr {$y0 - 0.59}] [expr {$xc + 0.15}] [expr {$y0 - 0.29}]
        }

        # sources (even strips) and drains (odd strips) strapped on Metal2
        rect metal2 $left [expr {$y0 + 0.3}] [expr {$left + 9.1}] [expr {$y0 + 1.5}]
        rect metal2 $left [expr {$y0 + 2.5}] [expr {$left + 9.1}] [expr {$y0 + 3.7}]
        for {set strip 0} {$strip <= 10} {incr strip} {
            set xs [expr {$left + 0.07 + 0.88 * $strip}]
            if {$strip % 2 == 0} {
                vias 1 2 [expr {$xs - 0.05}] [expr {$y0 + 0.45}] [expr {$xs + 0.21}] [expr {$y0 + 1.35}]
            } else {
                vias 1 2 [expr {$xs - 0.05}] [expr {$y0 + 2.65}] [expr {$xs + 0.21}] [expr {$y0 + 3.55}]
            }
        }
        # side n units mirror the stub places of side p
        if {$kind eq "B" || $kind eq "D"} {
            set drain_x [expr {$left + 6.8}]; set source_x [expr {$left + 2.3}]
        } else {
            set drain_x [expr {$left + 2.3}]; set source_x [expr {$left + 6.8}]
        }
        if {$kind eq "C" || $kind eq "D"} {
            vias 2 4 [expr {$drain_x - 0.5}] [expr {$y0 + 2.6}] [expr {$drain_x + 0.5}] [expr {$y0 + 3.6}]
            set riser_x($sink_net($kind)) $drain_x
        } else {
            stub $drain_x [expr {$y0 + 3.5}] $drain_y($sink_net($kind))
        }
        stub $source_x [expr {$y0 + 0.5}] $vss_y
        incr unit
    }
    incr row
}
set sink_top [expr {($row - 1) * $sink_row_pitch}]

# ============================================================================
# Cascodes Q2: one row of eight npn13G2 units
# ============================================================================

set q2_y [expr {$sink_top + 16.6}]
set q2_bus(vb2)   [expr {$sink_top + 11.1}]
set q2_bus(emitp) [expr {$sink_top + 13.1}]
set q2_bus(emitn) $q2_bus(emitp)
set q2_up(outp)   [expr {$q2_y + 3.5}]
set q2_up(outn)   $q2_up(outp)
bus vb2   $q2_bus(vb2) -30.0 30.0
bus emitp $q2_bus(emitp) $bus_left -3.0
bus emitn $q2_bus(emitn) 3.0 $bus_right
bus outp  $q2_up(outp) $bus_left -0.5
bus outn  $q2_up(outn) 0.5 $bus_right
foreach net {outp outn} {
    set x $riser_x($net)
    rect metal4 [expr {$x - 0.5}] 2.6 [expr {$x + 0.5}] [expr {$q2_up($net) + $bus_half}]
    vias 3 4 [expr {$x - 0.5}] [expr {$q2_up($net) - $bus_half}] [expr {$x + 0.5}] [expr {$q2_up($net) + $bus_half}]
}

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

set index(p) 0; set index(n) 0
set unit 0
foreach side {p p p p n n n n} {
    set cx [expr {-24.85 + 7.1 * $unit}]
    place npn13G2 Q${side}2_$index($side) $cx $q2_y
    incr index($side)
    bipolar_pins $cx $q2_y $side $q2_bus(vb2) $q2_bus(emit$side) $q2_up(out$side)
    incr unit
}

# ============================================================================
# Followers Q1: one ABBA row of 20 units, a dummy at each end
# ============================================================================

# each input bus lies beside its own output bus, which follows it, and the two
# sides are kept 2 um apart
set q1_y [expr {$q2_y + 17.6}]
set q1_down(vss)  [expr {$q2_y + 5.6}]
set q1_down(inp)  [expr {$q2_y + 7.6}]
set q1_down(outp) [expr {$q2_y + 9.6}]
set q1_down(outn) [expr {$q2_y + 12.6}]
set q1_down(inn)  [expr {$q2_y + 14.6}]
set q1_up(colp)   [expr {$q1_y + 3.3}]
set q1_up(coln)   [expr {$q1_y + 5.3}]
set q1_up(vss)    [expr {$q1_y + 7.3}]
set q1_up(vcca)   [expr {$q1_y + 9.3}]

bus vss  $q1_down(vss) -78.0 78.0
bus inp  $q1_down(inp) -78.0 78.0
bus inn  $q1_down(inn) -78.0 78.0
bus outp $q1_down(outp)
bus outn $q1_down(outn)
bus colp $q1_up(colp) -108.0 78.0
bus coln $q1_up(coln) -78.0 108.0
bus vss  $q1_up(vss) -78.0 78.0
bus vcca $q1_up(vcca) -101.0 101.0

set pattern [concat d [lrepeat 5 {p n n p}] d]
set pattern [string map {"{" "" "}" ""} $pattern]
set index(p) 0; set index(n) 0; set index(d) 0
set unit 0
foreach side $pattern {
    set cx [expr {-74.55 + 7.1 * $unit}]
    if {$side eq "d"} {
        place npn13G2 Qd1_$index(d) $cx $q1_y
        incr index(d)
        bipolar_pins $cx $q1_y p $q1_down(vss) $q1_down(vss) $q1_up(vss)
    } else {
        place npn13G2 Q${side}1_$index($side) $cx $q1_y
        incr index($side)
        bipolar_pins $cx $q1_y $side $q1_down(in$side) $q1_down(out$side) $q1_up(col$side)
    }
    incr unit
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
trunk emitp  4.6 [expr {$jog_y + 0.75}]
trunk emitn  4.6 [expr {$jog_y + 0.75}]
trunk outp   [expr {$q2_up(outp) - 0.5}] [expr {$q1_down(outp) + 0.5}]
trunk outn   [expr {$q2_up(outn) - 0.5}] [expr {$q1_down(outn) + 0.5}]

# ============================================================================
# Sampling and replica capacitors: one common-centroid array, dummy ring
# ============================================================================

# inner rows, bottom to top: r = replica Cr, s = sampling Cs, p/n = side
set cap_rows {
    {rp rn rn rp rn rp rp rn}
    {sp sn sn sp sn sp sp sn}
    {rn rp rp rn rp rn rn rp}
}
set cap_w     8.12
set cap_gap   1.88
set cap_pitch [expr {$cap_w + $cap_gap}]
set cols [expr {[llength [lindex $cap_rows 0]] + 2}]
set rows [expr {[llength $cap_rows] + 2}]
set cap_x0 [expr {-($cols * $cap_pitch - $cap_gap) / 2.0}]
set cap_top [expr {$cap_y0 + ($rows - 1) * $cap_pitch}]
set cap_right [expr {-$cap_x0}]
set inner_left  [expr {$cap_x0 + $cap_pitch - 0.5}]
set inner_right [expr {-$inner_left}]

# TM2 lines and M4 lines inside a unit, from its bottom edge
set line1 {0.8 2.8}
set line2 [list [expr {$cap_w - 2.8}] [expr {$cap_w - 0.8}]]
set emit_line(p) {1.0 3.0}
set emit_line(n) [list [expr {$cap_w - 3.0}] [expr {$cap_w - 1.0}]]

# vss on Metal5: the dummy ring and the Cs rows
rect metal5 [expr {$cap_x0 - 3.6}] [expr {$cap_y0 - 3.6}] [expr {$cap_right + 3.6}] [expr {$cap_y0 + $cap_w + 0.6}]
rect metal5 [expr {$cap_x0 - 3.6}] [expr {$cap_top - 0.6}] [expr {$cap_right + 3.6}] [expr {$cap_top + $cap_w + 3.6}]
rect metal5 [expr {$cap_x0 - 3.6}] [expr {$cap_y0 - 3.6}] [expr {$cap_x0 + $cap_w + 0.6}] [expr {$cap_top + $cap_w + 3.6}]
rect metal5 [expr {$cap_right - $cap_w - 0.6}] [expr {$cap_y0 - 3.6}] [expr {$cap_right + 3.6}] [expr {$cap_top + $cap_w + 3.6}]

set count(rp) 0; set count(rn) 0; set count(sp) 0; set count(sn) 0; set count(d) 0
set replica_rows {}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$cap_y0 + $row * $cap_pitch}]
    set inner [expr {$row > 0 && $row < $rows - 1}]
    if {$inner} {
        set pattern [lindex $cap_rows [expr {$row - 1}]]
        if {[string index [lindex $pattern 0] 0] eq "s"} {
            rect metal5 [expr {$cap_x0 - 3.6}] [expr {$y - 0.6}] [expr {$cap_right + 3.6}] [expr {$y + $cap_w + 0.6}]
            set cs_y $y
            rect metal7 $inner_left [expr {$y + [lindex $line1 0]}] $inner_right [expr {$y + [lindex $line1 1]}]
            rect metal7 $inner_left [expr {$y + [lindex $line2 0]}] $inner_right [expr {$y + [lindex $line2 1]}]
        } else {
            lappend replica_rows $y
            rect metal7 [expr {$cap_x0 - 3.0}] [expr {$y + [lindex $line1 0]}] $inner_right [expr {$y + [lindex $line1 1]}]
            rect metal7 $inner_left [expr {$y + [lindex $line2 0]}] [expr {$cap_right + 3.0}] [expr {$y + [lindex $line2 1]}]
            rect metal4 [expr {$cap_x0 + 2.0}] [expr {$y + [lindex $emit_line(p) 0]}] [expr {$cap_right - 5.0}] [expr {$y + [lindex $emit_line(p) 1]}]
            rect metal4 [expr {$cap_x0 + 5.0}] [expr {$y + [lindex $emit_line(n) 0]}] [expr {$cap_right - 2.0}] [expr {$y + [lindex $emit_line(n) 1]}]
        }
    }
    for {set col 0} {$col < $cols} {incr col} {
        set x [expr {$cap_x0 + $col * $cap_pitch}]
        set xc [expr {$x + $cap_w / 2.0}]
        if {$inner && $col > 0 && $col < $cols - 1} {
            set kind [lindex $pattern [expr {$col - 1}]]
        } else {
            set kind d
        }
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
                # top plate tied to its own bottom plate outside the MIM
                if {$row == 0} {
                    rect metal6 [expr {$x + 0.5}] [expr {$y - 3.3}] [expr {$x + $cap_w - 0.5}] [expr {$y + 1.0}]
                    vias 5 6 [expr {$x + 1.0}] [expr {$y - 3.0}] [expr {$x + $cap_w - 1.0}] [expr {$y - 1.4}]
                } elseif {$row == $rows - 1} {
                    rect metal6 [expr {$x + 0.5}] [expr {$y + $cap_w - 1.0}] [expr {$x + $cap_w - 0.5}] [expr {$y + $cap_w + 3.3}]
                    vias 5 6 [expr {$x + 1.0}] [expr {$y + $cap_w + 1.4}] [expr {$x + $cap_w - 1.0}] [expr {$y + $cap_w + 3.0}]
                } elseif {$col == 0} {
                    rect metal6 [expr {$x - 3.3}] [expr {$y + 0.5}] [expr {$x + 1.0}] [expr {$y + $cap_w - 0.5}]
                    vias 5 6 [expr {$x - 3.0}] [expr {$y + 1.0}] [expr {$x - 1.4}] [expr {$y + $cap_w - 1.0}]
                } else {
                    rect metal6 [expr {$x + $cap_w - 1.0}] [expr {$y + 0.5}] [expr {$x + $cap_w + 3.3}] [expr {$y + $cap_w - 0.5}]
                    vias 5 6 [expr {$x + $cap_w + 1.4}] [expr {$y + 1.0}] [expr {$x + $cap_w + 3.0}] [expr {$y + $cap_w - 1.0}]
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
    set rc_left [expr {$side eq "p" ? -101.0 : 91.0}]
    place cislane_rc R${side}c $rc_left $rc_y
    set col_x [expr {$sign * 100.0}]
    set vcca_x [expr {$sign * 92.2}]
    rect metal1 [expr {$col_x - 0.8}] [expr {$rc_y + 1.43}] [expr {$col_x + 0.8}] [expr {$rc_y + 2.5}]
    vias 1 3 [expr {$col_x - 0.7}] [expr {$rc_y + 1.8}] [expr {$col_x + 0.7}] [expr {$rc_y + 2.4}]
    rect metal3 [expr {$col_x - 0.8}] [expr {$rc_y + 1.8}] [expr {$col_x + 0.8}] [expr {$q1_up(col$side) + 0.5}]
    rect metal1 [expr {$vcca_x - 0.8}] [expr {$rc_y - 1.2}] [expr {$vcca_x + 0.8}] [expr {$rc_y - 0.13}]
    vias 1 4 [expr {$vcca_x - 0.7}] [expr {$rc_y - 1.1}] [expr {$vcca_x + 0.7}] [expr {$rc_y - 0.5}]
    rect metal4 [expr {$vcca_x - 0.8}] [expr {$rc_y - 1.2}] [expr {$vcca_x + 0.8}] [expr {$q1_up(vcca) + 0.5}]
    vias 3 4 [expr {$vcca_x - 0.8}] [expr {$q1_up(vcca) - 0.5}] [expr {$vcca_x + 0.8}] [expr {$q1_up(vcca) + 0.5}]

    # decoupling capacitor: top plate to col through Metal5, bottom plate on vss
    set decap_left [expr {$side eq "p" ? -112.0 : 87.0}]
    place cislane_cap_decap C${side}d $decap_left $decap_y
    set near [expr {$sign * 97.0}]
    set far  [expr {$sign * 108.0}]
    rect metal5 $near [expr {$q1_up(col$side) - 0.5}] $far [expr {$q1_y + 8.8}]
    vias 3 5 [expr {$near + $sign * 0.5}] [expr {$q1_up(col$side) - 0.5}] [expr {$far - $sign * 0.5}] [expr {$q1_up(col$side) + 0.5}]
    vias 5 6 [expr {$near + $sign * 0.5}] [expr {$q1_y + 6.0}] [expr {$far - $sign * 0.5}] [expr {$q1_y + 8.3}]
    rect metal6 $near [expr {$q1_y + 5.5}] $far [expr {$decap_y + 1.0}]
}

# vss: the array's Metal5 to both decoupling capacitors and the vss trunks
set strap_y1 [expr {$cs_y + 1.0}]
set strap_y2 [expr {$cs_y + $cap_w - 1.0}]
rect metal5 -100.0 $strap_y1 100.0 $strap_y2
trunk vss  -2.3 $strap_y2
trunk vssr -2.3 $strap_y2
vias 4 5 [expr {$trunk_x(vss) - $trunk_half}] $strap_y1 [expr {$trunk_x(vss) + $trunk_half}] $strap_y2
vias 4 5 [expr {$trunk_x(vssr) - $trunk_half}] $strap_y1 [expr {$trunk_x(vssr) + $trunk_half}] $strap_y2

# ============================================================================
# Substrate taps
# ============================================================================

# the vias onto each tap sit at the unit centres, clear of the Metal2 stubs
proc tap {y x1 x2 via_xs} {
    rect psd $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
    rect metal1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    foreach x $via_xs {
        vias 1 3 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
    }
}
set centres {}
for {set unit 0} {$unit < 12} {incr unit} {
    lappend centres [expr {$sink_left + $unit * $sink_pitch + 4.55}]
}
for {set row 0} {$row < [llength $sink_rows]} {incr row} {
    tap [expr {$row * $sink_row_pitch - 1.8}] -60.0 60.0 $centres
}
set centres {}
for {set x -71.0} {$x < 72.0} {set x [expr {$x + 4.0}]} {
    lappend centres $x
}
tap $q1_down(vss) -76.0 76.0 $centres

# ============================================================================
# Ports
# ============================================================================

pin inp   metal3 -40.0 [expr {$q1_down(inp) - 0.5}] -39.0 [expr {$q1_down(inp) + 0.5}]
pin inn   metal3  39.0 [expr {$q1_down(inn) - 0.5}]  40.0 [expr {$q1_down(inn) + 0.5}]
pin repp  metal7 [expr {$cap_x0 - 3.0}] [expr {$cs_y}] [expr {$cap_x0 - 1.0}] [expr {$cs_y + 1.0}]
pin repn  metal7 [expr {$cap_right + 1.0}] [expr {$cs_y}] [expr {$cap_right + 3.0}] [expr {$cs_y + 1.0}]
pin outp  metal4 [expr {$trunk_x(outp) - 1.0}] [expr {$q2_up(outp) + 2.0}] [expr {$trunk_x(outp) + 1.0}] [expr {$q2_up(outp) + 3.0}]
pin outn  metal4 [expr {$trunk_x(outn) - 1.0}] [expr {$q2_up(outn) + 2.0}] [expr {$trunk_x(outn) + 1.0}] [expr {$q2_up(outn) + 3.0}]
pin holdp metal7 [expr {$inner_left + 1.0}] [expr {$cs_y + [lindex $line1 0]}] [expr {$inner_left + 2.0}] [expr {$cs_y + [lindex $line1 1]}]
pin holdn metal7 [expr {$inner_right - 2.0}] [expr {$cs_y + [lindex $line2 0]}] [expr {$inner_right - 1.0}] [expr {$cs_y + [lindex $line2 1]}]
pin vbn   metal4 [expr {$trunk_x(vbn) - 1.0}] 10.0 [expr {$trunk_x(vbn) + 1.0}] 11.0
pin vb2   metal3 -1.0 [expr {$q2_bus(vb2) - 0.5}] 1.0 [expr {$q2_bus(vb2) + 0.5}]
pin vcca  metal3 -1.0 [expr {$q1_up(vcca) - 0.5}] 1.0 [expr {$q1_up(vcca) + 0.5}]
pin vss   metal4 [expr {$trunk_x(vss) - 1.0}] 20.0 [expr {$trunk_x(vss) + 1.0}] 21.0

# ============================================================================
# Output
# ============================================================================

select top cell
gds write $build/cislane_buffer.gds
quit -noprompt

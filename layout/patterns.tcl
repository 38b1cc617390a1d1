# ============================================================================
# layout/patterns.tcl      Common-centroid orders of the buffer core arrays
# ============================================================================
#
# A row is a list of kinds from left to right, centred on the core's axis,
# and an array is a list of rows from bottom to top. Each row mirrors itself
# about the axis with the sides swapped, so both sides of a pair have as many
# units in every row and their centroids lie at one height. The middle column
# of an odd row has no mirror, so the sink rows fill it with M1 as A B B A up
# every four rows and the capacitor array with dummies. The distances from
# the axis must still add up to zero: units of equal distance are paired
# across two rows (twins), and an odd count adds one set of distances 1, 1
# and 2 (a triple).

# ============================================================================
# Rows and slots
# ============================================================================

# Columns of slot i of a row of the given length, right of the axis and left.
# Slot 0 is nearest the axis, and an odd row keeps its middle column apart.
proc slot_columns {length slot} {
    set half [expr {$length / 2}]
    if {$length % 2} {
        return [list [expr {$half + 1 + $slot}] [expr {$half - 1 - $slot}]]
    }
    return [list [expr {$half + $slot}] [expr {$half - 1 - $slot}]]
}

# unit p right of the axis and unit n left of it, or the other way for sign -1
proc put {rows_name row slot sign p n} {
    upvar $rows_name rows
    lassign [slot_columns [llength [lindex $rows $row]] $slot] right left
    if {$left < 0} {
        error "row $row has no slot $slot"
    }
    foreach column [list $right $left] kind [expr {$sign > 0 ? [list $p $n] : [list $n $p]}] {
        if {[lindex $rows $row $column] ne ""} {
            error "row $row column $column placed twice"
        }
        lset rows $row $column $kind
    }
}

# Numbers of the given parity (0 even, 1 odd) adding up to sum, as equal as possible
proc split_lengths {sum parts parity} {
    set base [expr {$sum / $parts}]
    if {$base % 2 != $parity} {
        incr base -1
    }
    set lengths [lrepeat $parts $base]
    set rest [expr {$sum - $base * $parts}]
    for {set part 0} {$rest > 0} {incr part} {
        lset lengths $part [expr {[lindex $lengths $part] + 2}]
        incr rest -2
    }
    return $lengths
}

# ============================================================================
# Rows of npn13G2 units
# ============================================================================

# p n n p groups between an end dummy at each side
proc abba_row {units} {
    if {$units < 2 || $units % 2} {
        error "an ABBA row needs an even number of units a side, not $units"
    }
    set row d
    for {set group 0} {$group < $units / 2} {incr group} {
        lappend row p n n p
    }
    lappend row d
    return $row
}

# ============================================================================
# Sink array
# ============================================================================

# A = M1p, B = M1n, C = M3p, D = M3n, at most widest units a row, in pairs of
# rows of equal length. Odd counts take odd rows in groups of four and one
# triple each, whose distances of 2 fill one twin slot of the top pair. M3
# takes the slots nearest the axis in the top rows, where its risers to the
# outputs are shortest.
proc sink_rows {m1 m3 widest} {
    if {$m1 < 2 || $m3 < 2 || ($m1 - $m3) % 2} {
        error "M1 and M3 need at least two units a side and counts of the same parity, not $m1 and $m3"
    }
    set odd [expr {$m1 % 2}]
    set step [expr {$odd ? 4 : 2}]
    for {set count $step} {1} {incr count $step} {
        set pairs [split_lengths [expr {$m1 + $m3}] [expr {$count / 2}] $odd]
        if {[lindex $pairs 0] <= $widest} {
            break
        }
    }
    if {$odd && [lindex $pairs end] < 5} {
        error "sink rows of [lindex $pairs end] units leave no room for the triples"
    }
    set rows {}
    foreach length $pairs {
        lappend rows [lrepeat $length ""] [lrepeat $length ""]
    }
    set top [expr {$count - 1}]

    set m1_twins [expr {$m1 / 2}]
    set m3_twins [expr {$m3 / 2}]
    if {$odd} {
        for {set row 0} {$row < $count} {incr row} {
            set middle [expr {[llength [lindex $rows $row]] / 2}]
            lset rows $row $middle [lindex {A B B A} [expr {$row % 4}]]
        }
        put rows [expr {$top - 1}] 0  1 C D
        put rows $top              0  1 C D
        put rows $top              1 -1 C D
        put rows [expr {$top - 3}] 0  1 A B
        put rows [expr {$top - 2}] 0  1 A B
        put rows [expr {$top - 1}] 1 -1 A B
        set m1_twins [expr {($m1 - $count / 2 - 3) / 2}]
        set m3_twins [expr {($m3 - 3) / 2}]
    }

    # free twin slots, top pair first and nearest the axis first
    set free {}
    for {set pair [expr {$count / 2 - 1}]} {$pair >= 0} {incr pair -1} {
        set low [expr {2 * $pair}]
        set length [llength [lindex $rows $low]]
        for {set slot 0} {$slot < $length / 2} {incr slot} {
            set column [lindex [slot_columns $length $slot] 0]
            if {[lindex $rows $low $column] eq ""} {
                lappend free [list $pair $slot]
            }
        }
    }
    if {[llength $free] != $m1_twins + $m3_twins} {
        error "[llength $free] twin slots for $m1_twins M1 and $m3_twins M3 twins"
    }

    # alternate sides along the row so that the two sides interleave
    set index 0
    foreach twin $free {
        lassign $twin pair slot
        lassign [expr {$index < $m3_twins ? {C D} : {A B}}] p n
        set sign [expr {($slot + $pair) % 2 ? -1 : 1}]
        put rows [expr {2 * $pair}]     $slot $sign $p $n
        put rows [expr {2 * $pair + 1}] $slot [expr {-$sign}] $p $n
        incr index
    }
    return $rows
}

# ============================================================================
# Capacitor array
# ============================================================================

# Inner rows of the array, bottom to top: replica, sampling, replica, with
# rp, rn, sp, sn for the units and d for a dummy. Cs takes one row in ABBA
# order. Cr takes twins across its two rows, after a triple for an odd count,
# which leaves slot 1 of the lower row to dummies.
proc cap_rows {replica sampling} {
    if {$sampling < 4 || $sampling % 4} {
        error "Cs needs a multiple of four units a side, not $sampling"
    }
    if {$replica < 3} {
        error "Cr needs at least three units a side, not $replica"
    }
    set odd [expr {$replica % 2}]
    set slots [expr {max($sampling, ($replica + 1) / 2)}]
    set width [expr {2 * $slots + $odd}]
    set rows [lrepeat 3 [lrepeat $width ""]]

    for {set slot 0} {$slot < $sampling} {incr slot} {
        put rows 1 $slot [expr {$slot % 4 == 1 || $slot % 4 == 2 ? -1 : 1}] sp sn
    }

    set first 0
    set left $replica
    if {$odd} {
        put rows 0 0  1 rp rn
        put rows 2 0  1 rp rn
        put rows 2 1 -1 rp rn
        set first 2
        incr left -3
    }
    for {set slot $first} {$left > 0} {incr slot} {
        set sign [expr {$slot % 2 ? -1 : 1}]
        put rows 0 $slot $sign rp rn
        put rows 2 $slot [expr {-$sign}] rp rn
        incr left -2
    }

    for {set row 0} {$row < 3} {incr row} {
        lset rows $row [lmap kind [lindex $rows $row] {expr {$kind eq "" ? "d" : $kind}}]
    }
    return $rows
}

# ============================================================================
# Check
# ============================================================================

# Stops the layout unless both kinds of each pair have the same count and
# the same sums of column and row, with columns counted from the row's middle.
proc check_centroid {what rows pairs} {
    foreach {p n} $pairs {
        foreach kind [list $p $n] {
            set count($kind) 0
            set x($kind) 0.0
            set y($kind) 0.0
        }
        set row_index 0
        foreach row $rows {
            set middle [expr {([llength $row] - 1) / 2.0}]
            set column 0
            foreach kind $row {
                if {$kind eq $p || $kind eq $n} {
                    incr count($kind)
                    set x($kind) [expr {$x($kind) + $column - $middle}]
                    set y($kind) [expr {$y($kind) + $row_index}]
                }
                incr column
            }
            incr row_index
        }
        if {$count($p) == 0 || $count($p) != $count($n) || $x($p) != $x($n) || $y($p) != $y($n)} {
            error "$what: $p and $n are not common-centroid ($count($p) and $count($n) units,\
                   column sums $x($p) and $x($n), row sums $y($p) and $y($n))"
        }
    }
}

# Model parameters from block records: static transfer of the held output, sampling delay.

namespace eval model_fit {
    variable channels 4
    variable slot 2.5e-9
    variable edge_offset 25e-12         ;# clk source through vdd/2: 50 ps ramps from n x slot
}

# LINEAR ALGEBRA

# Gaussian elimination with partial pivoting. A pivot below 1e-12 of the largest
# coefficient means the levels cannot separate the terms of the fit.
proc model_fit::solve {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    if {$scale == 0.0} {
        error "the level fit is singular"
    }
    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        lappend rows [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-12 * $scale} {
            error "the level fit is singular: too few distinct levels"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        set lead [lindex $rows $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / $lead}]
            for {set index $column} {$index <= $size} {incr index} {
                lset rows $row $index [expr {[lindex $rows $row $index] - $factor * [lindex $rows $column $index]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $size]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $rows $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $result
}

# STATIC TRANSFER

# Least-squares fit of y = c0 + c1 x + c2 x^2 + c3 x^3, returned as {c0 c1 c2 c3}.
proc model_fit::cubic_fit {levels reads} {
    if {[llength $levels] != [llength $reads]} {
        error "[llength $reads] reads for [llength $levels] levels"
    }
    if {[llength $levels] < 5} {
        error "a cubic fit needs at least five levels, not [llength $levels]"
    }
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    set vector [lrepeat 4 0.0]
    foreach x $levels y $reads {
        set powers [list 1.0 $x [expr {$x * $x}] [expr {$x * $x * $x}]]
        for {set row 0} {$row < 4} {incr row} {
            lset vector $row [expr {[lindex $vector $row] + [lindex $powers $row] * $y}]
            for {set column 0} {$column < 4} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + [lindex $powers $row] * [lindex $powers $column]}]
            }
        }
    }
    return [solve $matrix $vector]
}

# The model's transfer out = offset + gain (x + a3 x^3) from the cubic's coefficients. c2 has
# no place in the model and is returned beside the parameters.
proc model_fit::transfer {coefficients} {
    lassign $coefficients c0 c1 c2 c3
    if {$c1 <= 0.0} {
        error [format "the held output does not rise with the input (slope %.4g)" $c1]
    }
    return [dict create gain $c1 offset $c0 a3 [expr {$c3 / $c1}] c2 $c2]
}

# The levels record: "levels x1 ... xn" (the source's differential levels, V), for each
# channel "channelK" with its held differential reads and "instantsK" with their sampling
# instants, one a level, then "zero" and "zero_instants" with every channel's read at 0 V
# before the staircase. Each instant must follow the one before by whole periods, which a
# failed measure in the deck, leaving its old value, would break. The offset is the read at
# 0 V; the fit's constant term also holds the kick that every level change leaves.
proc model_fit::levels_report {path} {
    variable channels
    variable slot
    lassign [measure::read_record $path] header samples
    if {[llength $samples] != 0} {
        error "$path has a bare number line"
    }
    foreach key {levels zero zero_instants} {
        if {![dict exists $header $key]} {
            error "$path has no $key line"
        }
    }
    foreach key {zero zero_instants} {
        if {[llength [dict get $header $key]] != $channels} {
            error "$path: $key holds [llength [dict get $header $key]] values, not $channels"
        }
    }
    set levels [dict get $header levels]
    set count [llength $levels]
    set period [expr {$channels * $slot}]
    set result [dict create]
    for {set channel 0} {$channel < $channels} {incr channel} {
        foreach key [list channel$channel instants$channel] {
            if {![dict exists $header $key]} {
                error "$path has no $key line"
            }
            if {[llength [dict get $header $key]] != $count} {
                error "$path: $key holds [llength [dict get $header $key]] values for $count levels"
            }
        }
        set instants [concat [lindex [dict get $header zero_instants] $channel] [dict get $header instants$channel]]
        for {set index 1} {$index <= $count} {incr index} {
            set periods [expr {([lindex $instants $index] - [lindex $instants [expr {$index - 1}]]) / $period}]
            if {$periods < 0.5 || abs($periods - round($periods)) > 0.1 * $slot / $period} {
                error [format "%s: channel %d's reads %d and %d lie %.4g ns apart, not whole periods" \
                    $path $channel [expr {$index - 1}] $index [expr {$periods * $period * 1e9}]]
            }
        }
        set coefficients [cubic_fit $levels [dict get $header channel$channel]]
        set fit [transfer $coefficients]
        dict set result gain$channel [dict get $fit gain]
        dict set result offset${channel}_mv [expr {1e3 * [lindex [dict get $header zero] $channel]}]
        dict set result a3_$channel [dict get $fit a3]
        dict set result c0_${channel}_mv [expr {1e3 * [dict get $fit offset]}]
        dict set result c2_$channel [dict get $fit c2]
    }
    return $result
}

# SAMPLING DELAY

# Each channel's delay from the clk edge that ends its slot: the last source edge through
# vdd/2 before its instant. The instants are one period's, channel 0 first, and each
# channel must sample in the slot after the one before.
proc model_fit::delays {instants} {
    variable channels
    variable slot
    variable edge_offset
    if {[llength $instants] != $channels} {
        error "[llength $instants] sampling instants, not $channels"
    }
    set delays {}
    set first_edge {}
    set channel 0
    foreach instant $instants {
        set edge [expr {int(floor(($instant - $edge_offset) / $slot))}]
        if {$first_edge eq ""} {
            set first_edge $edge
        } elseif {$edge != $first_edge + $channel} {
            error [format "channel %d samples %.4g ns after channel 0, not in the next slots" \
                $channel [expr {($instant - [lindex $instants 0]) * 1e9}]]
        }
        lappend delays [expr {$instant - $edge * $slot - $edge_offset}]
        incr channel
    }
    return $delays
}

# The tau record's steady_delays line: each channel's delay in a later period, from the clk
# edge that ends its slot. The first period's instants still carry the clocks' start-up.
proc model_fit::steady_delays {header path} {
    variable channels
    variable slot
    if {![dict exists $header steady_delays]} {
        error "$path has no steady_delays line"
    }
    set delays [dict get $header steady_delays]
    if {[llength $delays] != $channels} {
        error "$path: steady_delays holds [llength $delays] values, not $channels"
    }
    set channel 0
    foreach delay $delays {
        if {$delay <= 0.0 || $delay >= $slot} {
            error [format "%s: channel %d's steady delay %.4g ns lies outside its slot" $path $channel [expr {$delay * 1e9}]]
        }
        incr channel
    }
    return $delays
}

# Measurements on held samples: coherent spectrum, per-channel fit, track time constant.

source [file join [file dirname [info script]] files.tcl]

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
    variable channels 4
    variable step_tolerance 10e-12
}

# INPUT FILES

# Reads "key value" header lines and bare sample lines. Any other line is an error.
proc measure::read_record {path} {
    set text [files::read $path]

    set header [dict create]
    set samples {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 1 && [regexp $number [lindex $words 0]]} {
            lappend samples [expr {double([lindex $words 0])}]
        } elseif {[llength $words] >= 2 && [regexp {^[a-z_][a-z0-9_]*$} [lindex $words 0]]} {
            foreach word [lrange $words 1 end] {
                if {![regexp $number $word]} {
                    error "$path:$line_number: not a number: $word"
                }
            }
            if {[dict exists $header [lindex $words 0]]} {
                error "$path:$line_number: [lindex $words 0] given twice"
            }
            dict set header [lindex $words 0] [lmap word [lrange $words 1 end] {expr {double($word)}}]
        } else {
            error "$path:$line_number: cannot read line: $line"
        }
    }
    return [list $header $samples]
}

proc measure::header_value {header key path} {
    if {![dict exists $header $key]} {
        error "$path has no $key line"
    }
    return [lindex [dict get $header $key] 0]
}

# SPECTRUM

# Mean-square power of each DFT bin from 0 to N/2 (a sine of amplitude A gives A^2/2).
proc measure::power_spectrum {samples} {
    variable pi
    set count [llength $samples]
    set spectrum {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set step [expr {2.0 * $pi * $bin / $count}]
        set index 0
        foreach value $samples {
            set real [expr {$real + $value * cos($step * $index)}]
            set imaginary [expr {$imaginary - $value * sin($step * $index)}]
            incr index
        }
        set scale [expr {($bin == 0 || 2 * $bin == $count) ? 1.0 : 2.0}]
        lappend spectrum [expr {($real * $real + $imaginary * $imaginary) * $scale / double($count * $count)}]
    }
    return $spectrum
}

# The tone's bin, which must be a whole number of cycles in the record.
proc measure::signal_bin {count fin fs} {
    set cycles [expr {$count * $fin / $fs}]
    set bin [expr {round($cycles)}]
    if {abs($cycles - $bin) > 1e-6 || $bin <= 0 || 2 * $bin >= $count} {
        error "the record is not coherent: $count samples hold $cycles cycles"
    }
    return $bin
}

# SNDR and SFDR of a coherent record, with DC left out. The largest other bin sets SFDR.
proc measure::dynamics {samples bin} {
    set spectrum [power_spectrum $samples]
    set signal [lindex $spectrum $bin]
    if {$signal <= 0.0} {
        error "the tone's bin is empty"
    }
    set rest 0.0
    set worst 0.0
    set worst_bin -1
    for {set index 1} {$index < [llength $spectrum]} {incr index} {
        if {$index == $bin} {
            continue
        }
        set power [lindex $spectrum $index]
        set rest [expr {$rest + $power}]
        if {$power > $worst} {
            set worst $power
            set worst_bin $index
        }
    }
    set rest [expr {max($rest, 1e-30)}]
    set worst [expr {max($worst, 1e-30)}]
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / $rest)}] \
        sfdr_db [expr {10.0 * log10($signal / $worst)}] \
        spur_bin $worst_bin \
        amplitude [expr {sqrt(2.0 * $signal)}]]
}

# Least-squares fit of offset + a cos + b sin to one channel's samples at the known tone.
proc measure::channel_fit {samples bin channel} {
    variable pi
    variable channels
    set count [llength $samples]
    set sums [dict create]
    foreach key {cc cs ss c s n yc ys y} {
        dict set sums $key 0.0
    }
    for {set index $channel} {$index < $count} {incr index $channels} {
        set angle [expr {2.0 * $pi * $bin * $index / $count}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        set y [lindex $samples $index]
        foreach {key value} [list cc [expr {$c*$c}] cs [expr {$c*$s}] ss [expr {$s*$s}] c $c s $s n 1.0 yc [expr {$y*$c}] ys [expr {$y*$s}] y $y] {
            dict set sums $key [expr {[dict get $sums $key] + $value}]
        }
    }
    dict with sums {
        set matrix [list [list $cc $cs $c] [list $cs $ss $s] [list $c $s $n]]
        set vector [list $yc $ys $y]
    }
    lassign [solve3 $matrix $vector] a b offset
    return [dict create amplitude [expr {hypot($a, $b)}] phase [expr {atan2(-$b, $a)}] offset $offset]
}

proc measure::determinant3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a*($e*$i - $f*$h) - $b*($d*$i - $f*$g) + $c*($d*$h - $e*$g)}]
}

# Cramer's rule is enough for three unknowns.
proc measure::solve3 {matrix vector} {
    set whole [determinant3 $matrix]
    if {abs($whole) < 1e-12} {
        error "the channel fit is singular: too few samples per channel"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced {}
        for {set row 0} {$row < 3} {incr row} {
            lappend replaced [lreplace [lindex $matrix $row] $column $column [lindex $vector $row]]
        }
        lappend result [expr {[determinant3 $replaced] / $whole}]
    }
    return $result
}

# The SNDR record: header lines fin, fs, amplitude (of the input, differential peak), then one read a line.
proc measure::sndr_report {path} {
    variable channels
    lassign [read_record $path] header samples
    set fin [header_value $header fin $path]
    set fs [header_value $header fs $path]
    set amplitude [header_value $header amplitude $path]
    set expected [expr {int([header_value $header reads $path])}]
    set count [llength $samples]
    if {$count != $expected} {
        error "$path holds $count reads, not the $expected that its header announces"
    }
    if {$count < 8 * $channels || $count % $channels != 0} {
        error "$path holds $count reads: too few, or not a whole number of periods"
    }
    set bin [signal_bin $count $fin $fs]
    set result [dynamics $samples $bin]
    for {set channel 0} {$channel < $channels} {incr channel} {
        set fit [channel_fit $samples $bin $channel]
        dict set result gain$channel [expr {[dict get $fit amplitude] / $amplitude}]
        dict set result offset${channel}_mv [expr {1e3 * [dict get $fit offset]}]
    }
    return $result
}

# TRACK TIME CONSTANT

# A read d after the step is g (v_pre + (v_step - v_pre)(1 - exp(-d/tau))) + v_os, so the settled
# level cancels gain and offset: tau = (d2 - d1) / ln[(V_inf - V1) / (V_inf - V2)].
proc measure::tau_from_reads {d1 d2 v1 v2 settled} {
    if {$d1 == $d2} {
        error "the two step delays are equal"
    }
    set near [expr {$settled - $v1}]
    set far [expr {$settled - $v2}]
    if {$near == 0.0 || $far == 0.0 || ($near > 0) != ($far > 0)} {
        error "the reads do not approach the settled level from one side"
    }
    set ratio [expr {$near / $far}]
    set tau [expr {($d2 - $d1) / log($ratio)}]
    if {$tau <= 0.0} {
        error "the later read is farther from the settled level than the earlier one"
    }
    return $tau
}

# The tau record: d1 and d2 (the planned step delays, s), slot (s), "instants" (the four
# channels' sampling instants in one period, for the skew), and for each channel
# "channelK v_pre v1 v2 v_settled" and "timingK instant1 step1 instant2 step2", its sampling
# instants and step midpoints in its two step slots. tau uses the planned delays: the steps
# are placed from each channel's own instant, and a step that lands more than the tolerance
# away from its plan is an error. The instants of the later periods come from S_b's gate
# against a moving vcm, so they are a check, not a correction.
proc measure::tau_report {path} {
    variable channels
    variable pi
    variable step_tolerance
    lassign [read_record $path] header samples
    if {[llength $samples] != 0} {
        error "$path has a bare number line"
    }
    set planned [list [header_value $header d1 $path] [header_value $header d2 $path]]
    set slot [header_value $header slot $path]
    if {![dict exists $header instants] || [llength [dict get $header instants]] != $channels} {
        error "$path needs an instants line with $channels values"
    }
    set instants [dict get $header instants]
    set result [dict create]
    set slowest -1.0
    set fastest -1.0
    set total 0.0
    set slowest_channel -1
    for {set channel 0} {$channel < $channels} {incr channel} {
        foreach key [list channel$channel timing$channel] {
            if {![dict exists $header $key]} {
                error "$path has no $key line"
            }
            if {[llength [dict get $header $key]] != 4} {
                error "$path: $key needs four values"
            }
        }
        lassign [dict get $header channel$channel] pre v1 v2 settled
        lassign [dict get $header timing$channel] instant1 step1 instant2 step2
        if {abs($settled - $pre) < 1e-3} {
            error "$path: channel $channel saw no step"
        }
        set delays [list [expr {$instant1 - $step1}] [expr {$instant2 - $step2}]]
        foreach delay $delays plan $planned {
            if {abs($delay - $plan) > $step_tolerance} {
                error [format "%s: channel %d's step lies %.1f ps before its sampling instant, not %.1f ps" \
                    $path $channel [expr {$delay * 1e12}] [expr {$plan * 1e12}]]
            }
        }
        set tau [tau_from_reads {*}$planned $v1 $v2 $settled]
        dict set result tau${channel}_ps [expr {$tau * 1e12}]
        set total [expr {$total + $tau}]
        if {$tau > $slowest} {
            set slowest $tau
            set slowest_channel $channel
        }
        if {$fastest < 0 || $tau < $fastest} {
            set fastest $tau
        }
    }

    # Skew of each channel's sampling instant against channel 0's plus k slots
    set worst_skew 0.0
    for {set channel 1} {$channel < $channels} {incr channel} {
        set skew [expr {[lindex $instants $channel] - [lindex $instants 0] - $channel * $slot}]
        dict set result skew${channel}_ps [expr {$skew * 1e12}]
        set worst_skew [expr {max($worst_skew, abs($skew))}]
    }
    dict set result skew_ps [expr {$worst_skew * 1e12}]
    dict set result slowest_channel $slowest_channel
    dict set result spread_pct [expr {100.0 * ($slowest - $fastest) * $channels / $total}]
    dict set result bw_ghz [expr {1e-9 / (2.0 * $pi * $slowest)}]
    return $result
}

proc measure::print {result} {
    dict for {name value} $result {
        if {[string is integer -strict $value]} {
            puts [format "%s = %d" $name $value]
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

# Command-line entry shared by the scripts: one record in, figures out, non-zero exit on any error.
proc measure::run_command {name report arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: $name RECORD"
        exit 2
    }
    if {[catch {$report [lindex $arguments 0]} result]} {
        puts stderr "$name: $result"
        exit 1
    }
    print $result
}

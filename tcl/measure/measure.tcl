# Measurements on ngspice binary raw files for the model testbenches

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_raw read_plots vector scale crossings average \
        average_power impedance_real fundamental worst
}

# Raw file reading

# The first plot of the file. A file written with appendwrite holds
# several plots one after another, and read_plots returns all of them.
proc measure::read_raw {path} {
    set bytes [ReadFile $path]
    return [lindex [ParsePlot $path $bytes 0] 0]
}

proc measure::read_plots {path} {
    set bytes [ReadFile $path]
    set plots {}
    set offset 0
    while {$offset < [string length $bytes]} {
        lassign [ParsePlot $path $bytes $offset] plot offset
        lappend plots $plot
    }
    return $plots
}

proc measure::ReadFile {path} {
    if {![file isfile $path]} {
        error "measure: $path: no such raw file"
    }
    set channel [open $path rb]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Returns {plot offset_after_plot}
proc measure::ParsePlot {path bytes offset} {
    set marker [string first "Binary:\n" $bytes $offset]
    if {$marker < 0} {
        if {[string first "Values:\n" $bytes $offset] >= 0} {
            error "measure: $path: ASCII raw file, only the binary form is read"
        }
        error "measure: $path: bad header, no Binary: line"
    }
    set header [ParseHeader $path [string range $bytes $offset [expr {$marker - 1}]]]
    set start [expr {$marker + 8}]

    # data size
    set names [dict get $header names]
    set points [dict get $header points]
    set width [expr {[dict get $header complex] ? 2 : 1}]
    set row [expr {[llength $names] * $width}]
    set needed [expr {$points * $row * 8}]
    set available [expr {[string length $bytes] - $start}]
    if {$available < $needed} {
        set complete [expr {$available / ($row * 8)}]
        error "measure: $path: truncated, $complete of $points points"
    }

    binary scan $bytes @${start}q[expr {$points * $row}] flat
    dict set header data [Columns $flat $names $width]
    return [list $header [expr {$start + $needed}]]
}

proc measure::ParseHeader {path text} {
    set fields [dict create]
    set variables {}
    set inVariables 0
    foreach line [split [string trim $text "\n"] "\n"] {
        if {$inVariables && [regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            if {$index != [llength $variables]} {
                error "measure: $path: bad header, variable $index out of order"
            }
            lappend variables [string tolower $name]
            continue
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "measure: $path: bad header, cannot parse \"[Printable $line]\""
        }
        set inVariables [expr {$key eq "Variables"}]
        dict set fields $key [string trim $value]
    }
    return [CheckHeader $path $fields $variables]
}

proc measure::CheckHeader {path fields variables} {
    foreach key {Plotname Flags {No. Variables} {No. Points} Variables} {
        if {![dict exists $fields $key]} {
            error "measure: $path: bad header, no $key: line"
        }
    }
    set count [dict get $fields {No. Variables}]
    set points [dict get $fields {No. Points}]
    if {![string is entier -strict $count] || ![string is entier -strict $points]} {
        error "measure: $path: bad header, counts \"$count\" and \"$points\" are not integers"
    }
    if {$count != [llength $variables] || $count < 1} {
        error "measure: $path: bad header, $count variables promised, [llength $variables] listed"
    }

    set flags [dict get $fields Flags]
    if {"complex" in $flags} {
        set complex 1
    } elseif {"real" in $flags} {
        set complex 0
    } else {
        error "measure: $path: bad header, flags \"$flags\" are neither real nor complex"
    }
    return [dict create plotname [dict get $fields Plotname] complex $complex \
        names $variables points $points]
}

proc measure::Printable {line} {
    return [regsub -all {[^[:print:]]} [string range $line 0 40] ?]
}

# Splits the point-major stream into one list per vector
proc measure::Columns {flat names width} {
    set count [llength $names]
    set row [expr {$count * $width}]
    for {set k 0} {$k < $count} {incr k} {
        set column($k) {}
    }
    for {set base 0} {$base < [llength $flat]} {incr base $row} {
        set values [lrange $flat $base [expr {$base + $row - 1}]]
        for {set k 0} {$k < $count} {incr k} {
            if {$width == 1} {
                lappend column($k) [lindex $values $k]
            } else {
                lappend column($k) [lrange $values [expr {2 * $k}] [expr {2 * $k + 1}]]
            }
        }
    }
    set data [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict set data [lindex $names $k] $column($k)
    }
    return $data
}

# Vector access

# ngspice 45 names a source's branch current i(vdda) in the raw file,
# while its own commands also accept vdda#branch, so both spellings are
# looked up. A bare node name stands for its voltage.
proc measure::vector {raw name} {
    set data [dict get $raw data]
    foreach candidate [Spellings $name] {
        if {[dict exists $data $candidate]} {
            return [dict get $data $candidate]
        }
    }
    error "measure: no vector \"$name\" in plot \"[dict get $raw plotname]\"\
        (vectors: [join [dict get $raw names] {, }])"
}

proc measure::Spellings {name} {
    set name [string tolower [string trim $name]]
    set spellings [list $name]
    if {[regexp {^(.+)#branch$} $name -> source]} {
        lappend spellings "i($source)"
    } elseif {[regexp {^i\((.+)\)$} $name -> source]} {
        lappend spellings "$source#branch"
    } elseif {![string match *(*) $name]} {
        lappend spellings "v($name)"
    }
    return $spellings
}

# The sweep variable (time or frequency), always real
proc measure::scale {raw} {
    set values [dict get [dict get $raw data] [lindex [dict get $raw names] 0]]
    if {[dict get $raw complex]} {
        return [lmap value $values {lindex $value 0}]
    }
    return $values
}

proc measure::RealVector {raw name} {
    if {[dict get $raw complex]} {
        error "measure: vector \"$name\" wanted from a real plot, \"[dict get $raw plotname]\" is complex"
    }
    return [vector $raw $name]
}

# Transient measurements

proc measure::crossings {raw name threshold {from {}} {to {}} {edge rising}} {
    if {$edge ni {rising falling}} {
        error "measure: edge \"$edge\" is neither rising nor falling"
    }
    set times [scale $raw]
    set values [RealVector $raw $name]
    lassign [Window $times $from $to] from to

    set result {}
    set sign [expr {$edge eq "rising" ? 1.0 : -1.0}]
    set level [expr {$sign * $threshold}]
    for {set k 1} {$k < [llength $times]} {incr k} {
        set before [expr {$sign * [lindex $values $k-1]}]
        set after [expr {$sign * [lindex $values $k]}]
        if {$before < $level && $after >= $level} {
            set t0 [lindex $times $k-1]
            set t1 [lindex $times $k]
            set time [expr {$t0 + ($level - $before) * ($t1 - $t0) / ($after - $before)}]
            if {$time >= $from && $time <= $to} {
                lappend result $time
            }
        }
    }
    return $result
}

proc measure::average {raw name from to} {
    set times [scale $raw]
    set values [RealVector $raw $name]
    CheckInterval $times $from $to
    return [expr {[Integral $times $values $from $to] / ($to - $from)}]
}

# Average of -v*i between the first and the last rising crossing of edge,
# so over whole periods only. ngspice counts a source's current into its
# + terminal, so a supply that delivers power reports a negative current.
proc measure::average_power {raw voltage current edge threshold from to} {
    set times [scale $raw]
    set marks [crossings $raw $edge $threshold $from $to rising]
    if {[llength $marks] < 2} {
        error "measure: [llength $marks] rising crossings of $edge through $threshold\
            between $from and $to, a whole period needs two"
    }
    set start [lindex $marks 0]
    set stop [lindex $marks end]

    set currents [RealVector $raw $current]
    if {[string is double -strict $voltage]} {
        set power [lmap i $currents {expr {-$voltage * $i}}]
    } else {
        set power [lmap v [RealVector $raw $voltage] i $currents {expr {-$v * $i}}]
    }
    return [expr {[Integral $times $power $start $stop] / ($stop - $start)}]
}

# Amplitude and phase of the component at frequency, as in
# amplitude * cos(2 pi frequency t + phase). The window should hold a
# whole number of periods.
proc measure::fundamental {raw name frequency from to} {
    set times [scale $raw]
    set values [RealVector $raw $name]
    CheckInterval $times $from $to

    set omega [expr {2.0 * acos(-1) * $frequency}]
    set cosine [lmap t $times y $values {expr {$y * cos($omega * $t)}}]
    set sine [lmap t $times y $values {expr {$y * sin($omega * $t)}}]
    set span [expr {$to - $from}]
    set a [expr {2.0 * [Integral $times $cosine $from $to] / $span}]
    set b [expr {2.0 * [Integral $times $sine $from $to] / $span}]
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a)}]]
}

proc measure::Window {times from to} {
    if {$from eq ""} {
        set from [lindex $times 0]
    }
    if {$to eq ""} {
        set to [lindex $times end]
    }
    return [list $from $to]
}

proc measure::CheckInterval {times from to} {
    if {![string is double -strict $from] || ![string is double -strict $to] || $from >= $to} {
        error "measure: bad interval from $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: interval $from to $to lies outside the run,\
            [lindex $times 0] to [lindex $times end]"
    }
}

# Trapezoidal integral of a sampled curve over [from, to], with the
# curve interpolated linearly at both ends
proc measure::Integral {times values from to} {
    set sum 0.0
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t0 [lindex $times $k-1]
        set t1 [lindex $times $k]
        if {$t1 <= $from || $t0 >= $to || $t1 <= $t0} {
            continue
        }
        set y0 [lindex $values $k-1]
        set y1 [lindex $values $k]
        set left [expr {max($t0, $from)}]
        set right [expr {min($t1, $to)}]
        set yl [expr {$y0 + ($y1 - $y0) * ($left - $t0) / ($t1 - $t0)}]
        set yr [expr {$y0 + ($y1 - $y0) * ($right - $t0) / ($t1 - $t0)}]
        set sum [expr {$sum + 0.5 * ($yl + $yr) * ($right - $left)}]
    }
    return $sum
}

# AC measurements

# Re((V(plus) - V(minus)) / current) at frequency, interpolated linearly
# between the two nearest points of the sweep. A node "0" or "" is ground,
# and current is a number in amperes or the name of a current vector.
proc measure::impedance_real {raw plus minus frequency {current 1}} {
    if {![dict get $raw complex]} {
        error "measure: impedance wanted from \"[dict get $raw plotname]\", which is not an AC plot"
    }
    set frequencies [scale $raw]
    set resistances [lmap z [Impedances $raw $plus $minus $current] {lindex $z 0}]
    return [Interpolate $frequencies $resistances $frequency]
}

proc measure::Impedances {raw plus minus current} {
    set count [llength [scale $raw]]
    set high [NodeVoltage $raw $plus $count]
    set low [NodeVoltage $raw $minus $count]
    if {[string is double -strict $current]} {
        set currents [lrepeat $count [list $current 0.0]]
    } else {
        set currents [vector $raw $current]
    }
    return [lmap h $high l $low i $currents {
        Divide [list [expr {[lindex $h 0] - [lindex $l 0]}] \
            [expr {[lindex $h 1] - [lindex $l 1]}]] $i
    }]
}

proc measure::NodeVoltage {raw node count} {
    if {$node in {0 ""}} {
        return [lrepeat $count {0.0 0.0}]
    }
    return [vector $raw $node]
}

proc measure::Divide {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    set magnitude [expr {$c * $c + $d * $d}]
    if {$magnitude == 0.0} {
        error "measure: impedance with zero current"
    }
    return [list [expr {($a * $c + $b * $d) / $magnitude}] [expr {($b * $c - $a * $d) / $magnitude}]]
}

proc measure::Interpolate {xs ys x} {
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set x0 [lindex $xs $k-1]
        set x1 [lindex $xs $k]
        if {($x0 <= $x && $x <= $x1) || ($x1 <= $x && $x <= $x0)} {
            if {$x1 == $x0} {
                return [lindex $ys $k]
            }
            set y0 [lindex $ys $k-1]
            set y1 [lindex $ys $k]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "measure: frequency $x lies outside the sweep, [lindex $xs 0] to [lindex $xs end]"
}

# Worst figure over corners or samples

proc measure::worst {sense values} {
    if {$sense ni {max min}} {
        error "measure: sense \"$sense\" is neither max nor min"
    }
    if {[llength $values] == 0} {
        error "measure: no values to pick the worst from"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: \"$value\" is not a number"
        }
    }
    return [tcl::mathfunc::$sense {*}$values]
}

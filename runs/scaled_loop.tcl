# Loop figures and per-state supply currents of a scaled_loop run, from its raw file
#   tclsh runs/scaled_loop.tcl build/signoff/scaled-typical/spec/scaled_loop/typical/scaled_loop.raw

lappend auto_path [file join [file dirname [info script]] .. tcl]
package require measure

if {$argc != 1} {
    puts stderr "usage: tclsh runs/scaled_loop.tcl RAW"
    exit 2
}
set raw [measure::read_raw [lindex $argv 0]]
set times [measure::scale $raw]
set end [lindex $times end]
set vh [measure::average $raw v(vddh) 0 $end]
set va [measure::average $raw v(vdda) 0 $end]
set half [expr {$vh / 2}]

# The scaled crystal: Lm / 20, same ESR
set lm [expr {6.7406e3 / 20}]
set mode_rise 3e-3

# edges
set en_rise [measure::crossings $raw v(en) $half $mode_rise $end rising]
set en_fall [measure::crossings $raw v(en) $half $mode_rise $end falling]
set cmp_rise [measure::crossings $raw v(cmp_en) $half $mode_rise $end rising]
set cmp_fall [measure::crossings $raw v(cmp_en) $half $mode_rise $end falling]
set clk_rise [measure::crossings $raw v(clk) $half 0.5e-3 $end rising]
set zero [measure::crossings $raw i(v.xq.vkick) 0 0.5e-3 $end rising]
puts "en_rising = [llength $en_rise]"
puts "en_falling = [llength $en_fall]"
foreach t $en_fall { puts [format "en_fall_ms %.4f" [expr {1e3 * $t}]] }
foreach t $en_rise { puts [format "en_rise_ms %.4f" [expr {1e3 * $t}]] }
foreach t $cmp_rise { puts [format "cmp_en_rise_ms %.4f" [expr {1e3 * $t}]] }
foreach t $cmp_fall { puts [format "cmp_en_fall_ms %.4f" [expr {1e3 * $t}]] }

# CLK rising edges in an interval
proc edges_between {edges from to} {
    set count 0
    foreach t $edges {
        if {$t >= $from && $t < $to} { incr count }
    }
    return $count
}

# Every crystal cycle, from one rising zero crossing of the motional current to the
# next, must hold exactly one CLK rising edge. The edge lags the crossing by about a
# third of a period, so the cycle still open at the end is left out.
set lost 0
set extra 0
set cycles 0
set j 0
set nclk [llength $clk_rise]
for {set k 0} {$k < [llength $zero] - 1} {incr k} {
    set from [lindex $zero $k]
    set to [lindex $zero $k+1]
    while {$j < $nclk && [lindex $clk_rise $j] < $from} { incr j }
    set n 0
    while {$j + $n < $nclk && [lindex $clk_rise [expr {$j + $n}]] < $to} { incr n }
    incr cycles
    if {$n == 0} { incr lost }
    if {$n > 1} { incr extra [expr {$n - 1}] }
}
puts "crystal_cycles = $cycles"
puts "lost_clk_edges = $lost"
puts "extra_clk_edges = $extra"

# Comparator pulses per crystal cycle while CMP_EN is high
set pulses_lo [measure::crossings $raw v(cmp_lo) $half $mode_rise $end rising]
set pulses_hi [measure::crossings $raw v(cmp_hi) $half $mode_rise $end rising]
foreach side {lo hi} {
    set most 0
    set total 0
    set pulses [set pulses_$side]
    for {set k 0} {$k < [llength $zero] - 1} {incr k} {
        set n [edges_between $pulses [lindex $zero $k] [lindex $zero $k+1]]
        incr total $n
        if {$n > $most} { set most $n }
    }
    puts "cmp_${side}_pulses = $total"
    puts "cmp_${side}_most_per_cycle = $most"
}

# Supply currents in each state, by the levels of EN and CMP_EN, from MODE's rise on
set npoints [llength $times]
set en [measure::vector $raw v(en)]
set cmp [measure::vector $raw v(cmp_en)]
set supplies {vdda vddl vddh}
foreach name $supplies {
    set supply_current($name) [measure::vector $raw i($name)]
}
foreach state {on_idle on_measure off_idle off_measure} {
    set duration($state) 0.0
    foreach name $supplies { set charge($state,$name) 0.0 }
}
for {set k 1} {$k < $npoints} {incr k} {
    set t0 [lindex $times $k-1]
    if {$t0 < $mode_rise} continue
    set dt [expr {[lindex $times $k] - $t0}]
    set state [expr {[lindex $en $k-1] > $half ? "on" : "off"}]_[expr {[lindex $cmp $k-1] > $half ? "measure" : "idle"}]
    set duration($state) [expr {$duration($state) + $dt}]
    foreach name $supplies {
        set i [expr {([lindex $supply_current($name) $k-1] + [lindex $supply_current($name) $k]) / 2}]
        set charge($state,$name) [expr {$charge($state,$name) + $i * $dt}]
    }
}
puts [format "vdda_v = %.4g vddh_v = %.4g" $va $vh]
foreach state {on_idle on_measure off_idle off_measure} {
    if {$duration($state) == 0} continue
    set line [format "state %-11s %8.3f ms" $state [expr {1e3 * $duration($state)}]]
    foreach name $supplies {
        append line [format "  %s %7.3f nA" $name [expr {-1e9 * $charge($state,$name) / $duration($state)}]]
    }
    puts $line
}

# The state sequence from the EN edges after MODE rises: START until the first fall,
# DECAY until the next rise, GROW until the next fall, then OFF and ON in turn
if {[llength $en_fall] < 2 || [llength $en_rise] < 2} {
    puts stderr "scaled_loop: EN fell [llength $en_fall] and rose [llength $en_rise] times after MODE rose, too few for the loop's figures"
    exit 1
}
set decay_start [lindex $en_fall 0]
set grow_start [lindex $en_rise 0]
set off_starts [lrange $en_fall 1 end]
set on_starts [lrange $en_rise 1 end]
puts [format "start_ms = %.4f" [expr {1e3 * ($decay_start - $mode_rise)}]]
puts "decay_cycles = [edges_between $clk_rise $decay_start $grow_start]"
puts "grow_cycles = [edges_between $clk_rise $grow_start [lindex $off_starts 0]]"
for {set k 0} {$k < [llength $off_starts]} {incr k} {
    set off [lindex $off_starts $k]
    if {$k < [llength $on_starts]} {
        set on [lindex $on_starts $k]
        set next [expr {$k + 1 < [llength $off_starts] ? [lindex $off_starts $k+1] : $end}]
        puts "period $k: off_cycles [edges_between $clk_rise $off $on] on_cycles [edges_between $clk_rise $on $next][expr {$next == $end ? " (open at the end)" : ""}]"
    }
}

# Amplitude of the motional current per cycle, and the time constants of its decay
# with EN low and its growth with EN high, each from a straight-line fit of ln(amplitude)
set current [measure::vector $raw i(v.xq.vkick)]
set amplitudes {}
set k 0
for {set c 0} {$c < [llength $zero] - 1} {incr c} {
    set from [lindex $zero $c]
    set to [lindex $zero $c+1]
    while {$k < $npoints && [lindex $times $k] < $from} { incr k }
    set peak 0.0
    while {$k < $npoints && [lindex $times $k] < $to} {
        set value [expr {abs([lindex $current $k])}]
        if {$value > $peak} { set peak $value }
        incr k
    }
    lappend amplitudes [list [expr {($from + $to) / 2}] $peak]
}

proc fit_rate {amplitudes from to} {
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach pair $amplitudes {
        lassign $pair t a
        if {$t < $from || $t > $to || $a <= 0} continue
        set y [expr {log($a)}]
        incr n
        set sx [expr {$sx + $t}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $t * $t}]
        set sxy [expr {$sxy + $t * $y}]
    }
    if {$n < 10} { return "" }
    return [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
}

# Whole OFF intervals, each less its first and last 10 cycles, and whole ON intervals
set period [expr {1 / 32768.0}]
set guard [expr {10 * $period}]
set decay_rates {}
set growth_rates {}
for {set k 0} {$k < [llength $on_starts]} {incr k} {
    set rate [fit_rate $amplitudes [expr {[lindex $off_starts $k] + $guard}] [expr {[lindex $on_starts $k] - $guard}]]
    if {$rate ne ""} { lappend decay_rates $rate }
    if {$k + 1 < [llength $off_starts]} {
        set rate [fit_rate $amplitudes [expr {[lindex $on_starts $k] + $guard}] [expr {[lindex $off_starts $k+1] - $guard}]]
        if {$rate ne ""} { lappend growth_rates $rate }
    }
}
set rate [fit_rate $amplitudes [expr {$decay_start + $guard}] [expr {$grow_start - $guard}]]
puts [format "decay_tau_ms = %.4g (DECAY, EN low)" [expr {-1e3 / $rate}]]
puts [format "decay_loss_kohm = %.4g (2 Lm / tau, ESR and the EN-low loss)" [expr {-2 * $lm * $rate / 1e3}]]
set rate [fit_rate $amplitudes [expr {$grow_start + $guard}] [expr {[lindex $off_starts 0] - $guard}]]
if {$rate ne ""} {
    puts [format "grow_tau_ms = %.4g (GROW, EN high)" [expr {1e3 / $rate}]]
    puts [format "grow_rneg_kohm = %.4g (2 Lm / tau plus the ESR)" [expr {-(2 * $lm * $rate + 30e3) / 1e3}]]
}
foreach rate $decay_rates { puts [format "off_tau_ms %.4g" [expr {-1e3 / $rate}]] }
foreach rate $growth_rates { puts [format "on_tau_ms %.4g" [expr {1e3 / $rate}]] }

# VDDA and the whole macro over whole OFF and ON periods on the scaled crystal, against
# continuous mode in the millisecond before MODE rises. This ratio holds for the scaled
# crystal only: the state machine's fixed counts do not scale with it.
if {[llength $on_starts] >= 2} {
    set from [lindex $on_starts 0]
    set to [lindex $on_starts end]
    set continuous_a [expr {-[measure::average $raw i(vdda) 2e-3 $mode_rise]}]
    set cycled_a [expr {-[measure::average $raw i(vdda) $from $to]}]
    set macro 0.0
    set macro_continuous 0.0
    foreach name $supplies voltage [list $va $va $vh] {
        set macro [expr {$macro - $voltage * [measure::average $raw i($name) $from $to]}]
        set macro_continuous [expr {$macro_continuous - $voltage * [measure::average $raw i($name) 2e-3 $mode_rise]}]
    }
    puts [format "whole_periods = %d from %.4f to %.4f ms" [expr {[llength $on_starts] - 1}] [expr {1e3 * $from}] [expr {1e3 * $to}]]
    puts [format "vdda_continuous_na = %.4g" [expr {1e9 * $continuous_a}]]
    puts [format "vdda_duty_cycled_na = %.4g" [expr {1e9 * $cycled_a}]]
    puts [format "power_ratio_pct = %.4g (scaled crystal)" [expr {100 * $cycled_a / $continuous_a}]]
    puts [format "macro_continuous_nw = %.4g" [expr {1e9 * $macro_continuous}]]
    puts [format "macro_duty_cycled_nw = %.4g (scaled crystal)" [expr {1e9 * $macro}]]
} else {
    puts "scaled_loop: fewer than two ON starts, no whole period for the power ratio"
}

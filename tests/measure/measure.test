# Cases for the measure package on raw files of the decks in tests/cases

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require measure

set work [file join $root build tests measure]
file delete -force $work
file mkdir $work

# Simulation

# Each deck runs once, on first use, in the work directory, where it
# writes its raw files under their own names.
proc simulate {deck} {
    global root work simulated
    if {[info exists simulated($deck)]} {
        return
    }
    set here [pwd]
    cd $work
    try {
        exec ngspice -b [file join $root tests cases $deck.sp] > $deck.log 2>@1
    } finally {
        cd $here
    }
    set simulated($deck) 1
}

proc raw_path {deck name} {
    simulate $deck
    set path [file join $::work $name.raw]
    if {![file isfile $path]} {
        error "$deck.sp wrote no $name.raw, see [file join $::work $deck.log]"
    }
    return $path
}

proc raw {deck {name {}}} {
    if {$name eq ""} {
        set name $deck
    }
    return [measure::read_raw [raw_path $deck $name]]
}

# A copy of a raw file with its last bytes dropped
proc truncated_copy {deck count} {
    set source [raw_path $deck $deck]
    set channel [open $source rb]
    set bytes [read $channel]
    close $channel

    set path [file join $::work ${deck}_truncated.raw]
    set channel [open $path wb]
    puts -nonewline $channel [string range $bytes 0 end-$count]
    close $channel
    return $path
}

# A copy of a raw file with one header line replaced
proc edited_copy {deck pattern replacement} {
    set source [raw_path $deck $deck]
    set channel [open $source rb]
    set bytes [read $channel]
    close $channel

    set path [file join $::work ${deck}_edited.raw]
    set channel [open $path wb]
    puts -nonewline $channel [regsub -line $pattern $bytes $replacement]
    close $channel
    return $path
}

# Comparison

# Expected result {value tolerance}: passes when the relative error is
# within tolerance
customMatch relative {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual]
        && abs($actual - $value) <= $tolerance * abs($value)}
}}}

# Expected result {value tolerance}: absolute error within tolerance
customMatch absolute {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

set pi [expr {acos(-1)}]
set xtal 32768.0
set omega [expr {2.0 * $pi * $xtal}]

# Parallel RC impedance, real part
proc rc_real {resistance capacitance} {
    expr {$resistance / (1.0 + ($::omega * $resistance * $capacitance) ** 2)}
}

# Impedance on rc_ac

test rc_passive_real_part {100 kOhm parallel to 10 pF at 32.768 kHz} -body {
    measure::impedance_real [raw rc_ac] pas 0 $xtal
} -match relative -result [list [rc_real 100e3 10e-12] 1e-3]

test rc_passive_ground_as_empty {minus given as an empty string} -body {
    measure::impedance_real [raw rc_ac] pas "" $xtal
} -match relative -result [list [rc_real 100e3 10e-12] 1e-3]

test rc_negative_conductance {-10 uS VCCS across 200 kOhm and 10 pF gives -200 kOhm in parallel} -body {
    measure::impedance_real [raw rc_ac] neg 0 $xtal
} -match relative -result [list [expr {-[rc_real 200e3 10e-12]}] 1e-3]

test rc_pair_as_driven {floating pair driven into xi, z = v(xi) - v(xo)} -body {
    measure::impedance_real [raw rc_ac] xi xo $xtal
} -match relative -result [list [rc_real 100e3 10e-12] 1e-3]

test rc_pair_swapped {plus and minus swapped give the opposite sign} -body {
    measure::impedance_real [raw rc_ac] xo xi $xtal
} -match relative -result [list [expr {-[rc_real 100e3 10e-12]}] 1e-3]

test rc_pair_vector_names {nodes given as voltage vectors} -body {
    measure::impedance_real [raw rc_ac] v(xi) V(XO) $xtal
} -match relative -result [list [rc_real 100e3 10e-12] 1e-3]

test rc_drive_current {a 2 A drive halves the impedance read from the same voltages} -body {
    measure::impedance_real [raw rc_ac] pas 0 $xtal 2
} -match relative -result [list [expr {[rc_real 100e3 10e-12] / 2}] 1e-3]

# The nearest sweep point is off by 8e-5 here, so the tolerance is tighter
# than in the other cases to tell interpolation from picking a point.
test rc_between_points {a frequency between two sweep points is interpolated} -body {
    measure::impedance_real [raw rc_ac] pas 0 31234.5
} -match relative -result [list [expr {
    100e3 / (1.0 + (2.0 * $pi * 31234.5 * 100e3 * 10e-12) ** 2)}] 1e-5]

test rc_outside_sweep {a frequency outside the sweep is an error} -body {
    measure::impedance_real [raw rc_ac] pas 0 40e3
} -returnCodes error -match glob -result {*40e3 lies outside the sweep*}

test rc_transient_plot {impedance from a transient plot is an error} -body {
    measure::impedance_real [raw supply_pulse] sup 0 $xtal
} -returnCodes error -match glob -result {*not an AC plot*}

# Raw file reading

test raw_ac_header {plot name, flags, vectors and points of the AC file} -body {
    set plot [raw rc_ac]
    list [dict get $plot plotname] [dict get $plot complex] \
        [dict get $plot names] [dict get $plot points] \
        [llength [measure::vector $plot v(pas)]] \
        [llength [lindex [measure::vector $plot v(pas)] 0]]
} -result {{AC Analysis} 1 {frequency v(neg) v(pas) v(xi) v(xo)} 51 51 2}

test raw_transient_header {plot name and flags of the transient file} -body {
    set plot [raw supply_pulse]
    list [dict get $plot plotname] [dict get $plot complex] [dict get $plot names] \
        [expr {[llength [measure::vector $plot time]] == [dict get $plot points]}]
} -result {{Transient Analysis} 0 {time v(clk) v(sup) i(vclk) i(vdda)} 1}

test raw_branch_spellings {a branch current is found under i(vdda) and vdda#branch} -body {
    set plot [raw supply_pulse]
    set current [measure::vector $plot i(vdda)]
    list [expr {[measure::vector $plot vdda#branch] eq $current}] \
        [expr {[measure::vector $plot VDDA#branch] eq $current}] \
        [expr {[measure::vector $plot I(VDDA)] eq $current}]
} -result {1 1 1}

test raw_first_of_two_plots {read_raw returns the first plot of an appended file} -body {
    dict get [raw rc_ac rc_two] plotname
} -result {Operating Point}

test raw_all_plots {read_plots returns every plot of an appended file} -body {
    set plots [measure::read_plots [raw_path rc_ac rc_two]]
    list [lmap plot $plots {dict get $plot plotname}] \
        [expr {[measure::vector [lindex $plots 1] pas] eq [measure::vector [raw rc_ac] pas]}]
} -result {{{Operating Point} {AC Analysis}} 1}

test raw_truncated {a raw file cut short is an error that says so} -body {
    measure::read_raw [truncated_copy supply_pulse 100]
} -returnCodes error -match glob -result {measure: *supply_pulse_truncated.raw: truncated, * of * points}

test raw_truncated_count {the truncation message counts the whole points left} -body {
    set points [dict get [raw supply_pulse] points]
    catch {measure::read_raw [truncated_copy supply_pulse 100]} message
    regexp {truncated, (\d+) of (\d+) points} $message -> complete promised

    # 5 vectors of 8 bytes a point, so 100 bytes are 3 points
    list [expr {$promised == $points}] [expr {$points - $complete}]
} -result {1 3}

test raw_truncated_all_plots {read_plots rejects a truncated file too} -body {
    measure::read_plots [truncated_copy supply_pulse 8]
} -returnCodes error -match glob -result {*truncated, * of * points}

test raw_missing {a missing raw file is an error naming it} -body {
    measure::read_raw [file join $work no_such_run.raw]
} -returnCodes error -match glob -result {measure: *no_such_run.raw: no such raw file}

test raw_garbled_points {a point count that is no number is an error} -body {
    measure::read_raw [edited_copy supply_pulse {^No. Points: .*$} {No. Points: many}]
} -returnCodes error -match glob -result {*supply_pulse_edited.raw: bad header*}

test raw_garbled_flags {flags that are neither real nor complex are an error} -body {
    measure::read_raw [edited_copy supply_pulse {^Flags: .*$} {Flags: maybe}]
} -returnCodes error -match glob -result {*bad header*neither real nor complex*}

test raw_garbled_line {an unreadable header line is an error} -body {
    measure::read_raw [edited_copy supply_pulse {^Plotname: .*$} "\x01\x02 garbage"]
} -returnCodes error -match glob -result {*bad header, cannot parse*}

test raw_variable_count {fewer variables listed than promised is an error} -body {
    measure::read_raw [edited_copy supply_pulse {^No. Variables: .*$} {No. Variables: 6}]
} -returnCodes error -match glob -result {*bad header, 6 variables promised, 5 listed*}

test raw_text_file {a text file that is no raw file is an error} -body {
    set path [file join $work not_raw.raw]
    set channel [open $path w]
    puts $channel "* just a deck\nr1 a 0 1k\n.end"
    close $channel
    measure::read_raw $path
} -returnCodes error -match glob -result {*not_raw.raw: bad header*}

test raw_unknown_vector {an unknown vector is an error naming it} -body {
    measure::vector [raw supply_pulse] v(nowhere)
} -returnCodes error -match glob -result {measure: no vector "v(nowhere)"*}

# Supply power on supply_pulse

# 0.55 V supply, 10 nA through 55 MOhm and a 200 nA pulse 2.4 us wide
# with 100 ns edges every 10 us
set supply_power [expr {0.55 * (10e-9 + 200e-9 * (2.4e-6 + 100e-9) / 10e-6)}]

test power_whole_run {average power over the whole periods of the run} -body {
    measure::average_power [raw supply_pulse] sup i(vdda) clk 0.5 0 100e-6
} -match relative -result [list $supply_power 1e-3]

test power_fixed_voltage {the supply voltage given as a number} -body {
    measure::average_power [raw supply_pulse] 0.55 vdda#branch clk 0.5 0 100e-6
} -match relative -result [list $supply_power 1e-3]

test power_period_count {clock rises at 1.025 us and every 10 us after, so 10 crossings and 9 periods} -body {
    set marks [measure::crossings [raw supply_pulse] clk 0.5 0 100e-6]
    list [llength $marks] [expr {[llength $marks] - 1}] \
        [expr {abs([lindex $marks 0] - 1.025e-6) < 1e-9}]
} -result {10 9 1}

test power_partial_window {a window of 7.15 periods gives the whole-period power} -body {
    measure::average_power [raw supply_pulse] sup i(vdda) clk 0.5 2.5e-6 74e-6
} -match relative -result [list $supply_power 1e-3]

# Guards the previous case: its window holds extra pulse time, so a plain
# window average would be off by several percent.
test power_partial_window_differs {the plain average over that window is not the whole-period power} -body {
    set window [expr {-0.55 * [measure::average [raw supply_pulse] i(vdda) 2.5e-6 74e-6]}]
    expr {abs($window / $supply_power - 1) > 0.03}
} -result 1

test power_one_crossing {a window with one rising crossing is an error} -body {
    measure::average_power [raw supply_pulse] sup i(vdda) clk 0.5 5e-6 14e-6
} -returnCodes error -match glob -result {*1 rising crossings*}

test power_sign {the supply delivers power, so its branch current is negative} -body {
    expr {[measure::average [raw supply_pulse] i(vdda) 1e-6 99e-6] < 0}
} -result 1

# Fourier component and mean on waves

set period [expr {1.0 / $xtal}]

test fundamental_sine_amplitude {0.3 V sine on 0.2 V, four periods} -body {
    lindex [measure::fundamental [raw waves] sine $xtal $period [expr {5 * $period}]] 0
} -match relative -result {0.3 1e-3}

test fundamental_sine_phase {sin with 30 deg is cos at -60 deg} -body {
    lindex [measure::fundamental [raw waves] sine $xtal $period [expr {5 * $period}]] 1
} -match absolute -result [list [expr {-$pi / 3}] 1e-3]

test fundamental_square_amplitude {square wave of 1 V peak has 4/pi} -body {
    lindex [measure::fundamental [raw waves] square $xtal $period [expr {5 * $period}]] 0
} -match relative -result [list [expr {4.0 / $pi}] 1e-3]

test fundamental_square_phase {square wave high in the first half period} -body {
    lindex [measure::fundamental [raw waves] square $xtal $period [expr {5 * $period}]] 1
} -match absolute -result [list [expr {-$pi / 2}] 1e-3]

test average_sine {mean of the sine over whole periods is its offset} -body {
    measure::average [raw waves] sine $period [expr {5 * $period}]
} -match relative -result {0.2 1e-3}

test crossings_falling {the square wave falls at every half period} -body {
    set marks [measure::crossings [raw waves] square 0 {} {} falling]
    list [llength $marks] [expr {abs([lindex $marks 0] / ($period / 2) - 1) < 1e-3}]
} -result {6 1}

test average_outside_run {an interval beyond the run is an error} -body {
    measure::average [raw waves] sine 0 1
} -returnCodes error -match glob -result {*outside the run*}

# Worst value

test worst_max_both_orders {largest of two values in either order} -body {
    list [measure::worst max {1 3}] [measure::worst max {3 1}]
} -result {3 3}

test worst_min_both_orders {smallest of two values in either order} -body {
    list [measure::worst min {1 3}] [measure::worst min {3 1}]
} -result {1 1}

test worst_negative_values {negative values in either order} -body {
    list [measure::worst max {-5 -2}] [measure::worst max {-2 -5}] \
        [measure::worst min {-5 -2}] [measure::worst min {-2 -5}] \
        [measure::worst max {-148.7e3 -160.2e3 -146.1e3}]
} -result {-2 -2 -5 -5 -146.1e3}

test worst_empty {an empty list is an error} -body {
    measure::worst max {}
} -returnCodes error -match glob -result {*no values*}

test worst_not_a_number {a value that is no number is an error} -body {
    measure::worst min {1 n/a 3}
} -returnCodes error -match glob -result {*"n/a" is not a number*}

test worst_bad_sense {a sense other than max or min is an error} -body {
    measure::worst largest {1 2}
} -returnCodes error -match glob -result {*neither max nor min*}

cleanupTests

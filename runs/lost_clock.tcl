# lost_clock: the duty-cycled model run with CLK held still for 1.5 s inside an OFF, and its recovery

lappend auto_path [file join [pwd] tcl]
package require measure
source [file join [pwd] model fit.tcl]

set model [fit::small_signal]
set model [fit::large_signal $model]
set model [fit::xi_load $model]
set model [fit::comparators $model]
set model [fit::buffer $model]
fit::report $model

# the duty_cycled bench's settings and entry
set settings {10u 1u reltol=1e-3}
set length 4.6
set mode_time 20e-3
set working [fit::working_amplitude $model]
set mode "pwl(0 0 $mode_time 0 [expr {$mode_time + 1e-6}] {vddh})"
set saved "v(xi) i(vdda) v(en_v) v(cmp_en_v) v(gate_v) v(envelope)"

# The clock stops 10 ms after the first EN fall past 1 s, in the OFF that the fall
# starts, and runs again 1.5 s later. The stand-in buffer's latch holds its state while
# its enable is low, so CLK stays at its last level, as after a lost supply edge.
set after 1.0
set stop_delay 10e-3
set lost 1.5
set gate "
[fit::envelope_card $model]
vafter after_level 0 pwl(0 0 $after 0 [expr {$after + 1e-6}] 1)
aafter_bridge \[after_level\] \[after_d\] level_bridge
aen_n en_d en_n lost_inverter
.model lost_inverter d_inverter(rise_delay=1n fall_delay=1n)
aarm_tie arm_low tie_low
aarm after_d en_n arm_low arm_low armed armed_n arm_latch
.model arm_latch d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n)
astop armed stopped stop_delay
.model stop_delay d_buffer(rise_delay=$stop_delay fall_delay=1n)
aresume armed running resume_delay
.model resume_delay d_inverter(rise_delay=1n fall_delay=[expr {$stop_delay + $lost}])
agate \[stopped running\] clk_enable gate_nand
.model gate_nand d_nand(rise_delay=1n fall_delay=1n)
agate_out \[clk_enable\] \[gate_v\] unit_dac
"
set imot [fit::start_current lost_clock_trial $model $working $settings $mode {} "v(xi) i(vdda)"]
set deck [fit::crystal_deck $model $imot $length $settings $mode $gate $saved]
set tied "aclk_high clk_enable tie_high"
if {[string first $tied $deck] < 0} {
    fit::fail "the model deck has no CLK enable tie to replace"
}
set deck [string map [list $tied ""] $deck]
append deck "
linearize i(vdda) v(envelope) v(en_v) v(cmp_en_v) v(gate_v)
write lost_clock.raw v(envelope) i(vdda) v(en_v) v(cmp_en_v) v(gate_v)
.endc
"
fit::spice lost_clock $deck
set raw [measure::read_raw [file join $fit::dir lost_clock.raw]]
set times [measure::scale $raw]
set end [lindex $times end]

# the window in which CLK was held
set gate_fall [measure::crossings $raw v(gate_v) 0.5 0 $end falling]
set gate_rise [measure::crossings $raw v(gate_v) 0.5 0 $end rising]
if {[llength $gate_fall] != 1 || [llength $gate_rise] != 1} {
    fit::fail "CLK's enable fell [llength $gate_fall] and rose [llength $gate_rise] times, not once each"
}
set held [lindex $gate_fall 0]
set back [lindex $gate_rise 0]
puts [format "clk_held_s = %.4f" $held]
puts [format "clk_back_s = %.4f" $back]

# EN before, during and after the lost clock
set rising [measure::crossings $raw v(en_v) 0.5 [expr {$mode_time + 1e-3}] $end rising]
set falling [measure::crossings $raw v(en_v) 0.5 [expr {$mode_time + 1e-3}] $end falling]
puts "en_rise_s = [lmap t $rising {format %.4f $t}]"
puts "en_fall_s = [lmap t $falling {format %.4f $t}]"
set stall_rise ""
foreach t $rising {
    if {$t > $held} { set stall_rise $t; break }
}
if {$stall_rise eq "" || $stall_rise > $back} {
    fit::fail "EN did not rise while CLK was held"
}
puts [format "en_forced_ms = %.3f (from CLK held, which the detector sees up to one period later)" [expr {1e3 * ($stall_rise - $held)}]]
foreach t $falling {
    if {$t > $stall_rise && $t < $back} { fit::fail "EN fell while CLK was held, at $t s" }
}

# XI's amplitude from the envelope detector, over 1 ms: before the clock stops, when
# it returns and at the end
proc amplitude {raw from} {
    return [expr {1000 * [measure::average $raw v(envelope) $from [expr {$from + 1e-3}]]}]
}
puts [format "xi_mv_before = %.1f" [amplitude $raw [expr {$held - 2e-3}]]]
puts [format "xi_mv_when_back = %.1f" [amplitude $raw [expr {$back - 2e-3}]]]
puts [format "xi_mv_end = %.1f" [amplitude $raw [expr {$end - 2e-3}]]]

# duty cycling after the return: whole ON-to-ON periods and VDDA's share of continuous
set after_back [lmap t $rising {expr {$t > $back ? $t : [continue]}}]
puts "en_rises_after_return = [llength $after_back]"
set vdda [dict get $model vdda]
set continuous [expr {[dict get $model ion] * $vdda}]
if {[llength $after_back] >= 4} {
    set first [lindex $after_back 1]
    set last [lindex $after_back end]
    set average [expr {-$vdda * [measure::average $raw i(vdda) $first $last]}]
    puts [format "periods_after_return = %d" [expr {[llength $after_back] - 2}]]
    puts [format "power_ratio_after_return_pct = %.4g" [expr {100 * $average / $continuous}]]
} else {
    fit::fail "EN rose [llength $after_back] times after CLK returned, too few for the first measurement and two OFF and ON periods"
}
set before [lmap t $rising {expr {$t > [lindex $rising 0] && $t < $held ? $t : [continue]}}]
if {[llength $before] >= 3} {
    set first [lindex $before 0]
    set last [lindex $before end]
    set average [expr {-$vdda * [measure::average $raw i(vdda) $first $last]}]
    puts [format "power_ratio_before_pct = %.4g" [expr {100 * $average / $continuous}]]
}

# duty_cycled: VDDA's average power with MODE = 1 against continuous mode, model with the logic

lappend auto_path [file join [pwd] tcl]
package require measure
source [file join [pwd] model fit.tcl]

# a leg code other than 011 as the argument, for the runs outside CI
if {$argc > 0} {
    set fit::code [lindex $argv 0]
}
puts "code = $fit::code"

set model [fit::small_signal]
set model [fit::large_signal $model]
set model [fit::xi_load $model]
set model [fit::comparators $model]
set model [fit::buffer $model]
fit::report $model

# Trapezoidal steps of at most 1 us (30 a period), reltol 1e-3: Gear at 0.1 us would
# add 6 kOhm. Against reltol 1e-4 the duty-cycled run moved its EN edges by 0.3% in
# 1 s and ran 1.7 times faster.
set length 3.4
set settings {10u 1u reltol=1e-3}
puts "simulated_s = $length"
puts "max_step_us = 1"
puts "integration_loss_kohm = [format %.3g [fit::integration_loss duty_cycled_loss $settings]]"

# MODE rises after 20 ms of continuous running at the model's working amplitude, where
# both comparators fire in every cycle.
set working [fit::working_amplitude $model]
puts "working_mv = [format %.4g [expr {1000 * $working}]]"
set mode "pwl(0 0 20m 0 20.001m {vddh})"
set saved "v(xi) i(vdda) v(vdda) v(en_v) v(cmp_en_v)"
set imot [fit::start_current duty_cycled_trial $model $working $settings $mode {} $saved]

set deck "[fit::crystal_deck $model $imot $length $settings $mode {} $saved]
meas tran entry_high max v(xi) from=19m to=20m
meas tran entry_low min v(xi) from=19m to=20m
let mode_entry_mv = 1000 * (entry_high - entry_low) / 2
print mode_entry_mv
* the model's currents are steps, so a 10 us grid keeps the averages
linearize i(vdda) v(en_v) v(cmp_en_v)
write duty_cycled.raw i(vdda) v(en_v) v(cmp_en_v)
.endc
"
set entry [fit::figures [fit::spice duty_cycled $deck] mode_entry_mv]
puts "mode_entry_mv = [format %.4g [dict get $entry mode_entry_mv]]"
set raw [measure::read_raw [file join $fit::dir duty_cycled.raw]]

# Whole periods run from the start of one ON to the start of a later one. The first
# rising EN edge after MODE rises ends DECAY, the second starts the first ON.
set rising [measure::crossings $raw v(en_v) 0.5 0.021 $length rising]
set falling [measure::crossings $raw v(en_v) 0.5 0.021 $length falling]
set vdda [dict get $model vdda]
if {[llength $rising] >= 12} {
    set first [lindex $rising 1]
    set last [lindex $rising end]
    set periods [expr {[llength $rising] - 2}]
    set average [measure::average_power $raw $vdda i(vdda) v(en_v) 0.5 [expr {$first - 1e-6}] [expr {$last + 1e-6}]]
} elseif {[llength $rising] > 0 && [lindex $rising end] > [lindex [concat 0 $falling] end]
          && [lindex $rising end] < $length - 1.0} {
    # EN held high for the last second or more: the machine stayed on after its
    # measurement, so the average runs from the last rising edge to the end
    set first [lindex $rising end]
    set last $length
    set periods 0
    set average [expr {-$vdda * [measure::average $raw i(vdda) $first $last]}]
    puts "duty_cycled: the state machine held EN high from [format %.3f $first] s to the end"
} else {
    fit::fail "EN rose [llength $rising] times after MODE rose, fewer than the first measurement and ten OFF and ON periods"
}
set continuous [expr {[dict get $model ion] * $vdda}]
puts "periods = $periods"
puts "measurement_end_s = [format %.4g $first]"
puts "vdda_duty_cycled_nw = [format %.4g [expr {$average * 1e9}]]"
puts "vdda_continuous_nw = [format %.4g [expr {$continuous * 1e9}]]"
puts "power_ratio_pct = [format %.4g [expr {100 * $average / $continuous}]]"

# Whole macro, an estimate: VDDA from the model, the other blocks' currents from their
# transistor fits at this corner, the comparators weighted by CMP_EN's share of the time
set vddh [dict get $model vddh]
set comparators_on [measure::average $raw v(cmp_en_v) $first $last]
set macro [expr {$average
    + [dict get $model buffer_low_a] * $vdda
    + ([dict get $model buffer_high_a] + 2e-9) * $vddh
    + ([dict get $model cmp_on_a] * $comparators_on + [dict get $model cmp_off_a] * (1 - $comparators_on)) * $vddh}]
puts "comparators_on_pct = [format %.3g [expr {100 * $comparators_on}]]"
puts "macro_estimate_nw = [format %.4g [expr {$macro * 1e9}]]"
puts "duty_cycled: macro_estimate_nw is an estimate from the blocks' supply currents, not a whole-circuit simulation"

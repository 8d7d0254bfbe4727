# duty_cycled: VDDA's average power with MODE = 1 against continuous mode, model with the logic

lappend auto_path [file join [pwd] tcl]
package require measure
source [file join [pwd] model fit.tcl]

set model [fit::small_signal]
set model [fit::large_signal $model]
set model [fit::xi_load $model]
set model [fit::comparators $model]
set model [fit::buffer $model]
fit::report $model

# Trapezoidal steps of at most 0.5 us (61 a period). Gear at 0.1 us would add 6 kOhm.
set length 3.4
set settings {10u 0.5u}
puts "simulated_s = $length"
puts "max_step_us = 0.5"
puts "integration_loss_kohm = [format %.3g [fit::integration_loss duty_cycled_loss $settings]]"

# The crystal starts at the model's own working amplitude, and MODE rises after 20 ms
# of continuous running (entry from the working amplitude).
set working [fit::working_amplitude $model]
puts "working_mv = [format %.4g [expr {1000 * $working}]]"
set mode_time 20m

set deck "
.include [file join $fit::root benches crystal.sp]
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vreset reset_n 0 pwl(0 0 10u 0 10.1u {vddh})
vmode mode 0 pwl(0 0 $mode_time 0 [expr {[string trimright $mode_time m] + 0.001}]m {vddh})
xq xi xo 0 crystal imot=[format %.6g [fit::motional_current $model $working]]
[fit::amplifier_card $model]
[fit::stand_ins $model]
[fit::logic_card build/rtl/duty_cycle_fsm.vvp]
.control
set num_threads=1
save v(xi) i(vdda) v(vdda) v(en_v) v(cmp_en_v)
tran [lindex $settings 0] $length 0 [lindex $settings 1]
* the model's currents are steps, so a 10 us grid keeps the averages
linearize i(vdda) v(en_v) v(cmp_en_v)
write duty_cycled.raw i(vdda) v(en_v) v(cmp_en_v)
.endc
"
fit::spice duty_cycled $deck
set raw [measure::read_raw [file join $fit::dir duty_cycled.raw]]

# Whole periods run from the start of one ON to the start of a later one. The first
# rising EN edge after MODE rises ends DECAY, the second starts the first ON.
set rising [measure::crossings $raw v(en_v) 0.5 0.021 $length rising]
if {[llength $rising] < 3} {
    fit::fail "EN rose [llength $rising] times after MODE rose: no whole OFF and ON period"
}
set first [lindex $rising 1]
set last [lindex $rising end]
set periods [expr {[llength $rising] - 2}]
set vdda [dict get $model vdda]
set average [measure::average_power $raw $vdda i(vdda) v(en_v) 0.5 [expr {$first - 1e-6}] [expr {$last + 1e-6}]]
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

# startup: from 1 mV on XI to the first full-swing CLK edge, model with the logic

lappend auto_path [file join [pwd] tcl]
package require measure
source [file join [pwd] model fit.tcl]

# The sign-off run ends at the first CLK edge. With the argument envelope it runs on to
# the working amplitude for the datasheet's start-up curve (outside CI).
set envelope [expr {$argc > 0 && [lindex $argv 0] eq "envelope"}]

set model [fit::small_signal]
set model [fit::large_signal $model]
set model [fit::xi_load $model]
set model [fit::buffer $model]
fit::report $model

# Trapezoidal steps of at most 1 us (30 a period), reltol 1e-3: Gear at 0.1 us would
# add 6 kOhm. Against reltol 1e-4 the duty-cycled run moved its EN edges by 0.3% in
# 1 s and ran 1.7 times faster.
set length 2.5
set settings {10u 1u reltol=1e-3}
puts "max_step_us = 1"
puts "integration_loss_kohm = [format %.3g [fit::integration_loss startup_loss $settings]]"

# the first CLK edge latched, so that only one event reaches the analog side
set extra "
[fit::envelope_card $model]
afirst_high first_data tie_high
afirst_low first_clear tie_low
afirst first_data clk first_clear first_clear first_q first_qb first_latch
.model first_latch d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n)
afirst_out \[first_q\] \[first_v\] unit_dac"
set saved "v(xi) v(first_v) v(envelope)"
set imot [fit::start_current startup_trial $model 1e-3 $settings 0 $extra $saved]

if {!$envelope} {
    # past the start amplitude's window, which ends at 130 us
    set deck "[fit::crystal_deck $model $imot $length $settings 0 $extra $saved {v(first_v) > 0.5 when time > 0.2m}]
meas tran first_edge_s when v(first_v)=0.5 rise=1
print first_edge_s
.endc
"
    set figures [fit::figures [fit::spice startup $deck] {start_mv first_edge_s}]
    foreach name {start_mv first_edge_s} {
        puts "$name = [dict get $figures $name]"
    }
    puts "simulated_s = [dict get $figures first_edge_s]"
    exit 0
}

puts "simulated_s = $length"

set deck "[fit::crystal_deck $model $imot $length $settings 0 $extra $saved]
meas tran first_edge_s when v(first_v)=0.5 rise=1
print first_edge_s

* working amplitude over the last 50 ms, and its rise over the 100 ms before
meas tran working avg v(envelope) from=[expr {$length - 0.05}] to=$length
meas tran earlier avg v(envelope) from=[expr {$length - 0.15}] to=[expr {$length - 0.1}]
let working_mv = 1000 * working
let working_rise_pct = 100 * (working / earlier - 1)
let ninety = 0.9 * working
meas tran ninety_s when v(envelope)=\$&ninety rise=1
print working_mv working_rise_pct ninety_s
* the envelope on the 10 us grid, for the datasheet's start-up curve
linearize v(envelope)
write startup.raw v(envelope)
.endc
"
set figures [fit::figures [fit::spice startup $deck] {start_mv first_edge_s working_mv working_rise_pct ninety_s}]
foreach name {start_mv first_edge_s working_mv working_rise_pct ninety_s} {
    puts "$name = [dict get $figures $name]"
}

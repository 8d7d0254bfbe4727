# duty_cycled: VDDA's average power with MODE = 1 against continuous mode, model with the logic

lappend auto_path [file join [pwd] tcl]
package require measure
source [file join [pwd] model fit.tcl]

# For the runs outside CI: a leg code other than 011, or "scaled" for the crystal at
# Lm/20 and Cm x 20 of the transistor run `make scaled-loop`, with its timing
set scale 1
foreach argument $argv {
    if {$argument eq "scaled"} {
        set scale 20
    } else {
        set fit::code $argument
    }
}
puts "code = $fit::code"
puts "crystal_scale = $scale"

set model [fit::small_signal]
set model [fit::large_signal $model]
set model [fit::xi_load $model]
set model [fit::comparators $model]
set model [fit::buffer $model]
fit::report $model

# Trapezoidal steps of at most 1 us (30 a period), reltol 1e-3: Gear at 0.1 us would
# add 6 kOhm. Against reltol 1e-4 the duty-cycled run moved its EN edges by 0.3% in
# 1 s and ran 1.7 times faster.
set settings {10u 1u reltol=1e-3}
if {$scale == 1} {
    set length 3.4
    set mode_time 20e-3
    set fewest 12
} else {
    set length 78e-3
    set mode_time 3e-3
    set fewest 4
}
puts "simulated_s = $length"
puts "max_step_us = 1"
puts "integration_loss_kohm = [format %.3g [fit::integration_loss duty_cycled_loss $settings $scale]]"

# MODE rises after 20 ms (3 ms on the scaled crystal) of continuous running at the
# model's working amplitude, where both comparators fire in every cycle.
set working [fit::working_amplitude $model]
puts "working_mv = [format %.4g [expr {1000 * $working}]]"
set mode "pwl(0 0 $mode_time 0 [expr {$mode_time + 1e-6}] {vddh})"
set saved "v(xi) i(vdda) v(vdda) v(en_v) v(cmp_en_v)"
set imot [fit::start_current duty_cycled_trial $model $working $settings $mode {} $saved $scale]

set deck "[fit::crystal_deck $model $imot $length $settings $mode {} $saved {} $scale]
meas tran entry_high max v(xi) from=[expr {$mode_time - 1e-3}] to=$mode_time
meas tran entry_low min v(xi) from=[expr {$mode_time - 1e-3}] to=$mode_time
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
set rising [measure::crossings $raw v(en_v) 0.5 [expr {$mode_time + 1e-3}] $length rising]
set falling [measure::crossings $raw v(en_v) 0.5 [expr {$mode_time + 1e-3}] $length falling]
set vdda [dict get $model vdda]
if {$scale != 1} {
    puts "en_rise_ms = [lmap t $rising {format %.3f [expr {1e3 * $t}]}]"
    puts "en_fall_ms = [lmap t $falling {format %.3f [expr {1e3 * $t}]}]"
}
if {[llength $rising] >= $fewest} {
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
    fit::fail "EN rose [llength $rising] times after MODE rose, fewer than the first measurement and [expr {$fewest - 2}] OFF and ON periods"
}
set continuous [expr {[dict get $model ion] * $vdda}]
puts "periods = $periods"
puts "measurement_end_s = [format %.4g $first]"
puts "vdda_duty_cycled_nw = [format %.4g [expr {$average * 1e9}]]"
puts "vdda_continuous_nw = [format %.4g [expr {$continuous * 1e9}]]"
puts "power_ratio_pct = [format %.4g [expr {100 * $average / $continuous}]]"

# Whole macro: each supply's current in each state of EN and CMP_EN, on transistors,
# weighted by the share of time this run spends in that state. The currents (amperes:
# VDDA, VDDL, VDDH) come from `make scaled-loop` at commit d7603ff (2026-12-24, amp_core
# extracted, other blocks schematic), averaged over each state after MODE rose. VDDH holds
# the bias source and the bench's clock-tree cell, as in the oscillator bench. That run
# went from GROW to HOLD, so it never had EN and CMP_EN low together. That state takes
# VDDA and VDDL from DECAY (EN low) and VDDH from ON with the comparators off. The
# clock-stop detector is added from its own bench at typical and slow_cold.
set state_currents {
0.55 {on_idle {11.766e-9 5.851e-9 8.188e-9} on_measure {11.358e-9 6.093e-9 53.736e-9}
      off_measure {0.195e-9 6.080e-9 61.671e-9} off_idle {0.195e-9 6.080e-9 8.188e-9}}
0.50 {on_idle {10.544e-9 4.998e-9 6.513e-9} on_measure {10.699e-9 5.193e-9 37.723e-9}
      off_measure {0.146e-9 5.192e-9 39.394e-9} off_idle {0.146e-9 5.192e-9 6.513e-9}}
}
set detector_nw {0.55 0.243 0.50 0.206}
set vddh [dict get $model vddh]
set supply [format %.2f $vdda]
if {![dict exists $state_currents $supply] || ![dict exists $detector_nw $supply]} {
    fit::fail "no transistor state currents for VDDA = $supply V; the scaled-crystal run covers [join [dict keys $state_currents] {, }] V"
}

# shares on the 10 us grid that linearize left
set times [measure::scale $raw]
set en [measure::vector $raw v(en_v)]
set cmp [measure::vector $raw v(cmp_en_v)]
foreach state {on_idle on_measure off_idle off_measure} { set share($state) 0.0 }
for {set k 1} {$k < [llength $times]} {incr k} {
    set t0 [expr {max([lindex $times $k-1], $first)}]
    set t1 [expr {min([lindex $times $k], $last)}]
    if {$t1 <= $t0} continue
    set state [expr {[lindex $en $k-1] > 0.5 ? "on" : "off"}]_[expr {[lindex $cmp $k-1] > 0.5 ? "measure" : "idle"}]
    set share($state) [expr {$share($state) + ($t1 - $t0) / ($last - $first)}]
}
set macro [expr {[dict get $detector_nw $supply] * 1e-9}]
foreach state {on_idle on_measure off_idle off_measure} {
    lassign [dict get $state_currents $supply $state] ia il ih
    set power [expr {($ia + $il) * $vdda + $ih * $vddh}]
    set macro [expr {$macro + $share($state) * $power}]
    puts [format "state_%s_pct = %.4g" $state [expr {100 * $share($state)}]]
    puts [format "state_%s_nw = %.4g" $state [expr {1e9 * $power}]]
}
puts "comparators_on_pct = [format %.3g [expr {100 * ($share(on_measure) + $share(off_measure))}]]"
puts "detector_nw = [dict get $detector_nw $supply]"
puts "macro_duty_cycled_nw = [format %.4g [expr {1e9 * $macro}]]"

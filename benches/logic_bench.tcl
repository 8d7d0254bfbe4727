# logic_bench: the state machine and its checker around the model, bench crystal

lappend auto_path [file join [pwd] tcl]
package require measure
source [file join [pwd] model fit.tcl]

# The logic bench runs at no corner, so the model takes the values that the duty_cycled
# bench fitted at typical (clean-clone CI run of commit dd68f09, 2026-12-23, amp_core
# extracted), typed in, instead of a fit.
set model [dict create \
    gm 6.264e-07 gout 1.236e-08 gin 1.404e-08 rfb 2.942e+08 \
    cin 3.419e-13 cout 1.435e-13 cfb 2.471e-14 vq 0.3323 keep 0.02235 \
    isat 3.690e-08 ion 1.049e-08 ioff 2.828e-10 load_c 5.706e-13 \
    lo_mv 45.25 hi_mv 66.25 lo_shift_mv -0.5 hi_shift_mv -0.75 \
    lo_tau_ms 3.12 hi_tau_ms 3.23 \
    amin_mv 1.6 clk_delay 3.669e-06 clk_inverted 1]

# Lm divided and Cm multiplied by 20 keep the frequency and the ESR and cut ND and NG
# to about 250 and 90 cycles, so 64 periods take under 1 s instead of 17 s. The power and
# start-up benches keep the real crystal.
set scale 20
set length 1.0
set settings {10u 1u reltol=1e-3}
puts "crystal_scale = $scale"
puts "simulated_s = $length"
puts "max_step_us = 1"
puts "integration_loss_kohm = [format %.3g [fit::integration_loss logic_loss $settings $scale]]"

set working [fit::working_amplitude $model]
puts "working_mv = [format %.4g [expr {1000 * $working}]]"
set deck "
.include [file join $fit::root benches crystal.sp]
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vreset reset_n 0 pwl(0 0 10u 0 10.1u {vddh})
vmode mode 0 pwl(0 0 5m 0 5.001m {vddh})
vdone done 0 pwl(0 0 [expr {$length - 20e-6}] 0 [expr {$length - 19e-6}] {vddh})
adone_bridge \[done\] \[done_d\] pin_bridge
xq xi xo 0 crystal imot=[format %.6g [fit::motional_current $model $working $scale]] scale=$scale
[fit::amplifier_card $model]
[fit::stand_ins $model]
[fit::logic_card build/rtl/fsm_checked.vvp done_d]
.option [lindex $settings 2]
.control
set num_threads=1
save v(xi) v(en_v)
tran [lindex $settings 0] $length 0 [lindex $settings 1]
.endc
"
# The checker's lines from Icarus land in ngspice's log
set text [fit::spice logic_bench $deck]
set found 0
foreach line [split $text \n] {
    if {[regexp {^\s*(failures|cycles|measurements|periods|remeasurements|end_of_off_misses|holds|nd|ng)\s*=\s*(-?\d+)\s*$} $line -> name value]} {
        puts "$name = $value"
        if {$name eq "failures"} {
            incr found
        }
    } elseif {[string match *failure* $line]} {
        puts $line
    }
}
if {$found != 1} {
    fit::fail "the checker printed $found failure counts, not one"
}

# CLK duty against XI's amplitude, from 20 mV to the working amplitude, for the datasheet.
# amp_core is driven first with a sine stepped through the amplitudes and XI's mean servoed
# as the oscillator sets it (as in the model's large-signal fit), and the clock_duty deck
# then runs at each amplitude with the rise of XI's mean that amp_core gave there, put in
# before SETTLE falls, since gp follows a step of 140 mV with a time constant of 0.25 ms,
# and the figure taken from 0.75 ms.

source [file join [pwd] model fit.tcl]

# XI's peak at the working amplitude (make working-amplitude, README, Working amplitude)
set working [dict get {typical 0.207 slow_cold 0.143 fast_hot 0.243} $env(SIGNOFF_CORNER)]
set amplitudes [list 0.02 0.04 0.07 0.1 0.15]
lappend amplitudes $working
set amplitudes [lsort -real -unique [lmap amplitude $amplitudes {
    expr {$amplitude <= $working ? $amplitude : $working}
}]]

set model [fit::small_signal]

# XI's mean at each amplitude, over the last 16 cycles of 2 ms steps
set step 2e-3
set start 6e-3
set envelope 0
set previous 0
set t $start
foreach amplitude $amplitudes {
    append envelope " + (time >= $t ? [expr {$amplitude - $previous}] : 0)"
    set previous $amplitude
    set t [expr {$t + $step}]
}
set stop $t

set body [fit::amp_fixture]
append body "
bxi xi 0 v = [dict get $model vq] + v(shift) + ($envelope) * sin(6.283185307 * 32768 * time)
vxo xo 0 dc [dict get $model vq_xo]

* the servo of the model's large-signal fit: XO's mean current held at zero
bsense sensed 0 v = i(vxo) * 1e6
rsense sensed filtered 200k
csense filtered 0 1n
bservo 0 shift i = (time > 1m ? v(filtered) * 6.6e3 : 0)
cservo shift 0 1
.option method=gear
.control
set num_threads=1
save i(vxo) v(shift)
tran 0.1u $stop 0 0.5u
"
set names {}
set t $start
set k 0
foreach amplitude $amplitudes {
    set to [expr {$t + floor($step * 32768) / 32768.0}]
    set from [expr {$to - 16 / 32768.0}]
    append body "meas tran shift_$k avg v(shift) from=$from to=$to\nlet xi_shift_mv_$k = 1000 * shift_$k\nprint xi_shift_mv_$k\n"
    lappend names xi_shift_mv_$k
    set t [expr {$t + $step}]
    incr k
}
append body ".endc\n"
set shifts [fit::figures [fit::spice duty_amplitude_mean $body] $names]

# the clock_duty deck at each amplitude and mean
set deck [fit::plain_deck benches/clock_duty.sp]
set k 0
foreach amplitude $amplitudes {
    set shift [dict get $shifts xi_shift_mv_$k]
    set text [regsub -line {^\.param amplitude=.*$} $deck ".param amplitude=$amplitude"]
    set text [regsub -line {^\.param mean_step=.*$} $text ".param mean_step=[expr {$shift / 1000.0}]"]
    set text [regsub -line {^\.param step_start=.*$} $text ".param step_start=1e-9"]
    set text [regsub -line {^\.param duty_start=.*$} $text ".param duty_start=0.75m"]
    set figures [fit::figures [fit::spice duty_amplitude_$k $text] {duty_pct}]
    set mv [format %.0f [expr {1000 * $amplitude}]]
    puts "xi_shift_mv_$mv = [format %.2f $shift]"
    puts "duty_pct_$mv = [dict get $figures duty_pct]"
    incr k
}

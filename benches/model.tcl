# model: negative resistance of the fitted amp_core model against the transistors'

lappend auto_path [file join [pwd] tcl]
package require measure
source [file join [pwd] model fit.tcl]

set model [fit::small_signal]
set model [fit::xi_load $model]
fit::report $model

# transistors: the rneg deck as the sign-off runs it, with its AC result kept,
# then the same with EN held low
set deck [fit::plain_deck benches/rneg.sp]
set deck [string map [list "print rneg_kohm\n.endc" "write rneg_transistors.raw v(xi) v(xo)\n.endc" "ac lin 1 32768 32768" "ac lin 3 32668 32868"] $deck]
fit::spice rneg_transistors $deck
set deck [string map [list "ven en_src 0 {vddh}" "ven en_src 0 0" rneg_transistors.raw off_transistors.raw] $deck]
fit::spice off_transistors $deck

# model: the same loads and test current. AC only, so no integration loss arises.
set deck "
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
ven en 0 {vddh}
[fit::amplifier_card $model]
c0 xi xo 1.5p
cxi xi 0 6p
cxo xo 0 6p
iac xo xi dc 0 ac 1
.control
set num_threads=1
ac lin 3 32668 32868
write rneg_model.raw v(xi) v(xo)
.endc
"
fit::spice rneg_model $deck
set deck [string map [list "ven en 0 {vddh}" "ven en 0 0" rneg_model.raw off_model.raw] $deck]
fit::spice off_model $deck

set frequency 32768
set transistors [measure::impedance_real [measure::read_raw [file join $fit::dir rneg_transistors.raw]] v(xi) v(xo) $frequency]
set behavioural [measure::impedance_real [measure::read_raw [file join $fit::dir rneg_model.raw]] v(xi) v(xo) $frequency]
puts "rneg_transistors_kohm = [format %.4g [expr {$transistors / 1e3}]]"
puts "rneg_model_kohm = [format %.4g [expr {$behavioural / 1e3}]]"
puts "rneg_error_pct = [format %.3g [expr {abs($behavioural - $transistors) / abs($transistors) * 100}]]"

# EN low: the loss that the crystal sees between ON intervals
set transistors [measure::impedance_real [measure::read_raw [file join $fit::dir off_transistors.raw]] v(xi) v(xo) $frequency]
set behavioural [measure::impedance_real [measure::read_raw [file join $fit::dir off_model.raw]] v(xi) v(xo) $frequency]
puts "off_rneg_transistors_kohm = [format %.4g [expr {$transistors / 1e3}]]"
puts "off_rneg_model_kohm = [format %.4g [expr {$behavioural / 1e3}]]"
puts "off_rneg_error_kohm = [format %.3g [expr {($behavioural - $transistors) / 1e3}]]"

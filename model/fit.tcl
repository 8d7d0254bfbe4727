# Fits the amp_core model and the XSPICE stand-ins to the transistors at one corner

namespace eval fit {
    variable root [pwd]
    variable dir $::env(SIGNOFF_DIR)
    variable omega [expr {2 * acos(-1) * 32768.0}]

    # leg code of the amplifier that is fitted, CODE[2:0]
    variable code 011

    # the state machine's blanking after CMP_EN rises, as in the RTL
    variable blank_cycles 34
}

proc fit::fail {message} {
    puts stderr "fit: $message"
    exit 1
}

# Runs one deck in the bench's folder, on the corner's models and the netlist that
# signoff simulates (the extracted amp_core), and returns its log. The model benches fit
# the same decks at the same corner (startup and duty_cycled both fit the large-signal
# gm and the buffer), so a deck whose text, header and netlist are those of a deck
# already run in this sign-off run takes that run's log instead of running again.
proc fit::spice {name body} {
    variable dir
    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts $channel "* $name"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    if {[info exists ::env(SIGNOFF_NETLIST)] && [file exists $::env(SIGNOFF_NETLIST)]} {
        puts $channel ".include $::env(SIGNOFF_NETLIST)"
    }
    puts $channel $body
    puts $channel ".end"
    close $channel

    set log [file join $dir $name.log]
    set entry [shared_entry $name $body]
    if {$entry eq "" || ![shared_log $entry $log $name]} {
        set here [pwd]
        cd $dir
        set status [catch {exec ngspice -b $name.sp -o $name.log >& $name.out} message]
        cd $here
        if {![file exists $log]} {
            release $entry
            fail "$name: ngspice did not run: $message"
        }
    } else {
        set status 0
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    # the same lines that void a plain deck's run
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error: measure|failed!} $line]} continue
        if {[regexp -nocase {^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small|no such command|unable to open|undefined parameter} $line]} {
            release $entry
            fail "$name: $line (see [file join $dir $name.log])"
        }
    }
    if {$status} {
        release $entry
        fail "$name: ngspice stopped: $message (see $log)"
    }
    if {$entry ne "" && ![file exists $entry.log]} {
        # a finished deck's log, for the benches after this one; then the claim goes
        set channel [open $entry.from w]
        puts $channel $dir
        close $channel
        file copy -force $log $entry.tmp
        file rename -force $entry.tmp $entry.log
        release $entry
    }
    return $text
}

# The run's shared folder for one deck, named by a hash of the deck's body, the header
# and the netlist without its comment lines (which name the bench), or "" for a deck
# that writes files besides its log. The folder lies in the sign-off run's output
# (three levels above the bench's folder: NAME/spec/BENCH/CORNER), which every run
# empties first, so nothing is taken from an earlier run.
proc fit::shared_entry {name body} {
    variable dir
    if {[regexp {(?n)^\s*write\s} $body]} {
        return ""
    }
    set text $body
    set paths [list $::env(SIGNOFF_HEADER)]
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        lappend paths $::env(SIGNOFF_NETLIST)
    }
    foreach path $paths {
        if {![file exists $path]} continue
        set channel [open $path]
        foreach line [split [read $channel] \n] {
            if {![string match {\**} $line]} {
                append text $line \n
            }
        }
        close $channel
    }
    set folder [file join [file dirname [file dirname [file dirname $dir]]] fits]
    file mkdir $folder
    set hash [lindex [exec sha256sum << $text] 0]
    return [file join $folder $name-$hash]
}

# Gives up this bench's claim on a shared deck, if it holds one
proc fit::release {entry} {
    if {$entry ne ""} {
        file delete $entry.lock
    }
}

# Copies a finished log of the same deck into the bench's folder and returns 1, or claims
# the deck and returns 0, so that the caller runs it. While another bench holds the claim,
# this one waits for its log; a claim whose process has ended is taken over.
proc fit::shared_log {entry log name} {
    while 1 {
        if {[file exists $entry.log]} {
            file copy -force $entry.log $log
            set channel [open [file join [file dirname $log] $name.from] w]
            set source [open $entry.from]
            puts $channel "log of the same deck run in [string trim [read $source]]"
            close $source
            close $channel
            return 1
        }
        if {![catch {open $entry.lock {WRONLY CREAT EXCL}} channel]} {
            puts $channel [pid]
            close $channel
            return 0
        }
        if {[catch {open $entry.lock} channel]} continue
        set holder [string trim [read $channel]]
        close $channel
        if {$holder ne "" && ![file exists /proc/$holder]} {
            file delete $entry.lock
            continue
        }
        after 2000
    }
}

# Figures printed as "name = value"; each name in wanted must be there.
proc fit::figures {text wanted} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]
            && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            fail "no figure $name was printed"
        }
    }
    return $figures
}

# A plain deck of the project without its title line, so that it runs under the header
# and netlist above. Its own include of the kit's cells stays, because a command's
# netlist holds only the blocks that it lists.
proc fit::plain_deck {path} {
    variable root
    set channel [open [file join $root $path]]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set body {}
    foreach line $lines {
        if {[string match -nocase ".end" [string trim $line]]} break
        lappend body [string map [list \$ROOT $root] $line]
    }
    return [join $body \n]
}

# Supplies, bias and controls of amp_core at its code, as the macro sees them
proc fit::amp_fixture {} {
    variable code
    set pins {}
    foreach bit [split $code ""] {
        lappend pins [expr {$bit ? "vddh" : "0"}]
    }
    return [string map [list CODE_PINS [join $pins " "]] {
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
ibias vddh ibias 2n
rbias vddh ibias 10G
ven en_src 0 {vddh}
ren en_src en 10k
vsettle settle 0 0
xamp xi xo ibias en CODE_PINS settle vdda vddh 0 amp_core
}]
}

# Small signal: a 1 A AC current into XI and then into XO gives the impedance matrix,
# whose inverse gives the admittances. EN high, then low for the keeper's share.
proc fit::small_signal {} {
    variable omega
    set body [amp_fixture]
    append body {
iac_xi 0 xi dc 0 ac 1
iac_xo 0 xo dc 0 ac 0

.control
set num_threads=1
* amp_core settles in a few milliseconds; 20 ms of transient gives its operating point
optran 1 1 1 1u 20m 0
op
let vq_xi = v(xi)
let vq_xo = v(xo)
print vq_xi vq_xo
}
    # ngspice names the AC plots ac1 to ac4 in the order they run
    set plot 1
    foreach state {high low} {
        if {$state eq "low"} {
            append body "alter ven dc=0\n"
        }
        set into_xo [expr {$plot + 1}]
        append body "
alter @iac_xi\[acmag\]=1
alter @iac_xo\[acmag\]=0
ac lin 1 32768 32768
alter @iac_xi\[acmag\]=0
alter @iac_xo\[acmag\]=1
ac lin 1 32768 32768
let z11 = ac$plot.v(xi)
let z21 = ac$plot.v(xo)
let z12 = ac$into_xo.v(xi)
let z22 = ac$into_xo.v(xo)
let det = z11 * z22 - z12 * z21
"
        incr plot 2
        foreach {y expression} {y11 z22/det y12 -z12/det y21 -z21/det y22 z11/det} {
            append body "let ${y}_re_$state = real($expression)\nlet ${y}_im_$state = imag($expression)\n"
            append body "print ${y}_re_$state ${y}_im_$state\n"
        }
    }
    append body ".endc\n"
    set names {vq_xi vq_xo}
    foreach state {high low} {
        foreach y {y11 y12 y21 y22} {
            lappend names ${y}_re_$state ${y}_im_$state
        }
    }
    set f [figures [spice fit_small_signal $body] $names]

    # Y12 = -(gfb + jw cfb), Y11 = gin + gfb + jw (cin + cfb),
    # Y21 = gm - gfb - jw cfb, Y22 = gout + gfb + jw (cout + cfb)
    set cfb [expr {-[dict get $f y12_im_high] / $omega}]
    set gfb [expr {-[dict get $f y12_re_high]}]
    if {$gfb <= 0} {
        fail "the feedback pseudo-resistor reads [expr {1 / $gfb}] Ohm, not positive"
    }
    set gm [expr {[dict get $f y21_re_high] + $gfb}]
    set model [dict create \
        gm $gm \
        gout [expr {max(0.0, [dict get $f y22_re_high] - $gfb)}] \
        gin [expr {max(0.0, [dict get $f y11_re_high] - $gfb)}] \
        rfb [expr {1 / $gfb}] \
        cin [expr {[dict get $f y11_im_high] / $omega - $cfb}] \
        cout [expr {[dict get $f y22_im_high] / $omega - $cfb}] \
        cfb $cfb \
        vq [dict get $f vq_xi] \
        vq_xo [dict get $f vq_xo] \
        vdda $::env(SIGNOFF_VDD) \
        vddh $::env(SIGNOFF_VDDH)]
    if {$gm <= 0} {
        fail "the transconductance reads $gm S at code $fit::code"
    }
    dict set model keep [off_keep $model $f]
    return $model
}

# EN low: the share of drive that gives the model the transistors' loss
# The keeper keeps 2 to 3% of gm but a fifth to a third of the output conductance,
# and one share scales both in the model, so gm_low/gm left the model 1.4 to 3.3 kOhm
# short of the transistors' EN-low loss. The share is solved for that loss instead,
# on the crystal's pin and shunt capacitances.
proc fit::off_keep {model f} {
    variable omega
    set b1 [expr {$omega * 6e-12}]
    set b0 [expr {$omega * 1.5e-12}]
    set transistors [off_loss \
        [list [dict get $f y11_re_low] [expr {[dict get $f y11_im_low] + $b1 + $b0}]] \
        [list [dict get $f y12_re_low] [expr {[dict get $f y12_im_low] - $b0}]] \
        [list [dict get $f y21_re_low] [expr {[dict get $f y21_im_low] - $b0}]] \
        [list [dict get $f y22_re_low] [expr {[dict get $f y22_im_low] + $b1 + $b0}]]]

    set low 0.0
    set high 1.0
    if {[model_off_loss $model $low] < $transistors} {
        return $low
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[model_off_loss $model $middle] > $transistors} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Real part of the impedance between XI and XO from nodal admittances
proc fit::off_loss {y11 y12 y21 y22} {
    set det [complex_sub [complex_mul $y11 $y22] [complex_mul $y12 $y21]]
    set sum [complex_add [complex_add $y11 $y22] [complex_add $y12 $y21]]
    return [lindex [complex_div $sum $det] 0]
}

proc fit::model_off_loss {model keep} {
    variable omega
    set gfb [expr {1.0 / [dict get $model rfb]}]
    set b1 [expr {$omega * (6e-12 + [dict get $model cin])}]
    set b2 [expr {$omega * (6e-12 + [dict get $model cout])}]
    set b0 [expr {$omega * (1.5e-12 + [dict get $model cfb])}]
    return [off_loss \
        [list [expr {[dict get $model gin] + $gfb}] [expr {$b1 + $b0}]] \
        [list [expr {-$gfb}] [expr {-$b0}]] \
        [list [expr {$keep * [dict get $model gm] - $gfb}] [expr {-$b0}]] \
        [list [expr {$keep * [dict get $model gout] + $gfb}] [expr {$b2 + $b0}]]]
}

# Fundamental of a tanh transconductance's output current over its input amplitude
proc fit::large_signal_gm {gm isat amplitude} {
    set steps 256
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set phase [expr {2 * acos(-1) * ($k + 0.5) / $steps}]
        set sum [expr {$sum + $isat * tanh($gm * $amplitude * sin($phase) / $isat) * sin($phase)}]
    }
    return [expr {2.0 * $sum / $steps / $amplitude}]
}

# Supply current with EN high and low, then the fundamental of the output current
# under a sine on XI stepped through the working range, with XO held at its DC level
# and XI's mean servoed as the oscillator sets it.
proc fit::large_signal {model} {
    set amplitudes {0.01 0.02 0.04 0.06 0.1 0.15 0.2}
    set vq_xi [dict get $model vq]
    set step 1.5e-3
    set start 6e-3

    # XI's source: the sine's amplitude steps at each multiple of step from start
    set envelope 0
    set previous 0
    set t $start
    foreach amplitude $amplitudes {
        append envelope " + (time >= $t ? [expr {$amplitude - $previous}] : 0)"
        set previous $amplitude
        set t [expr {$t + $step}]
    }
    set stop $t

    set body [string map {"ven en_src 0 {vddh}" "ven en_src 0 pwl(0 {vddh} 2m {vddh} 2.001m 0 4m 0 4.001m {vddh})"} [amp_fixture]]
    append body "
bxi xi 0 v = $vq_xi + v(shift) + ($envelope) * sin(6.283185307 * 32768 * time)
vxo xo 0 dc [dict get $model vq_xo]

* In the oscillator nothing but capacitance and the pseudo-resistor loads XO, so the
* amplifier's mean output current is zero and XI's mean rises with the amplitude.
* A servo does the same here: it filters the current into XO (0.2 ms) and moves XI's
* mean until that current's average is zero (loop time constant near 0.5 ms, from
* a PMOS transconductance near 0.3 uS). It starts once EN is back high.
bsense sensed 0 v = i(vxo) * 1e6
rsense sensed filtered 200k
csense filtered 0 1n
bservo 0 shift i = (time > 4.5m ? v(filtered) * 6.6e3 : 0)
cservo shift 0 1
.option method=gear
.control
set num_threads=1
save i(vdda) i(vxo) v(shift)
tran 0.1u $stop 0 0.5u
meas tran ion avg i(vdda) from=1m to=2m
meas tran ioff avg i(vdda) from=3.5m to=4m
let ion_a = -ion
let ioff_a = -ioff
print ion_a ioff_a
meas tran shift_end find v(shift) at=$stop
let xi_shift_mv = 1000 * shift_end
print xi_shift_mv
let sine = i(vxo) * sin(6.283185307 * 32768 * time)
"
    # the in-phase part over the last 16 cycles of each step
    set names {ion_a ioff_a}
    set t $start
    set k 0
    foreach amplitude $amplitudes {
        set to [expr {$t + floor($step * 32768) / 32768.0}]
        set from [expr {$to - 16 / 32768.0}]
        append body "meas tran s$k integ sine from=$from to=$to\nlet i1_$k = 2 * s$k / [expr {$to - $from}]\nprint i1_$k\n"
        lappend names i1_$k
        set t [expr {$t + $step}]
        incr k
    }
    append body ".endc\n"
    set f [figures [spice fit_large_signal $body] $names]

    # Gm(A) = -I1 / A + gfb, as the feedback pseudo-resistor carries XI's sine into XO
    set gfb [expr {1 / [dict get $model rfb]}]
    set measured {}
    set k 0
    foreach amplitude $amplitudes {
        lappend measured $amplitude [expr {-[dict get $f i1_$k] / $amplitude + $gfb}]
        incr k
    }

    # Isat by golden-section search on the relative error, in log(Isat)
    set gm [dict get $model gm]
    set low [expr {log(0.02 * $gm * 0.01)}]
    set high [expr {log(10 * $gm * 0.2)}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    for {set i 0} {$i < 60} {incr i} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[isat_error $gm [expr {exp($a)}] $measured] < [isat_error $gm [expr {exp($b)}] $measured]} {
            set high $b
        } else {
            set low $a
        }
    }
    dict set model isat [expr {exp(($low + $high) / 2)}]
    dict set model ion [dict get $f ion_a]
    dict set model ioff [dict get $f ioff_a]
    dict set model gm_steps $measured
    return $model
}

proc fit::isat_error {gm isat measured} {
    set error 0.0
    foreach {amplitude value} $measured {
        set error [expr {$error + (([large_signal_gm $gm $isat $amplitude] - $value) / $value) ** 2}]
    }
    return $error
}

# The other blocks' load on XI (comparators, clock buffer): their admittance at XI,
# driven at the amplifier's operating point, taken as a capacitance.
proc fit::xi_load {model} {
    variable omega
    set vq [dict get $model vq]
    set body "
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
ibias vddh ibias 2n
rbias vddh ibias 10G
vsettle settle 0 0
vcmp_en cmp_en 0 0
* amp_core on pins of its own, for the NBIAS reference that the others mirror
xamp amp_xi amp_xo ibias vddh 0 vddh vddh settle vdda vddh 0 amp_core
camp_xi amp_xi 0 6p
camp_xo amp_xo 0 6p
vxi xi 0 dc $vq ac 1
xcmp_lo xi cmp_lo cmp_en settle ibias vddh 0 comparator_lo
xcmp_hi xi cmp_hi cmp_en settle ibias vddh 0 comparator_hi
xbuf xi clk_low ibias settle vdda 0 clock_buffer
xshift clk_low clk vdda vddh 0 level_shifter
cclk clk 0 20f
.control
set num_threads=1
optran 1 1 1 1u 20m 0
ac lin 1 32768 32768
let y = -i(vxi)
let load_c = imag(y) / [expr {$omega}]
print load_c
.endc
"
    set f [figures [spice fit_xi_load $body] {load_c}]
    dict set model load_c [dict get $f load_c]
    return $model
}

# Comparator thresholds above XI's mean, their shift at the end of the blanking after a
# long time with CMP_EN low, and their coupling time constants, from the project's trip,
# trip_enable and coupling decks; their VDDH current with CMP_EN high and low.
proc fit::comparators {model} {
    set trip [figures [spice fit_trip [plain_deck benches/trip.sp]] {lo_mv hi_mv}]
    set enable [figures [spice fit_trip_enable [plain_deck benches/trip_enable.sp]] {lo_shift_mv hi_shift_mv}]
    set coupling [figures [spice fit_coupling [plain_deck benches/coupling.sp]] {lo_tau_ms hi_tau_ms}]
    set vq [dict get $model vq]
    set body "
.include \$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vddh vddh 0 {vddh}
vdda vdda 0 {vdd}
vcmp vcmp 0 {vddh}
ibias vddh ibias 2n
rbias vddh ibias 10G
vsettle settle 0 0
xamp amp_xi amp_xo ibias vddh 0 vddh vddh settle vdda vddh 0 amp_core
camp_xi amp_xi 0 6p
camp_xo amp_xo 0 6p
vcmp_en cmp_en 0 pwl(0 {vddh} 1m {vddh} 1.001m 0)
rxi xs xi 30k
vxi xs 0 $vq
cxi xi 0 6p
xcmp_lo xi cmp_lo cmp_en settle ibias vcmp 0 comparator_lo
xcmp_hi xi cmp_hi cmp_en settle ibias vcmp 0 comparator_hi
xllo ylo cmp_lo vddh 0 sg13g2_inv_1
xlhi yhi cmp_hi vddh 0 sg13g2_inv_1
.option method=gear
.control
set num_threads=1
save i(vcmp)
tran 1u 2m 0 5u
meas tran ion avg i(vcmp) from=0.5m to=1m
meas tran ioff avg i(vcmp) from=1.5m to=2m
let cmp_on_a = -ion
let cmp_off_a = -ioff
print cmp_on_a cmp_off_a
.endc
"
    set current [figures [spice fit_comparator_current $body] {cmp_on_a cmp_off_a}]
    foreach name {lo_mv hi_mv} {
        dict set model $name [dict get $trip $name]
    }
    foreach name {lo_shift_mv hi_shift_mv} {
        dict set model $name [dict get $enable $name]
    }
    foreach name {lo_tau_ms hi_tau_ms} {
        dict set model $name [dict get $coupling $name]
    }
    foreach name {cmp_on_a cmp_off_a} {
        dict set model $name [dict get $current $name]
    }
    return $model
}

# A comparator's threshold in volts
proc fit::threshold {model side} {
    return [format %.6g [expr {[dict get $model ${side}_mv] / 1000.0}]]
}

# A comparator's threshold shift in volts at the rise of CMP_EN, from its shift at the end
# of the blanking and the coupling's time constant
proc fit::enable_shift {model side} {
    variable blank_cycles
    set blank [expr {$blank_cycles / 32768.0}]
    set tau [expr {[dict get $model ${side}_tau_ms] / 1000.0}]
    return [format %.6g [expr {[dict get $model ${side}_shift_mv] / 1000.0 * exp($blank / $tau)}]]
}

# Clock buffer and level shifter: XI's sine grows by 0.2 mV a cycle from 0.4 ms, once
# the buffer's bias has settled, and then holds at 6 mV. The first full-swing CLK edge
# gives the smallest amplitude, and the held part the delay and the supply currents.
proc fit::buffer {model} {
    set vq [dict get $model vq]
    set start 0.4e-3
    set growth 2e-4
    set hold 0.006
    set held [expr {$start + $hold / $growth / 32768.0}]
    set stop [expr {$held + 0.5e-3}]
    set body "
.include \$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vbuf vddl_buf 0 {vdd}
vlsl vddl_ls 0 {vdd}
vlsh vddh_ls 0 {vddh}
vhigh vddh 0 {vddh}
ibias vddh nbias 2n
ribias vddh nbias 10g
vamp vdda 0 {vdd}
xamp amp_xi amp_xo nbias vddh 0 vddh vddh settle vdda vddh 0 amp_core
camp_xi amp_xi 0 6p
camp_xo amp_xo 0 6p
vsettle settle_in 0 pulse({vddh} 0 50u 20n 20n 1 2)
xsettle settle settle_in vddh 0 sg13g2_buf_1
bxs xs 0 v = $vq + (time > $start ? min($hold, $growth * 32768 * (time - $start)) : 0) * sin(6.283185307 * 32768 * (time - $start))
rxi xs xi 30k
cxi xi 0 6p
xbuf xi clkl nbias settle vddl_buf 0 clock_buffer
xls clkl clk vddl_ls vddh_ls 0 level_shifter
xroot root_out clk vddh 0 sg13g2_buf_1
cwire clk 0 17f
* the clock_duty bench's settings: with chgtol 1e-15 and 0.5 us steps the run stopped
* on the idle amplifier's sink node
.option method=gear abstol=1e-13 chgtol=1e-16
.control
set num_threads=1
save v(clk) v(xi) v(vddh) i(vbuf) i(vlsl) i(vlsh)
tran 20n $stop 0 250n
let vh = mean(v(vddh))
let high = 0.9 * vh
let low = 0.1 * vh
let half = 0.5 * vh
let t_high = -1
let t_low = -1
meas tran t_high when v(clk)=\$&high rise=1 from=$start
meas tran t_low when v(clk)=\$&low fall=1 from=$start
if (t_high < 0) | (t_low < 0)
  echo \"fit: no full-swing CLK edge below $hold V of amplitude\"
else
* the later of the two first crossings is a full swing
  let t_edge = t_high
  if t_low > t_high
    let t_edge = t_low
  end
  let amin_mv = 1000 * $growth * floor((t_edge - $start) * 32768)
  print amin_mv
end
let t_xi = -1
let t_clk = -1
let t_from = $held + 0.1m
meas tran t_xi when v(xi)=$vq rise=1 from=\$&t_from
meas tran t_clk when v(clk)=\$&half rise=1 from=\$&t_xi
let delay_s = t_clk - t_xi
print delay_s
let t_to = t_from + 16 / 32768
meas tran ibuf avg i(vbuf) from=\$&t_from to=\$&t_to
meas tran ilsl avg i(vlsl) from=\$&t_from to=\$&t_to
meas tran ilsh avg i(vlsh) from=\$&t_from to=\$&t_to
let buffer_low_a = -ibuf - ilsl
let buffer_high_a = -ilsh
print buffer_low_a buffer_high_a
.endc
"
    set f [figures [spice fit_buffer $body] {amin_mv delay_s buffer_low_a buffer_high_a}]

    # A delay beyond half a period is counted from XI's falling crossing, with CLK inverted
    set half_period [expr {0.5 / 32768}]
    set delay [dict get $f delay_s]
    dict set model clk_inverted [expr {$delay > $half_period}]
    if {$delay > $half_period} {
        set delay [expr {$delay - $half_period}]
    }
    dict set model clk_delay $delay
    foreach name {amin_mv buffer_low_a buffer_high_a} {
        dict set model $name [dict get $f $name]
    }
    return $model
}

proc fit::report {model} {
    foreach name {gm gout gin rfb cin cout cfb vq keep isat ion ioff load_c
                  lo_mv hi_mv lo_shift_mv hi_shift_mv lo_tau_ms hi_tau_ms cmp_on_a cmp_off_a amin_mv clk_delay
                  clk_inverted buffer_low_a buffer_high_a} {
        if {[dict exists $model $name]} {
            puts "fit_$name = [format %.6g [dict get $model $name]]"
        }
    }
}

# SPICE lines of the model: the amplifier, the load on XI and, for runs with the logic,
# the stand-ins. Nodes: xi xo vdda en (analog); clk cmp_lo cmp_hi cmp_en_d en_d stall_d
# (digital).
proc fit::amplifier_card {model} {
    set parameters {}
    foreach name {gm gout gin rfb cin cout cfb vq isat keep ion ioff} {
        if {[dict exists $model $name]} {
            lappend parameters "$name=[format %.6g [dict get $model $name]]"
        }
    }
    return "
.model amp_model amp_core_model [join $parameters { }] ven={0.5*vddh}
namp xi xo en vdda 0 amp_model
cload xi 0 [format %.6g [dict get $model load_c]]
"
}

proc fit::stand_ins {model} {
    set vq [dict get $model vq]
    set amin [expr {[dict get $model amin_mv] / 1000.0}]
    set clock_gate [expr {[dict get $model clk_inverted] ? "d_inverter" : "d_buffer"}]
    set text "
* the stand-ins take XI's mean from a copy of XI, which they do not load
bxi_copy xi_copy 0 v = v(xi)
.model tie_low d_pulldown
.model tie_high d_pullup
"
    if {[dict exists $model lo_mv]} {
        append text "
* comparators: XI above its mean, the mean taken with the input coupling's time constant
rlo_mean xi_copy lo_mean 1G
clo_mean lo_mean 0 [format %.6g [expr {[dict get $model lo_tau_ms] * 1e-12}]]
rhi_mean xi_copy hi_mean 1G
chi_mean hi_mean 0 [format %.6g [expr {[dict get $model hi_tau_ms] * 1e-12}]]

* After CMP_EN rises each threshold is off by its shift from the trip_enable bench at
* the end of the blanking, decaying with the coupling's time constant. age is CMP_EN
* through that time constant, so it is 0 after a long time with CMP_EN low.
aage_bridge \[cmp_en_d\] \[cmp_en_level\] age_dac
.model age_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
rlo_age cmp_en_level lo_age 1G
clo_age lo_age 0 [format %.6g [expr {[dict get $model lo_tau_ms] * 1e-12}]]
rhi_age cmp_en_level hi_age 1G
chi_age hi_age 0 [format %.6g [expr {[dict get $model hi_tau_ms] * 1e-12}]]
blo_level lo_level 0 v = 0.5 * (1 + tanh((v(xi) - v(lo_mean) - [threshold $model lo] - [enable_shift $model lo] * (1 - v(lo_age))) / 1e-4))
bhi_level hi_level 0 v = 0.5 * (1 + tanh((v(xi) - v(hi_mean) - [threshold $model hi] - [enable_shift $model hi] * (1 - v(hi_age))) / 1e-4))
acmp_bridge \[lo_level hi_level\] \[lo_raw hi_raw\] level_bridge
alo_gate \[lo_raw cmp_en_d\] cmp_lo compare_gate
ahi_gate \[hi_raw cmp_en_d\] cmp_hi compare_gate
.model compare_gate d_and(rise_delay=1n fall_delay=1n)

"
    } else {
        append text "
* comparators held low: this run never enables them
acmp_tie_lo cmp_lo tie_low
acmp_tie_hi cmp_hi tie_low
"
    }
    append text "
* clock buffer: a latch set and reset by XI's swing about its mean, so that it gives
* edges only once the amplitude exceeds the smallest one
rclk_mean xi_copy clk_mean 1G
cclk_mean clk_mean 0 0.5p
bclk_set clk_set_level 0 v = 0.5 * (1 + tanh((v(xi) - v(clk_mean) - $amin) / 1e-4))
bclk_reset clk_reset_level 0 v = 0.5 * (1 + tanh((v(clk_mean) - v(xi) - $amin) / 1e-4))
aclk_bridge \[clk_set_level clk_reset_level\] \[clk_set clk_reset\] level_bridge
aclk_tie clk_tie tie_low
aclk_high clk_enable tie_high
aclk_latch clk_set clk_reset clk_enable clk_tie clk_tie clk_raw clk_raw_n clock_latch
.model clock_latch d_srlatch(sr_delay=1n enable_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n)
aclk_gate clk_raw clk clock_stage
.model clock_stage $clock_gate\(rise_delay=[format %.6g [dict get $model clk_delay]] fall_delay=[format %.6g [dict get $model clk_delay]]\)
.model level_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n)

* clock-stop detector: a toggle on every CLK rise, and a level held for the trip time
* (0.64 ms, clock_watch bench at typical) raises stall_d. The inertial delay drops every
* level shorter than that, so only a stopped clock passes.
awatch_toggle clk_enable clk clk_tie clk_tie watch_toggle watch_toggle_n watch_tff
.model watch_tff d_tff(clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=1n fall_delay=1n)
awatch_a watch_toggle watch_late_a watch_timer
awatch_b watch_toggle_n watch_late_b watch_timer
.model watch_timer d_buffer(rise_delay=0.64m fall_delay=1n inertial_delay=true)
awatch_stall \[watch_late_a watch_late_b\] stall_d watch_or
.model watch_or d_or(rise_delay=1n fall_delay=1n)

* EN to the amplifier's pin, with a kit cell's edge
aen_bridge \[en_d\] \[en\] en_dac
.model en_dac dac_bridge(out_low=0 out_high={vddh} out_undef={0.5*vddh} t_rise=1n t_fall=1n)
"
    return $text
}

# The state machine in Icarus through d_cosim, with RESET_N and MODE from the bench's
# analog sources reset_n and mode. A checked build takes one more input, done.
# CLK stays digital: an analog copy of it put a breakpoint at every edge, and the
# first-order steps that ngspice takes after each one damped the crystal like 45 kOhm
# of extra loss, which the bare-crystal run does not show. Without those breakpoints an
# output 300 ps after its CLK edge made ngspice back up past a time that Icarus had
# already reached ("time reversal"); a 2 us output delay, longer than the largest step
# and short against the 30.5 us period, schedules each output ahead of the solver.
proc fit::logic_card {vvp {extra_inputs {}}} {
    variable root
    return "
areset_bridge \[reset_n mode\] \[reset_d mode_d\] pin_bridge
.model pin_bridge adc_bridge(in_low={0.5*vddh} in_high={0.5*vddh} rise_delay=1n fall_delay=1n)
alogic \[clk reset_d mode_d cmp_lo cmp_hi stall_d $extra_inputs\] \[en_d cmp_en_d settle_n_d\] fsm_logic
.model fsm_logic d_cosim simulation=\"ivlng\" sim_args=\[\"[file join $root $vvp]\"\] delay=2u
aen_out \[en_d cmp_en_d\] \[en_v cmp_en_v\] unit_dac
.model unit_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
"
}

# Loss that an integration setting adds to the bare crystal: its decay over 18 ms,
# from the mean square of the motional current over 32 cycles at each end, as a
# series resistance less the 30 kOhm ESR
proc fit::integration_loss {name settings {scale 1}} {
    set lm [expr {6.7406e3 / $scale}]
    set window [expr {32 / 32768.0}]
    set deck "
.include [file join $fit::root benches crystal.sp]
xq xi xo 0 crystal imot=80n scale=$scale
rxi xi 0 1e12
rxo xo 0 1e12
.option [lindex $settings 2]
.control
set num_threads=1
save i(v.xq.vkick)
tran [lindex $settings 0] 20m 0 [lindex $settings 1]
let square = i(v.xq.vkick) * i(v.xq.vkick)
meas tran early integ square from=0.5m to=[expr {0.5e-3 + $window}]
meas tran late integ square from=18.5m to=[expr {18.5e-3 + $window}]
let added_kohm = -2 * $lm * ln(sqrt(late / early)) / 18m / 1e3 - 30
print added_kohm
.endc
"
    return [dict get [figures [spice $name $deck] added_kohm] added_kohm]
}

# Motional current that puts a given amplitude on XI: the branch sees C0 beside the
# pins' two capacitances in series, and XI takes C2 / (C1 + C2) of the swing.
proc fit::motional_current {model amplitude {scale 1}} {
    variable omega
    set c1 [expr {6e-12 + [dict get $model cin] + [dict get $model load_c]}]
    set c2 [expr {6e-12 + [dict get $model cout]}]
    set c0 [expr {1.5e-12 + [dict get $model cfb]}]
    set series [expr {$c1 * $c2 / ($c1 + $c2) + $c0}]
    return [expr {$amplitude * $omega * $series * ($c1 + $c2) / $c2}]
}

# XI's amplitude about the model's bias point by quadrature demodulation, low-passed
# at 1 ms, as node envelope
proc fit::envelope_card {model} {
    set vq [format %.6g [dict get $model vq]]
    return "
benv_i env_i 0 v = (v(xi) - $vq) * sin(6.283185307 * 32768 * time)
benv_q env_q 0 v = (v(xi) - $vq) * cos(6.283185307 * 32768 * time)
renv_i env_i env_il 1Meg
cenv_i env_il 0 1n
renv_q env_q env_ql 1Meg
cenv_q env_ql 0 1n
benv envelope 0 v = 2 * sqrt(v(env_il) ^ 2 + v(env_ql) ^ 2)
"
}

# Real part of the impedance that the motional branch sees, with the amplifier's
# transconductance replaced by its large-signal value at an amplitude on XI
proc fit::large_signal_rneg {model amplitude} {
    variable omega
    set gm [large_signal_gm [dict get $model gm] [dict get $model isat] $amplitude]
    set gfb [expr {1.0 / [dict get $model rfb]}]
    set b1 [expr {$omega * (6e-12 + [dict get $model cin] + [dict get $model load_c])}]
    set b2 [expr {$omega * (6e-12 + [dict get $model cout])}]
    set b0 [expr {$omega * (1.5e-12 + [dict get $model cfb])}]

    # nodal admittances (real, imaginary) with 1 A into XI and out of XO
    set y11 [list [expr {[dict get $model gin] + $gfb}] [expr {$b1 + $b0}]]
    set y12 [list [expr {-$gfb}] [expr {-$b0}]]
    set y21 [list [expr {$gm - $gfb}] [expr {-$b0}]]
    set y22 [list [expr {[dict get $model gout] + $gfb}] [expr {$b2 + $b0}]]
    set det [complex_sub [complex_mul $y11 $y22] [complex_mul $y12 $y21]]

    # V1 - V2 = (y22 + y21 + y12 + y11) / det for currents +1 into XI and -1 into XO
    set sum [complex_add [complex_add $y11 $y22] [complex_add $y12 $y21]]
    return [lindex [complex_div $sum $det] 0]
}

proc fit::complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc fit::complex_sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc fit::complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc fit::complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

# Amplitude on XI at which the large-signal negative resistance equals the 30 kOhm ESR
proc fit::working_amplitude {model} {
    set low 1e-4
    set high 2.0
    if {[large_signal_rneg $model $low] > -30e3} {
        fail "the model does not sustain the crystal at small amplitude"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[large_signal_rneg $model $middle] < -30e3} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Crystal, model, stand-ins and logic up to the transient, with XI's start amplitude
# printed as start_mv. The caller adds its measurements and .endc. Mode is the MODE
# source's value, extra goes in after the logic, saved lists the vectors to keep,
# stop, where given, is a condition that ends the transient before its length, and
# scale divides the crystal's Lm and multiplies its Cm.
proc fit::crystal_deck {model imot length settings mode extra saved {stop {}} {scale 1}} {
    variable root
    return "
.include [file join $root benches crystal.sp]
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vreset reset_n 0 pwl(0 0 10u 0 10.1u {vddh})
vmode mode 0 $mode
xq xi xo 0 crystal imot=[format %.6g $imot] scale=$scale
[amplifier_card $model]
[stand_ins $model]
[logic_card build/rtl/duty_cycle_fsm.vvp]
$extra
.option [lindex $settings 2]
.control
set num_threads=1
save $saved
[expr {$stop eq "" ? "" : "stop when $stop"}]
tran [lindex $settings 0] $length 0 [lindex $settings 1]
meas tran start_high max v(xi) from=10u to=130u
meas tran start_low min v(xi) from=10u to=130u
let start_mv = 1000 * (start_high - start_low) / 2
print start_mv
"
}

# Motional current that starts XI at an amplitude. The estimate from the pins'
# capacitances misses the amplifier's own gain to XO, so a 0.2 ms run of the same
# deck scales it.
proc fit::start_current {name model amplitude settings mode extra saved {scale 1}} {
    set imot [motional_current $model $amplitude]
    set deck "[crystal_deck $model $imot 0.2m $settings $mode $extra $saved {} $scale]\n.endc"
    set trial [figures [spice $name $deck] start_mv]
    return [expr {$imot * 1000 * $amplitude / [dict get $trial start_mv]}]
}

# stability: loop gains of amp_core's bias loop and of the clock buffer's self-bias, by double injection
#
# amp_core's loop lies wholly inside the cell, so the script copies the netlist that
# signoff simulates (schematic or extraction) and moves the XI end of the feedback
# pseudo-resistor to a port of its own. The clock buffer's loop is broken between its
# gain stages and its bias, which are subcircuits of their own. At each break a series
# voltage and a shunt current are injected in two AC runs, and
# T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook's general feedback theorem) keeps the
# loading of both sides.

set dir $env(SIGNOFF_DIR)

proc fail {message} {
    puts stderr "stability: $message"
    exit 1
}

# Joins continuation lines, so each element is one whole card.
proc read_cards {path} {
    set channel [open $path]
    set cards {}
    foreach line [split [read $channel] \n] {
        if {[string match +* $line] && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    close $channel
    return $cards
}

# The pseudo-resistor's end on XI: the one MOS whose gate is net rf_g and whose drain
# or source is XI. It moves to the new port XI_LOOP.
proc break_loop {cards} {
    set inside 0
    set found 0
    set result {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "amp_core"} {
            set inside 1
            set card "$card XI_LOOP"
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first] && [llength $words] >= 6
                  && [string match *mos* [lindex $words 5]] && [lindex $words 2] eq "rf_g"} {
            foreach terminal {1 3} {
                if {[lindex $words $terminal] eq "XI"} {
                    lset words $terminal XI_LOOP
                    set card [join $words " "]
                    incr found
                    break
                }
            }
        }
        lappend result $card
    }
    if {$found != 1} {
        fail "found $found pseudo-resistor devices between rf_g and XI in amp_core, expected 1"
    }
    return $result
}

set netlist [file join $dir probed.spice]
set channel [open $netlist w]
puts $channel [join [break_loop [read_cards $env(SIGNOFF_NETLIST)]] \n]
close $channel

# Control lines that combine one loop's two injection runs and measure its margin.
# The figures take the prefix given, so two loops can share one deck.
proc loop_gain {voltage_run current_run return_node input_node source prefix} {
    return "
* loop gain from $voltage_run and $current_run
let tv = -$voltage_run.v($return_node) / $voltage_run.v($input_node)
let ib = -$current_run.i($source)
let ti = (1 - ib) / ib
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac ${prefix}crossover_hz when gain_db=0 fall=1
meas ac ${prefix}phase_at_crossover find phase_deg when gain_db=0 fall=1
let ${prefix}dc_gain_db = gain_db\[0\]
let ${prefix}phase_margin_deg = 180 + ${prefix}phase_at_crossover
"
}

# deck
set deck [file join $dir stability.sp]
set channel [open $deck w]
puts $channel "* stability: amp_core bias loop and clock buffer self-bias, code 011, motional branch removed
.include $env(SIGNOFF_HEADER)
.include $netlist

* supplies and bias
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
ibias vddh ibias 2n
rbias vddh ibias 10G

* controls: code 011, enabled, comparators off, SETTLE released
ven en_src 0 {vddh}
ren en_src en 10k
vcode2 code2 0 0
vcode1 code1_src 0 {vddh}
rcode1 code1_src code1 10k
vcode0 code0_src 0 {vddh}
rcode0 code0_src code0 10k
vcmp_en cmp_en 0 0
vsettle settle 0 0

* the macro as in buntick, with the loops broken between xi_return and xi, and
* between gp_return and gp
xamp xi xo ibias en code2 code1 code0 settle vdda vddh 0 xi_return amp_core
xcmp_lo xi cmp_lo cmp_en settle ibias vddh 0 comparator_lo
xcmp_hi xi cmp_hi cmp_en settle ibias vddh 0 comparator_hi
xstages xi gp st1 st2 clk_low ibias vddl 0 clock_buffer_stages
xbias gp_return st1 st2 ibias settle vddl 0 clock_buffer_bias
xshift clk_low clk vddl vddh 0 level_shifter
cload clk 0 20f

* crystal shunt and pin loads
c0 xi xo 1.5p
cxi xi 0 6p
cxo xo 0 6p

* probes
vinject xi xi_return dc 0 ac 1
iinject 0 xi_return dc 0 ac 0
vbuffer gp gp_return dc 0 ac 0
ibuffer 0 gp_return dc 0 ac 0

.control
set num_threads=1

* 20 ms of transient settling for the operating point, as in the rneg bench
optran 1 1 1 1u 20m 0
ac dec 20 0.01 1meg
alter @vinject\[acmag\] = 0
alter @iinject\[acmag\] = 1
ac dec 20 0.01 1meg
alter @iinject\[acmag\] = 0
alter @vbuffer\[acmag\] = 1
ac dec 20 0.01 1meg
alter @vbuffer\[acmag\] = 0
alter @ibuffer\[acmag\] = 1
ac dec 20 0.01 1meg

[loop_gain ac1 ac2 xi_return xi vinject {}][loop_gain ac3 ac4 gp_return gp vbuffer buffer_]print dc_gain_db crossover_hz phase_margin_deg buffer_dc_gain_db buffer_crossover_hz buffer_phase_margin_deg
.endc
.end"
close $channel

# run
if {[catch {exec ngspice -b $deck 2>@1} output]} {
    puts $output
    fail "ngspice stopped"
}
set channel [open [file join $dir stability.log] w]
puts $channel $output
close $channel

set figures {dc_gain_db crossover_hz phase_margin_deg buffer_dc_gain_db buffer_crossover_hz buffer_phase_margin_deg}
foreach figure $figures {
    if {![regexp -line "^$figure = (\\S+)" $output -> value]} {
        fail "no $figure in the ngspice output (see [file join $dir stability.log])"
    }
    puts "$figure = $value"
}

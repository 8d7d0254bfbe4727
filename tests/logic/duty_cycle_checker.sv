`timescale 1ns / 1ps

// Checker of the duty-cycling state machine, run beside it in simulation. It sees the
// comparators, EN, CMP_EN and the state, measures ND and NG from the comparator edges on
// its own, and counts every step that the state table does not allow: a wrong state
// order, OFF and ON lengths off the measured ratio, a wrong end-of-OFF decision, a
// re-measurement at another period than the 64th, a time-out or wait of the wrong length,
// and CMP_EN high out of turn. STALL counts as MODE low. At the rising edge of done it
// prints the failures and what it has seen.

module duty_cycle_checker #(
    parameter PREFIX = ""
) (
    input logic       clk,
    input logic       reset_n,
    input logic       mode,
    input logic       cmp_lo,
    input logic       cmp_hi,
    input logic       stall,
    input logic       done,
    input logic       en,
    input logic       cmp_en,
    input logic [2:0] state
);

    localparam int SYNC_STAGES = 2;
    localparam int BLANK_CYCLES = 32 + SYNC_STAGES;
    localparam int SHORTEST = 64;
    localparam int CHECK_LEAD = 64;
    localparam int CHECK_WINDOW = 16;
    localparam int PERIODS = 64;
    localparam int TOLERANCE = 1;
    localparam int LARGEST = 65535;

    // Time-outs and waits, as cycles spent in the state
    localparam int START_CYCLES = 65536;
    localparam int GROW_CYCLES = 16384;
    localparam int WAIT_CYCLES = 262144;

    // From reset release, the reset and mode synchronisers take five cycles to reach START.
    localparam int SETTLE_CYCLES = 6;
    localparam int STOP_CYCLES = 3;

    localparam logic [2:0] IDLE = 3'd0, START = 3'd1, DECAY = 3'd2, GROW = 3'd3, OFF = 3'd4,
                           ON = 3'd5, HOLD = 3'd6, RETRY = 3'd7;

    // Icarus keeps an empty string parameter as one zero byte, which $display prints as a
    // space, so the prefix goes through a string variable, which drops it.
    string prefix = PREFIX;

    int failures = 0;
    int cycle = 0;
    bit reported = 1'b0;

    // Coverage
    int measurements = 0;
    int periods = 0;
    int remeasurements = 0;
    int end_of_off_misses = 0;
    int holds = 0;
    int timeouts = 0;

    task automatic fail(input string what);
        failures++;
        $display("checker: failure at cycle %0d, %.3f ms: %s", cycle, $realtime * 1.0e-6, what);
        $fflush();
    endtask

    function automatic string name(input logic [2:0] value);
        case (value)
            IDLE: return "IDLE";
            START: return "START";
            DECAY: return "DECAY";
            GROW: return "GROW";
            OFF: return "OFF";
            ON: return "ON";
            HOLD: return "HOLD";
            RETRY: return "RETRY";
            default: return "unknown";
        endcase
    endfunction

    // Comparator edges in each CLK cycle
    int unsigned lo_edges = 0, hi_edges = 0;
    int unsigned lo_mark = 0, hi_mark = 0;
    logic [SYNC_STAGES-1:0] lo_cycles = '0, hi_cycles = '0;

    always @(posedge cmp_lo) lo_edges <= lo_edges + 1;
    always @(posedge cmp_hi) hi_edges <= hi_edges + 1;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        lo_mark <= lo_edges;
        hi_mark <= hi_edges;
        lo_cycles <= {lo_cycles[SYNC_STAGES-2:0], lo_edges != lo_mark};
        hi_cycles <= {hi_cycles[SYNC_STAGES-2:0], hi_edges != hi_mark};
    end

    // Everything below samples at the falling CLK edge, in the middle of a cycle. The state
    // machine acts on the edges of two cycles earlier, because of its synchroniser, so
    // lo_cycles[1] and hi_cycles[1] are the edges that the current state is deciding on.
    logic       running;
    logic [7:0] steady_cycles = '0;
    logic [7:0] stopped_cycles = '0;
    logic       settled;
    logic [2:0] previous = IDLE;
    logic       cmp_en_before = 1'b0;
    logic [7:0] quiet_cycles = '0;
    logic       blanked;
    logic       lo_seen, hi_seen;
    logic       lo_before = 1'b0, hi_before = 1'b0;
    logic [CHECK_WINDOW-1:0] lo_window = '0;
    logic       leaving_off, leaving_on;

    assign running = reset_n === 1'b1 && mode === 1'b1 && stall === 1'b0;
    assign settled = running && steady_cycles >= SETTLE_CYCLES;
    assign blanked = (cmp_en && !cmp_en_before) || quiet_cycles != 0;
    assign lo_seen = lo_cycles[SYNC_STAGES-1] && !blanked;
    assign hi_seen = hi_cycles[SYNC_STAGES-1] && !blanked;
    assign leaving_off = previous == OFF && state != OFF && state != IDLE;
    assign leaving_on = previous == ON && state != ON && state != IDLE;

    // Reset and mode
    always @(negedge clk or negedge reset_n or negedge mode or posedge stall)
        if (!reset_n || !mode || stall) steady_cycles <= '0;
        else if (steady_cycles < SETTLE_CYCLES) steady_cycles <= steady_cycles + 1'b1;

    always @(negedge clk)
        if (running) stopped_cycles <= '0;
        else if (stopped_cycles < STOP_CYCLES + 1) stopped_cycles <= stopped_cycles + 1'b1;

    // Previous cycle and blanking
    always @(negedge clk) begin
        previous <= state;
        cmp_en_before <= cmp_en;
        if (cmp_en && !cmp_en_before) quiet_cycles <= 8'(BLANK_CYCLES - 1);
        else if (quiet_cycles != 0) quiet_cycles <= quiet_cycles - 1'b1;
        lo_before <= lo_seen;
        hi_before <= hi_seen;
        lo_window <= {lo_window[CHECK_WINDOW-2:0], lo_seen};
    end

    // State order
    function automatic bit allowed(input logic [2:0] from, input logic [2:0] to);
        case (from)
            IDLE: return to == START;
            START: return to == DECAY || to == RETRY;
            RETRY, HOLD: return to == START;
            DECAY: return to == GROW;
            GROW: return to == OFF || to == HOLD || to == RETRY;
            OFF: return to == ON || to == START;
            ON: return to == OFF || to == START;
            default: return 1'b0;
        endcase
    endfunction

    bit unknown_state = 1'b0;
    bit idle_held = 1'b0;
    bit not_stopped = 1'b0;

    always @(negedge clk) begin
        unknown_state <= settled && $isunknown(state);
        if (settled && $isunknown(state) && !unknown_state) fail("state unknown");

        if (!$isunknown(state) && !$isunknown(previous) && state != previous) begin
            if (state == IDLE) begin
                if (settled)
                    fail($sformatf("%s to IDLE with MODE and RESET_N high", name(previous)));
            end else if (!allowed(previous, state)) begin
                fail($sformatf("%s to %s", name(previous), name(state)));
            end
        end

        idle_held <= settled && state == IDLE && previous == IDLE;
        if (settled && state == IDLE && previous == IDLE && !idle_held)
            fail("IDLE held with MODE and RESET_N high");

        not_stopped <= stopped_cycles > STOP_CYCLES && state !== IDLE;
        if (stopped_cycles > STOP_CYCLES && state !== IDLE && !not_stopped)
            fail($sformatf("%s with MODE low or in reset", name(state)));
    end

    // Measurement of ND and NG, and the rules that end START, DECAY and GROW
    int decay_count = 0;
    int grow_count = 0;

    function automatic int saturate(input int count);
        return count > LARGEST ? LARGEST : count;
    endfunction

    logic between;

    assign between = lo_seen && !hi_seen;

    always @(negedge clk) begin
        if (state == DECAY)
            decay_count <= saturate((previous == DECAY ? decay_count : 0) + int'(between));
        if (state == GROW)
            grow_count <= saturate((previous == GROW ? grow_count : 0) + int'(between));

        if (running && state != IDLE) begin
            if (previous == START && (state == DECAY) != hi_before)
                fail(hi_before ? "START went on after CMP_HI" : "START ended without CMP_HI");
            if (previous == DECAY && (state == GROW) != !lo_before)
                fail(lo_before ? "DECAY ended although CMP_LO came"
                               : "DECAY went on without CMP_LO");
            if (previous == GROW && hi_before && state != OFF && state != HOLD)
                fail("GROW went on after CMP_HI");
            if (previous == GROW && !hi_before && (state == OFF || state == HOLD))
                fail("GROW ended without CMP_HI");
        end

        if (previous == GROW && state == OFF) begin
            measurements++;
            if (decay_count < SHORTEST || grow_count < SHORTEST)
                fail($sformatf("OFF after ND %0d and NG %0d, HOLD expected", decay_count,
                               grow_count));
        end

        if (previous == GROW && state == HOLD) begin
            holds++;
            if (decay_count >= SHORTEST && grow_count >= SHORTEST)
                fail($sformatf("HOLD after ND %0d and NG %0d", decay_count, grow_count));
        end
    end

    // Time-outs of START and GROW, and the waits of RETRY and HOLD
    int state_cycles = 0;
    int current_cycles;
    bit overlong = 1'b0;
    bit timed_out, waited;

    function automatic int limit(input logic [2:0] value);
        case (value)
            START: return START_CYCLES;
            GROW: return GROW_CYCLES;
            RETRY, HOLD: return WAIT_CYCLES;
            default: return 0;
        endcase
    endfunction

    assign current_cycles = state == previous ? state_cycles + 1 : 1;
    assign timed_out = (previous == START || previous == GROW) && state == RETRY;
    assign waited = (previous == RETRY || previous == HOLD) && state == START;

    always @(negedge clk) begin
        state_cycles <= current_cycles;

        overlong <= running && limit(state) != 0 && current_cycles > limit(state);
        if (running && limit(state) != 0 && current_cycles > limit(state) && !overlong)
            fail($sformatf("%s past its %0d cycles", name(state), limit(state)));

        if (running && timed_out) timeouts++;
        if (running && (timed_out || waited) && state_cycles != limit(previous))
            fail($sformatf("%s to %s after %0d cycles, not %0d", name(previous), name(state),
                           state_cycles, limit(previous)));
    end

    // OFF and ON lengths against the measured ratio
    int off_low_cycles = 0;
    int on_high_cycles = 0;
    int on_expected;

    assign on_expected = saturate(grow_count + grow_count / 16);

    function automatic bit near(input int length, input int expected);
        return length >= expected - TOLERANCE && length <= expected + TOLERANCE;
    endfunction

    always @(negedge clk) begin
        if (state == OFF) off_low_cycles <= (previous == OFF ? off_low_cycles : 0) + int'(!en);
        if (state == ON) on_high_cycles <= (previous == ON ? on_high_cycles : 0) + int'(en);

        if (leaving_off && !near(off_low_cycles, decay_count))
            fail($sformatf("EN low for %0d cycles in OFF against ND %0d", off_low_cycles,
                           decay_count));

        if (leaving_on && !near(on_high_cycles, on_expected))
            fail($sformatf("EN high for %0d cycles in ON against %0d from NG %0d", on_high_cycles,
                           on_expected, grow_count));
    end

    // End-of-OFF check. The state machine looks at its synchronised CMP_LO in the last 16
    // OFF cycles, which holds the edges from the 18th-last to the 3rd-last OFF cycle. The
    // checker judges the same window, through lo_seen.
    always @(negedge clk)
        if (leaving_off) begin
            if (state == ON && lo_window == '0)
                fail("OFF ended in ON without CMP_LO in its last 16 cycles");
            if (state == START) begin
                end_of_off_misses++;
                if (lo_window != '0)
                    fail("OFF ended in START although CMP_LO came in its last 16 cycles");
            end
        end

    // Re-measurement every 64th period
    int periods_since = 0;

    always @(negedge clk) begin
        if (previous == GROW && state == OFF) periods_since <= 0;

        if (leaving_on) begin
            periods++;
            periods_since <= periods_since + 1;
            if (state == START) begin
                if (periods_since + 1 == PERIODS) remeasurements++;
                else fail($sformatf("re-measurement after %0d periods", periods_since + 1));
            end
            if (state == OFF && periods_since + 1 >= PERIODS)
                fail($sformatf("no re-measurement after %0d periods", periods_since + 1));
        end
    end

    // Outputs against the state table. A wrong output counts once for each run of cycles.
    bit output_wrong = 1'b0;
    bit expected_en, expected_cmp_en;

    always @(negedge clk) begin
        expected_en = 1'b1;
        expected_cmp_en = 1'b0;
        if (running)
            case (state)
                START, GROW: expected_cmp_en = 1'b1;
                DECAY: begin
                    expected_en = 1'b0;
                    expected_cmp_en = 1'b1;
                end
                OFF: begin
                    expected_en = 1'b0;
                    expected_cmp_en = cmp_en;
                end
                default: ;
            endcase

        if (en !== expected_en || cmp_en !== expected_cmp_en) begin
            if (!output_wrong && running)
                fail($sformatf("EN %b and CMP_EN %b in %s", en, cmp_en, name(state)));
            else if (!output_wrong)
                fail($sformatf("EN %b and CMP_EN %b with MODE low or in reset", en, cmp_en));
            output_wrong <= 1'b1;
        end else begin
            output_wrong <= 1'b0;
        end
    end

    // CMP_EN in OFF. It must be high in the last 64 cycles and low before them.
    int off_length = 0;
    int lead_cycles = 0;
    bit lead_broken = 1'b0;

    always @(negedge clk) begin
        if (state == OFF && running) begin
            if (previous != OFF) begin
                off_length <= 1;
                lead_cycles <= int'(cmp_en === 1'b1);
                lead_broken <= 1'b0;
            end else begin
                off_length <= off_length + 1;
                lead_cycles <= lead_cycles + int'(cmp_en === 1'b1);
                if (lead_cycles != 0 && cmp_en !== 1'b1) lead_broken <= 1'b1;
            end
        end

        if (leaving_off && lead_broken)
            fail($sformatf("CMP_EN fell before the end of a %0d-cycle OFF", off_length));
        else if (leaving_off && lead_cycles != (off_length < CHECK_LEAD ? off_length : CHECK_LEAD))
            fail($sformatf("CMP_EN high for %0d cycles at the end of a %0d-cycle OFF", lead_cycles,
                           off_length));
    end

    // Summary
    always @(posedge done)
        if (!reported) begin
            reported = 1'b1;
            if (measurements == 0 || remeasurements == 0)
                fail($sformatf("%0d measurements and %0d re-measurements after 64 periods seen",
                               measurements, remeasurements));
            $display("%scycles = %0d", prefix, cycle);
            $display("%smeasurements = %0d", prefix, measurements);
            $display("%speriods = %0d", prefix, periods);
            $display("%sremeasurements = %0d", prefix, remeasurements);
            $display("%send_of_off_misses = %0d", prefix, end_of_off_misses);
            $display("%sholds = %0d", prefix, holds);
            $display("%stimeouts = %0d", prefix, timeouts);
            $display("%snd = %0d", prefix, decay_count);
            $display("%sng = %0d", prefix, grow_count);
            $display("%sfailures = %0d", prefix, failures);

            // Under d_cosim nothing flushes Icarus's output when ngspice ends
            $fflush();
        end

endmodule

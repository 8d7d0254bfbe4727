`timescale 1ns / 1ps

// Directed testbench of the duty-cycling sequence against a behavioural crystal
module tb_sequence;

    localparam real PERIOD = 1.0e9 / 32768.0;
    localparam real LOWER = 40.0;
    localparam real UPPER = 60.0;
    localparam real SATURATION = 90.0;
    localparam real DECAY_CYCLES = 14746.0;
    localparam real GROWTH_CYCLES = 4424.0;

    // Growth and decay of the model's slow_cold and fast_hot fits at code 011 (duty_cycled
    // bench at b578b62, 2026-12-23). Each is tau = 2 Lm / R in cycles, with R the ESR less
    // the large-signal |Rneg| that the fit gives with EN high, or the ESR plus the loss
    // with EN low (gm, isat and gout scaled by keep), averaged over ln(A) from 40 to 60 mV.
    localparam real COLD_DECAY_CYCLES = 13006.0;
    localparam real COLD_GROWTH_CYCLES = 4229.0;
    localparam real HOT_DECAY_CYCLES = 10484.0;
    localparam real HOT_GROWTH_CYCLES = 4172.0;

    // The clock buffer must give edges down to 10 mV, a quarter of the lower threshold
    localparam real CLOCK_LOWEST = 10.0;

    // The clock-stop detector's trip time after the last rising CLK edge (clock_watch bench,
    // typical) and its release after the clock's first edge
    localparam real TRIP = 0.64e6;
    localparam real RELEASE = 20.0;

    localparam int IDLE = 0, START = 1, DECAY = 2, GROW = 3, OFF = 4, ON = 5, HOLD = 6, RETRY = 7;

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic mode = 1'b0;
    logic cmp_lo = 1'b0;
    logic cmp_hi = 1'b0;
    logic stall = 1'b0;
    wire  en, cmp_en, settle_n;
    wire  settle = !settle_n;

    duty_cycle_fsm dut (
        .clk     (clk),
        .reset_n (reset_n),
        .mode    (mode),
        .cmp_lo  (cmp_lo),
        .cmp_hi  (cmp_hi),
        .stall   (stall),
        .en      (en),
        .cmp_en  (cmp_en),
        .settle_n(settle_n)
    );

    // Crystal and comparator model
    real amplitude = 80.0;
    real decay_cycles = DECAY_CYCLES;
    real growth_cycles = GROWTH_CYCLES;
    real peak_phase = 0.25;
    real saturation = SATURATION;
    real lowest = 1000.0;
    bit  lo_silent = 1'b0;
    bit  chatter = 1'b1;
    bit  wake_glitches = 1'b1;
    int  enabled_cycles = 0;
    int  seed = 20231;

    int failures = 0;
    int cycle = 0;
    bit clock_on = 1'b1;
    int stalls = 0;

    always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

    // Clock-stop detector
    always begin
        fork : watch
            #(TRIP) stall = 1'b1;
            @(posedge clk);
        join_any
        disable watch;
        if (stall) begin
            stalls++;
            @(clk);
            #(RELEASE) stall = 1'b0;
        end
    end

    // Pulses of one comparator, centred on the XI peak. Within 1 mV of the threshold the
    // output chatters with three edges, as a slow comparator does on a grazing peak.
    task automatic fire(input bit upper, input real threshold);
        real width;
        int edges;
        if (amplitude <= threshold) return;
        width = PERIOD * $acos(threshold / amplitude) / 3.14159265;
        edges = (chatter && amplitude - threshold < 1.0) ? 3 : 1;
        if (width < 20.0 * edges) width = 20.0 * edges;
        #(peak_phase * PERIOD - width / 2.0);
        repeat (edges) begin
            if (upper) cmp_hi = 1'b1; else cmp_lo = 1'b1;
            #(width / (2 * edges - 1));
            if (upper) cmp_hi = 1'b0; else cmp_lo = 1'b0;
            #(width / (2 * edges - 1));
        end
    endtask

    // Spurious edges while a comparator wakes up
    task automatic glitch;
        #(0.1 * PERIOD);
        cmp_lo = 1'b1;
        cmp_hi = 1'b1;
        #50;
        cmp_lo = 1'b0;
        cmp_hi = 1'b0;
    endtask

    always @(posedge clk) begin
        cycle++;
        if (en) amplitude = amplitude * $exp(1.0 / growth_cycles);
        else amplitude = amplitude * $exp(-1.0 / decay_cycles);
        if (amplitude > saturation) amplitude = saturation;
        if (mode && amplitude < lowest) lowest = amplitude;

        if (cmp_en) enabled_cycles++;
        else enabled_cycles = 0;

        if (cmp_en) begin
            if (wake_glitches && enabled_cycles <= 20) begin
                fork
                    glitch();
                join_none
            end else begin
                fork
                    if (!lo_silent) fire(1'b0, LOWER);
                    fire(1'b1, UPPER);
                join_none
            end
        end
    end

    // Checks
    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at cycle %0d: %s", cycle, what);
        end
    endtask

    // State table, checked on every falling edge
    always @(negedge clk) begin
        if (stall)
            check(en === 1'b1, "EN high while STALL is high");
        else if (!reset_n || !mode || dut.state == IDLE || dut.state == HOLD || dut.state == ON
            || dut.state == RETRY)
            check(en === 1'b1 && cmp_en === 1'b0, "continuous or ON outputs");
        else if (dut.state == START || dut.state == GROW)
            check(en === 1'b1 && cmp_en === 1'b1, "START or GROW outputs");
        else if (dut.state == DECAY)
            check(en === 1'b0 && cmp_en === 1'b1, "DECAY outputs");
        else if (dut.state == OFF)
            check(en === 1'b0 && cmp_en === (dut.timer <= 64), "OFF outputs");
        check(settle === !reset_n, "SETTLE follows RESET_N");
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Waits for a state, bounded by a cycle count
    task automatic wait_state(input int state, input int limit, input string what);
        int waited;
        waited = 0;
        while (dut.state != state && waited < limit) begin
            @(posedge clk);
            waited++;
        end
        #1;
        check(dut.state == state, what);
    endtask

    task automatic restart(input real start_amplitude, input real decay, input real growth);
        mode = 1'b0;
        reset_n = 1'b0;
        lo_silent = 1'b0;
        peak_phase = 0.25;
        saturation = SATURATION;
        amplitude = start_amplitude;
        decay_cycles = decay;
        growth_cycles = growth;
        cycles(3);
        reset_n = 1'b1;
        cycles(200);
        lowest = 1000.0;
    endtask

    // Stops the clock at a level, checks that EN is high within the trip time and stays
    // high, starts it again and checks for a new measurement
    task automatic lose_clock(input bit level, input int stopped, input string name);
        if (level) @(posedge clk);
        else @(negedge clk);
        clock_on = 1'b0;
        #(TRIP + 1000.0);
        check(stall === 1'b1 && en === 1'b1, {name, ": STALL and EN high within the trip time"});
        repeat (stopped) begin
            #(PERIOD);
            check(en === 1'b1, {name, ": EN high while the clock is lost"});
        end
        clock_on = 1'b1;
        wait_state(START, 6, {name, ": START once the clock is back"});
        check(stall === 1'b0, {name, ": STALL released"});
        wait_state(DECAY, 5000, {name, ": DECAY of a new measurement"});
        wait_state(OFF, 40000, {name, ": OFF after the new measurement"});
        check_counts(name);
        run_periods(2, name);
    endtask

    function automatic int crossing(input real tau);
        return $rtoi(tau * $ln(UPPER / LOWER));
    endfunction

    task automatic check_counts(input string name);
        int nd_expected, ng_expected;
        nd_expected = crossing(decay_cycles);
        ng_expected = crossing(growth_cycles);
        $display("note: %s ND %0d (model %0d), NG %0d (model %0d)", name, dut.nd, nd_expected,
                 dut.ng, ng_expected);
        check(dut.nd >= 0.98 * nd_expected && dut.nd <= 1.02 * nd_expected, {name, ": ND"});
        check(dut.ng >= 0.97 * ng_expected && dut.ng <= 1.03 * ng_expected, {name, ": NG"});
    endtask

    // Runs whole OFF and ON periods and checks each OFF ends into ON with CMP_EN up for
    // exactly the last 64 cycles.
    task automatic run_periods(input int count, input string name);
        int lead;
        repeat (count) begin
            wait_state(OFF, 100000, {name, ": OFF reached"});
            lead = 0;
            while (dut.state == OFF) begin
                @(negedge clk);
                if (dut.state == OFF && cmp_en) lead++;
            end
            check(lead == 64, {name, ": CMP_EN up for the last 64 cycles of OFF"});
            @(posedge clk);
            #1;
            check(dut.state == ON, {name, ": OFF ends into ON"});
        end
        check(lowest > LOWER - 0.5, {name, ": amplitude kept above the lower threshold"});
    endtask

    initial begin
        int starts, ons, late_ons;
        int wait_cycles;
        int previous;

        // MODE 0 to 1 at the working amplitude, both comparators firing
        restart(80.0, DECAY_CYCLES, GROWTH_CYCLES);
        check(en === 1'b1 && cmp_en === 1'b0, "mode 0: continuous");
        mode = 1'b1;
        wait_state(DECAY, 5000, "mode 0 to 1: DECAY reached");
        check(amplitude >= UPPER, "mode 0 to 1: DECAY starts above the upper threshold");
        wait_state(OFF, 40000, "mode 0 to 1: OFF reached");
        check_counts("mode 0 to 1");
        run_periods(4, "mode 0 to 1");

        // Reset released at the working amplitude
        restart(80.0, DECAY_CYCLES, GROWTH_CYCLES);
        reset_n = 1'b0;
        mode = 1'b1;
        cycles(5);
        amplitude = 80.0;
        reset_n = 1'b1;
        wait_state(OFF, 40000, "reset release: OFF reached");
        check_counts("reset release");
        run_periods(2, "reset release");

        // Entry at 50 mV, with wake-up glitches on both comparators
        restart(50.0, DECAY_CYCLES, GROWTH_CYCLES);
        mode = 1'b1;
        wait_state(DECAY, 5000, "entry at 50 mV: DECAY reached");
        check(amplitude >= UPPER, "entry at 50 mV: no DECAY before the upper threshold");
        wait_state(OFF, 40000, "entry at 50 mV: OFF reached");
        check_counts("entry at 50 mV");
        run_periods(2, "entry at 50 mV");

        // End-of-OFF check with CMP_LO silent in the last 20 cycles
        wait_state(OFF, 20000, "silent CMP_LO: OFF reached");
        wait_cycles = 0;
        while (dut.timer > 20 && wait_cycles < 20000) begin
            @(posedge clk);
            wait_cycles++;
        end
        lo_silent = 1'b1;
        while (dut.state == OFF && wait_cycles < 20000) begin
            @(posedge clk);
            wait_cycles++;
        end
        #1;
        check(dut.state == START, "silent CMP_LO: OFF ends into START");
        cycles(1);
        check(en === 1'b1 && cmp_en === 1'b1, "silent CMP_LO: amplifier and comparators on");
        lo_silent = 1'b0;
        wait_state(OFF, 40000, "silent CMP_LO: measured again");
        run_periods(1, "after silent CMP_LO");

        // Comparator edges that straddle the CLK edge
        restart(80.0, DECAY_CYCLES, GROWTH_CYCLES);
        peak_phase = 0.999;
        mode = 1'b1;
        wait_state(OFF, 40000, "edges at CLK: OFF reached");
        check_counts("edges at CLK");
        run_periods(2, "edges at CLK");

        // MODE 1 to 0 and reset while OFF act at once
        wait_state(OFF, 20000, "mode 1 to 0: OFF reached");
        cycles(10);
        mode = 1'b0;
        #1;
        check(en === 1'b1 && cmp_en === 1'b0, "mode 1 to 0: continuous at once");
        cycles(4);
        check(dut.state == IDLE, "mode 1 to 0: IDLE");
        mode = 1'b1;
        wait_state(OFF, 40000, "reset: OFF reached");
        cycles(10);
        reset_n = 1'b0;
        #1;
        check(en === 1'b1 && cmp_en === 1'b0 && settle === 1'b1, "reset: continuous at once");
        cycles(3);
        reset_n = 1'b1;

        // Clock lost in OFF, in ON and in DECAY. The detector's model holds the amplitude,
        // as a crystal that keeps its swing while the clock buffer stops would.
        restart(80.0, DECAY_CYCLES, GROWTH_CYCLES);
        mode = 1'b1;
        wait_state(OFF, 40000, "clock lost in OFF: OFF reached");
        cycles(200);
        lose_clock(1'b0, 60, "clock lost in OFF");
        wait_state(ON, 40000, "clock lost in ON: ON reached");
        cycles(100);
        lose_clock(1'b1, 60, "clock lost in ON");
        restart(80.0, DECAY_CYCLES, GROWTH_CYCLES);
        mode = 1'b1;
        wait_state(DECAY, 5000, "clock lost in DECAY: DECAY reached");
        cycles(300);
        lose_clock(1'b0, 20, "clock lost in DECAY");
        check(stalls == 3, "one STALL for each lost clock");

        // A pause shorter than the trip time leaves STALL low, and OFF goes on where it
        // stopped
        wait_state(OFF, 20000, "short pause: OFF reached");
        cycles(100);
        @(negedge clk);
        wait_cycles = dut.timer;
        clock_on = 1'b0;
        #(0.5 * TRIP);
        check(stall === 1'b0 && en === 1'b0, "short pause: STALL and EN low");
        clock_on = 1'b1;
        @(posedge clk);
        #1;
        check(dut.state == OFF && dut.timer == wait_cycles - 1, "short pause: OFF goes on");
        run_periods(2, "short pause");
        check(stalls == 3, "short pause: no STALL");

        // ND under 64
        restart(80.0, 100.0, GROWTH_CYCLES);
        mode = 1'b1;
        wait_state(HOLD, 20000, "short ND: HOLD reached");
        check(dut.nd < 64, "short ND: ND under 64");
        repeat (2000) begin
            @(negedge clk);
            check(en === 1'b1 && cmp_en === 1'b0 && dut.state == HOLD, "short ND: continuous");
        end

        // HOLD tries again after the retry wait and, with the same crystal, holds again
        wait_cycles = cycle - 2000;
        wait_state(START, 270000, "short ND: START after the wait");
        $display("note: HOLD left after %0d cycles", cycle - wait_cycles);
        check(cycle - wait_cycles > 260000, "short ND: HOLD for the whole wait");
        wait_state(HOLD, 20000, "short ND: HOLD again");

        // NG under 64
        restart(80.0, DECAY_CYCLES, 100.0);
        mode = 1'b1;
        wait_state(HOLD, 40000, "short NG: HOLD reached");
        check(dut.ng < 64 && dut.nd >= 64, "short NG: NG under 64");
        repeat (2000) begin
            @(negedge clk);
            check(en === 1'b1 && cmp_en === 1'b0 && dut.state == HOLD, "short NG: continuous");
        end

        // The crystal recovers during HOLD, and the next START measures and runs
        growth_cycles = GROWTH_CYCLES;
        wait_state(START, 270000, "short NG: START after the wait");
        wait_state(OFF, 40000, "short NG: OFF after the wait");
        lowest = 1000.0;
        check_counts("after HOLD");
        run_periods(1, "after HOLD");

        // ND of about 70, just above the shortest count that duty cycles. CMP_EN is up for
        // most of such an OFF. The sequence must still keep running and hold the amplitude.
        restart(80.0, 175.0, 250.0);
        mode = 1'b1;
        wait_state(OFF, 10000, "ND near 70: first OFF");
        check(dut.nd >= 64 && dut.nd < 82, "ND near 70: ND");
        wait_cycles = 0;
        starts = 0;
        previous = OFF;
        while (wait_cycles < 5000) begin
            @(posedge clk);
            #1;
            wait_cycles++;
            if (dut.state == OFF && previous != OFF) starts++;
            previous = dut.state;
        end
        $display("note: %0d OFF periods in 5000 cycles with ND %0d", starts, dut.nd);
        check(starts >= 20, "ND near 70: OFF and ON keep alternating");
        check(lowest > LOWER - 1.0, "ND near 70: amplitude kept near the lower threshold");

        // Every 64th period measures again. Short time constants keep this case quick.
        restart(80.0, 1500.0, 450.0);
        mode = 1'b1;
        wait_state(OFF, 10000, "periods: first OFF");
        starts = 0;
        ons = 0;
        wait_cycles = 0;
        previous = OFF;
        while (starts == 0 && wait_cycles < 100000) begin
            @(posedge clk);
            #1;
            wait_cycles++;
            if (dut.state == ON && previous != ON) ons++;
            if (dut.state == START) starts++;
            previous = dut.state;
        end
        $display("note: %0d ON periods before the next measurement", ons);
        check(ons == 64, "periods: START after the 64th ON");

        // A crystal that levels off at 55 mV never fires CMP_HI. START gives up after
        // 65,536 cycles and waits with the comparators off, then tries again.
        restart(30.0, DECAY_CYCLES, GROWTH_CYCLES);
        saturation = 55.0;
        mode = 1'b1;
        wait_state(START, 10, "weak crystal: START reached");
        wait_cycles = cycle;
        wait_state(RETRY, 70000, "weak crystal: START times out");
        $display("note: START timed out after %0d cycles", cycle - wait_cycles);
        check(cycle - wait_cycles > 65000, "weak crystal: no time-out before 65,536 cycles");
        cycles(1);
        check(en === 1'b1 && cmp_en === 1'b0, "weak crystal: amplifier on, comparators off");
        wait_cycles = cycle;
        wait_state(START, 270000, "weak crystal: START tried again");
        $display("note: retry after %0d cycles", cycle - wait_cycles);
        check(cycle - wait_cycles > 260000, "weak crystal: retry after the whole wait");
        wait_state(RETRY, 70000, "weak crystal: second time-out");

        // The crystal recovers during the wait, and the next START measures and runs.
        saturation = SATURATION;
        wait_state(START, 270000, "recovered crystal: START tried again");
        wait_state(OFF, 40000, "recovered crystal: OFF reached");
        lowest = 1000.0;
        check_counts("recovered crystal");
        run_periods(2, "recovered crystal");

        // The amplitude stops at 50 mV during GROW. GROW gives up after 16,384 cycles and
        // waits in RETRY, and the crystal recovers during the wait.
        restart(80.0, DECAY_CYCLES, GROWTH_CYCLES);
        mode = 1'b1;
        wait_state(DECAY, 5000, "stalled growth: DECAY reached");
        saturation = 50.0;
        wait_state(GROW, 20000, "stalled growth: GROW reached");
        wait_cycles = cycle;
        wait_state(RETRY, 20000, "stalled growth: GROW times out");
        $display("note: GROW timed out after %0d cycles at %.1f mV", cycle - wait_cycles,
                 amplitude);
        check(cycle - wait_cycles == 16384, "stalled growth: GROW for exactly 16,384 cycles");
        check(amplitude > LOWER && amplitude < UPPER, "stalled growth: amplitude between");
        cycles(1);
        check(en === 1'b1 && cmp_en === 1'b0, "stalled growth: amplifier on, comparators off");
        saturation = SATURATION;
        wait_cycles = cycle;
        wait_state(START, 270000, "stalled growth: START tried again");
        check(cycle - wait_cycles > 260000, "stalled growth: retry after the whole wait");
        wait_state(OFF, 40000, "stalled growth: OFF reached");
        lowest = 1000.0;
        check_counts("after stalled growth");
        run_periods(2, "after stalled growth");

        // Drift after the measurement (review F4). The crystal is measured with the
        // slow_cold rates and runs 20 periods with them, which lets the amplitude creep up
        // to the clamp. It then runs with the fast_hot rates, where the decay is faster,
        // so the amplitude falls in every period. The end-of-OFF check must send the
        // machine back to START before CLK could stop, and never let an OFF end in ON
        // below the lower threshold.
        restart(80.0, COLD_DECAY_CYCLES, COLD_GROWTH_CYCLES);
        mode = 1'b1;
        wait_state(OFF, 60000, "drift: OFF reached");
        check_counts("drift, slow_cold");
        run_periods(20, "drift, slow_cold");
        decay_cycles = HOT_DECAY_CYCLES;
        growth_cycles = HOT_GROWTH_CYCLES;
        lowest = 1000.0;
        ons = 0;
        late_ons = 0;
        wait_cycles = 0;
        previous = dut.state;
        while (dut.state != START && wait_cycles < 500000) begin
            @(posedge clk);
            #1;
            wait_cycles++;
            if (dut.state == ON && previous == OFF) begin
                ons++;
                if (amplitude < LOWER - 0.5) late_ons++;
            end
            previous = dut.state;
        end
        $display("note: drift: START after %0d ON periods and %0d cycles, lowest %.1f mV", ons,
                 wait_cycles, lowest);
        check(dut.state == START, "drift: measured again");
        check(late_ons == 0, "drift: no ON after the amplitude fell below the lower threshold");
        check(lowest > CLOCK_LOWEST, "drift: amplitude kept above the clock buffer's least");
        wait_state(OFF, 60000, "drift: OFF after the new measurement");
        lowest = 1000.0;
        check_counts("drift, fast_hot");
        run_periods(2, "drift, fast_hot");

        $display("directed_failures = %0d", failures);
        $finish;
    end

endmodule

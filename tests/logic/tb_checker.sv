`timescale 1ns / 1ps

// The state machine and its checker against a fast behavioural crystal (ND about 300, NG about 120)
module tb_checker;

    localparam real PERIOD = 1.0e9 / 32768.0;
    localparam real LOWER = 40.0;
    localparam real UPPER = 60.0;
    localparam real SATURATION = 90.0;
    localparam real DECAY_CYCLES = 740.0;
    localparam real GROWTH_CYCLES = 296.0;

    localparam int IDLE = 0, START = 1, DECAY = 2, GROW = 3, OFF = 4, ON = 5, HOLD = 6, RETRY = 7;

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic mode = 1'b0;
    logic cmp_lo = 1'b0;
    logic cmp_hi = 1'b0;
    logic done = 1'b0;
    logic stall = 1'b0;
    wire  en, cmp_en, settle_n;

    fsm_checked #(
        .PREFIX("checker_")
    ) dut (
        .clk     (clk),
        .reset_n (reset_n),
        .mode    (mode),
        .cmp_lo  (cmp_lo),
        .cmp_hi  (cmp_hi),
        .stall   (stall),
        .done    (done),
        .en      (en),
        .cmp_en  (cmp_en),
        .settle_n(settle_n)
    );

    // Crystal and comparator model
    real amplitude = 80.0;
    real decay_cycles = DECAY_CYCLES;
    real growth_cycles = GROWTH_CYCLES;
    real saturation = SATURATION;
    bit  lo_silent = 1'b0;
    int  enabled_cycles = 0;

    int misses = 0;
    int cycle = 0;

    bit clock_on = 1'b1;

    always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

    // Pulses of one comparator, centred on the XI peak. Within 1 mV of the threshold the
    // output chatters with three edges.
    task automatic fire(input bit upper, input real threshold);
        real width;
        int edges;
        if (amplitude <= threshold) return;
        width = PERIOD * $acos(threshold / amplitude) / 3.14159265;
        edges = amplitude - threshold < 1.0 ? 3 : 1;
        if (width < 20.0 * edges) width = 20.0 * edges;
        #(0.25 * PERIOD - width / 2.0);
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

        if (cmp_en) enabled_cycles++;
        else enabled_cycles = 0;

        if (cmp_en) begin
            if (enabled_cycles <= 20) begin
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

    // Checks of what the checker has seen
    task automatic check(input bit ok, input string what);
        if (!ok) begin
            misses++;
            $display("FAIL at cycle %0d: %s", cycle, what);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_state(input int state, input int limit, input string what);
        int waited;
        int misses_expected;
        waited = 0;
        while (dut.fsm.state != state && waited < limit) begin
            @(posedge clk);
            waited++;
        end
        #1;
        check(dut.fsm.state == state, what);
    endtask

    // ND and NG as the state machine and the checker each counted them
    task automatic check_counts(input string name);
        $display("note: %s ND %0d (checker %0d), NG %0d (checker %0d)", name, dut.fsm.nd,
                 dut.fsm_check.decay_count, dut.fsm.ng, dut.fsm_check.grow_count);
        check(dut.fsm.nd == dut.fsm_check.decay_count, {name, ": checker's ND"});
        check(dut.fsm.ng == dut.fsm_check.grow_count, {name, ": checker's NG"});
    endtask

    initial begin
        int waited;
        int misses_expected;

        // Reset, then continuous mode at the working amplitude
        cycles(3);
        reset_n = 1'b1;
        cycles(200);

        // Duty-cycled mode through two re-measurements
        mode = 1'b1;
        wait_state(OFF, 5000, "first OFF");
        check_counts("first measurement");
        waited = 0;
        while (dut.fsm_check.remeasurements < 2 && waited < 80000) begin
            @(posedge clk);
            waited++;
        end
        check(dut.fsm_check.remeasurements == 2, "two re-measurements");
        wait_state(OFF, 5000, "OFF after the second re-measurement");
        check_counts("second re-measurement");

        // CMP_LO silent in the last 13 to 21 cycles of OFF. The state machine judges the
        // edges from the 18th-last to the 3rd-last OFF cycle, so it goes back to START once
        // the last 18 are silent.
        misses_expected = 0;
        for (int silent = 13; silent <= 21; silent++) begin
            wait_state(OFF, 5000, $sformatf("%0d silent: OFF", silent));
            waited = 0;
            while (dut.fsm.timer != silent + 1 && waited < 1000) begin
                @(negedge clk);
                waited++;
            end
            lo_silent = 1'b1;
            while (dut.fsm.state == OFF && waited < 1000) begin
                @(posedge clk);
                waited++;
            end
            #1;
            lo_silent = 1'b0;
            check(dut.fsm.state == (silent >= 18 ? START : ON),
                  $sformatf("%0d silent: OFF ends into %s", silent, silent >= 18 ? "START" : "ON"));
            if (dut.fsm.state == START) misses_expected++;
            cycles(10);
        end
        check(dut.fsm_check.end_of_off_misses == misses_expected,
              "silent CMP_LO: every miss counted by the checker");
        wait_state(OFF, 5000, "silent CMP_LO: measured again");

        // MODE low for a while during OFF, then reset during ON
        cycles(50);
        mode = 1'b0;
        cycles(100);
        mode = 1'b1;
        wait_state(ON, 5000, "mode: ON after a new measurement");
        cycles(20);
        reset_n = 1'b0;
        cycles(3);
        reset_n = 1'b1;
        wait_state(OFF, 5000, "reset: OFF after a new measurement");
        cycles(2000);

        // Clock lost during OFF. STALL rises after the detector's trip time and falls
        // just after the clock's first edge, and the state machine measures afresh.
        wait_state(OFF, 5000, "lost clock: OFF");
        cycles(50);
        @(negedge clk);
        clock_on = 1'b0;
        #(0.64e6);
        stall = 1'b1;
        #(0.1e6);
        clock_on = 1'b1;
        @(posedge clk);
        #20 stall = 1'b0;
        wait_state(START, 5, "lost clock: START");
        wait_state(OFF, 5000, "lost clock: OFF after a new measurement");
        cycles(2000);

        // A crystal that decays too fast for the count holds the amplifier on
        decay_cycles = 100.0;
        mode = 1'b0;
        cycles(50);
        mode = 1'b1;
        wait_state(HOLD, 5000, "short ND: HOLD");
        cycles(500);
        check(dut.fsm_check.holds == 1, "short ND: counted by the checker");

        // HOLD waits and starts again, and the crystal has recovered by then
        decay_cycles = DECAY_CYCLES;
        wait_state(START, 270000, "short ND: START after the wait");
        wait_state(OFF, 5000, "short ND: OFF after the wait");

        // An amplitude that stops at 50 mV during GROW times out into RETRY
        wait_state(DECAY, 80000, "stalled growth: DECAY");
        saturation = 50.0;
        wait_state(RETRY, 20000, "stalled growth: RETRY");
        check(dut.fsm_check.timeouts == 1, "stalled growth: counted by the checker");
        saturation = SATURATION;
        wait_state(START, 270000, "stalled growth: START after the wait");
        wait_state(OFF, 5000, "stalled growth: OFF after the wait");
        cycles(2000);

        done = 1'b1;
        cycles(2);
        $display("checker_bench_misses = %0d", misses);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

// Duty-cycling controller of the buntick amplifier, clocked by the crystal's own CLK.
// It counts the cycles the crystal takes to decay between the two thresholds with the
// amplifier off (ND) and to grow back with it on (NG), then alternates OFF for ND cycles
// and ON for NG + NG/16, checks CMP_LO at the end of every OFF and measures afresh every
// 64th period. Every state has an exit: START and GROW give up after a bounded count, a
// count under 64 holds the amplifier on, and each of these waits with the comparators off
// before it starts again. Reset and MODE = 0 keep the amplifier on, and so does STALL from
// the clock-stop detector, after which the machine measures afresh.

module duty_cycle_fsm (
    input  logic clk,
    input  logic reset_n,
    input  logic mode,
    input  logic cmp_lo,
    input  logic cmp_hi,
    input  logic stall,
    output logic en,
    output logic cmp_en,
    output logic settle_n
);

    // The comparators' thresholds are within 1 mV of their steady values 0.4 ms (13 cycles)
    // after CMP_EN rises from a long time low, at every corner. The blanking ignores their
    // events for 32 cycles plus the synchroniser, which also hides the single output pulse
    // that the lower comparator can give 7 us after the rise. CMP_EN then rises early
    // enough in OFF for the blanking and the 16-cycle check window, with margin.
    localparam int SYNC_STAGES = 2;
    localparam int BLANK_CYCLES = 32 + SYNC_STAGES;
    localparam int SHORTEST = 64;
    localparam int CHECK_LEAD = 64;
    localparam int CHECK_WINDOW = 16;
    localparam int PERIODS = 64;

    // The slowest growth from the clock's first edge (10 mV) to the upper threshold is
    // ln(6) tau_G = 0.54 s (17,600 cycles) at the specification's least |Rneg| of
    // 75 kOhm, with tau_G = 2 Lm / (|Rneg| - ESR). 65,535 cycles (2.0 s) still cover a
    // crystal that sees only 42 kOhm. The retry wait is four times as long, so a crystal
    // that never reaches 60 mV keeps the comparators on a fifth of the time.
    localparam int START_CYCLES = 65535;
    localparam int RETRY_CYCLES = 262143;

    // Between the thresholds the large-signal gm is only about 0.8 of the small-signal
    // one, so the least |Rneg| of 75 kOhm gives about 60 kOhm there. The growth from 40 to
    // 60 mV then takes ln(1.5) tau_G = 0.18 s (5,971 cycles), with Lm = 6.74 kH and
    // ESR = 30 kOhm. 16,384 cycles (0.5 s) still cover a crystal that sees 41 kOhm.
    localparam int GROW_CYCLES = 16383;

    typedef enum logic [2:0] {
        IDLE  = 3'd0,
        START = 3'd1,
        DECAY = 3'd2,
        GROW  = 3'd3,
        OFF   = 3'd4,
        ON    = 3'd5,
        HOLD  = 3'd6,
        RETRY = 3'd7
    } state_t;

    logic       reset_pin_n;
    logic [1:0] reset_sync;
    logic       rst_n;
    logic [1:0] mode_sync;
    logic       mode_on;
    logic       stall_pin;
    logic [1:0] stall_sync;
    logic       stale;
    logic       phase;
    logic       lo_seen;
    logic       hi_seen;
    logic       lo;
    logic       hi;

    state_t       state, state_next;
    logic         en_q, en_next;
    logic         cmp_en_q, cmp_en_next;
    logic [6:0]   blank, blank_next;
    logic [15:0]  timer, timer_next;
    logic [15:0]  nd, nd_next;
    logic [15:0]  ng, ng_next;
    logic [5:0]   periods, periods_next;
    logic [17:0]  retry, retry_next;
    logic         lo_late, lo_late_next;
    logic [16:0]  on_sum;
    logic [15:0]  on_length;

    // Reset and mode synchronisers. The pin is copied through always_comb because d_cosim
    // sets the inputs before the processes start, so in simulation a reset already low at
    // time zero would be missed until the first CLK edge, which never comes while the
    // crystal is still starting.
    always_comb reset_pin_n = reset_n;

    always_ff @(posedge clk or negedge reset_pin_n)
        if (!reset_pin_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n = reset_sync[1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) mode_sync <= '0;
        else mode_sync <= {mode_sync[0], mode};

    assign mode_on = mode_sync[1];

    // STALL sets both flops at once, since no CLK edge may come while it is high, and its
    // fall reaches the state machine through both of them. The pin is copied through
    // always_comb for the same reason as RESET_N.
    always_comb stall_pin = stall;

    always_ff @(posedge clk or posedge stall_pin)
        if (stall_pin) stall_sync <= '1;
        else stall_sync <= {stall_sync[0], 1'b0};

    assign stale = stall_sync[1];

    // Comparator catch flags
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) phase <= 1'b0;
        else phase <= ~phase;

    comparator_catch catch_lo (
        .clk    (clk),
        .rst_n  (rst_n),
        .phase  (phase),
        .cmp    (cmp_lo),
        .seen   (lo_seen)
    );

    comparator_catch catch_hi (
        .clk    (clk),
        .rst_n  (rst_n),
        .phase  (phase),
        .cmp    (cmp_hi),
        .seen   (hi_seen)
    );

    assign lo = lo_seen && blank == '0;
    assign hi = hi_seen && blank == '0;

    // ON length with its extra sixteenth
    assign on_sum = {1'b0, ng} + {5'b0, ng[15:4]};
    assign on_length = on_sum[16] ? 16'hffff : on_sum[15:0];

    // Next state
    always_comb begin
        state_next = state;
        timer_next = timer;
        nd_next = nd;
        ng_next = ng;
        periods_next = periods;
        lo_late_next = lo_late;
        retry_next = retry;

        case (state)
            IDLE: begin
                state_next = START;
                timer_next = '0;
            end

            START:
                if (hi) begin
                    state_next = DECAY;
                    nd_next = '0;
                end else if (timer == 16'(START_CYCLES)) begin
                    state_next = RETRY;
                    retry_next = '0;
                end else begin
                    timer_next = timer + 16'd1;
                end

            RETRY, HOLD:
                if (retry == 18'(RETRY_CYCLES)) begin
                    state_next = START;
                    timer_next = '0;
                end else begin
                    retry_next = retry + 18'd1;
                end

            DECAY:
                if (!lo) begin
                    state_next = GROW;
                    ng_next = '0;
                    timer_next = '0;
                end else if (!hi && nd != 16'hffff) begin
                    nd_next = nd + 16'd1;
                end

            GROW:
                if (hi) begin
                    if (nd < SHORTEST || ng < SHORTEST) begin
                        state_next = HOLD;
                        retry_next = '0;
                    end else begin
                        state_next = OFF;
                        timer_next = nd;
                        lo_late_next = 1'b0;
                        periods_next = '0;
                    end
                end else if (timer == 16'(GROW_CYCLES)) begin
                    state_next = RETRY;
                    retry_next = '0;
                end else begin
                    timer_next = timer + 16'd1;
                    if (lo && ng != 16'hffff) ng_next = ng + 16'd1;
                end

            OFF: begin
                timer_next = timer - 16'd1;
                if (lo && timer <= CHECK_WINDOW) lo_late_next = 1'b1;
                if (timer == 16'd1) begin
                    if (lo_late || (lo && timer <= CHECK_WINDOW)) begin
                        state_next = ON;
                        timer_next = on_length;
                    end else begin
                        state_next = START;
                        timer_next = '0;
                    end
                end
            end

            ON: begin
                timer_next = timer - 16'd1;
                if (timer == 16'd1) begin
                    periods_next = periods + 6'd1;
                    if (periods == PERIODS - 1) begin
                        state_next = START;
                        timer_next = '0;
                    end else begin
                        state_next = OFF;
                        timer_next = nd;
                        lo_late_next = 1'b0;
                    end
                end
            end

            default:
                state_next = IDLE;
        endcase

        // A stopped clock leaves every count stale, so the machine waits in IDLE until
        // STALL has fallen and then starts with a new measurement.
        if (!mode_on || stale) state_next = IDLE;
    end

    // Registered outputs
    always_comb begin
        en_next = !(state_next == DECAY || state_next == OFF);
        cmp_en_next = state_next == START || state_next == DECAY || state_next == GROW
                      || (state_next == OFF && timer_next <= CHECK_LEAD);

        if (cmp_en_next && !cmp_en_q) blank_next = 7'(BLANK_CYCLES);
        else if (blank != '0) blank_next = blank - 7'd1;
        else blank_next = blank;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            en_q <= 1'b1;
            cmp_en_q <= 1'b0;
            blank <= '0;
            timer <= '0;
            nd <= '0;
            ng <= '0;
            periods <= '0;
            lo_late <= 1'b0;
            retry <= '0;
        end else begin
            state <= state_next;
            en_q <= en_next;
            cmp_en_q <= cmp_en_next;
            blank <= blank_next;
            timer <= timer_next;
            nd <= nd_next;
            ng <= ng_next;
            periods <= periods_next;
            lo_late <= lo_late_next;
            retry <= retry_next;
        end

    // MODE = 0 forces continuous operation at once, without waiting for a CLK edge,
    // so that a host can always restart a crystal that has stopped with EN low. STALL
    // does the same from the detector, because with no clock the register never changes.
    // SETTLE leaves active low through an inverting output cell, so it is high
    // at the operating point, where d_cosim drives every output low. The analog
    // blocks' DC solution needs their pseudo-resistors shorted there.
    // These are always_comb rather than assign because d_cosim under Icarus misses the
    // first value of an output that a continuous assignment takes from an input alone.
    always_comb begin
        en = en_q || !mode || stall;
        cmp_en = cmp_en_q && mode;
        settle_n = reset_n;
    end

endmodule

// Two catch flags take turns, one set by any comparator edge during the current CLK
// cycle while the other is held clear, so a cycle counts once however many edges it has
// and no cycle is lost to clearing.
module comparator_catch (
    input  logic clk,
    input  logic rst_n,
    input  logic phase,
    input  logic cmp,
    output logic seen
);

    logic catch_even, catch_odd;
    logic clear_even, clear_odd;
    logic [1:0] sync;

    assign clear_even = phase || !rst_n;
    assign clear_odd = !phase || !rst_n;

    always_ff @(posedge cmp or posedge clear_even)
        if (clear_even) catch_even <= 1'b0;
        else catch_even <= 1'b1;

    always_ff @(posedge cmp or posedge clear_odd)
        if (clear_odd) catch_odd <= 1'b0;
        else catch_odd <= 1'b1;

    // Two-flop synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= '0;
        else sync <= {sync[0], catch_even || catch_odd};

    assign seen = sync[1];

endmodule

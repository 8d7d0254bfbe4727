`timescale 1ns / 1ps

// Reset test: no output may be unknown once RESET_N has been asserted
module tb_reset;

    localparam real PERIOD = 1.0e9 / 32768.0;

    logic clk = 1'b0;
    logic reset_n = 1'b1;
    logic mode = 1'b0;
    logic cmp_lo = 1'b0;
    logic cmp_hi = 1'b0;
    logic stall = 1'b0;
    wire  en, cmp_en, settle_n;
    wire  settle = !settle_n;

    logic [2:0] unknown = '0;
    int checks = 0;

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

    task automatic sample(input string where);
        logic [2:0] now;
        now = {$isunknown(en), $isunknown(cmp_en), $isunknown(settle)};
        if (now != '0)
            $display("unknown output (en cmp_en settle = %b %b %b) %s, inputs %b%b%b%b",
                     en, cmp_en, settle, where, mode, cmp_lo, cmp_hi, stall);
        unknown |= now;
        checks++;
    endtask

    task automatic tick;
        #(PERIOD / 2.0) clk = 1'b1;
        #(PERIOD / 2.0) clk = 1'b0;
    endtask

    initial begin
        // Asserted from power-up with no clock
        for (int inputs = 0; inputs < 16; inputs++) begin
            {mode, cmp_lo, cmp_hi, stall} = inputs[3:0];
            reset_n = 1'b0;
            #10;
            sample("in reset, no clock");
        end

        // Clocked through reset and after it, inputs at both levels
        for (int inputs = 0; inputs < 16; inputs++) begin
            {mode, cmp_lo, cmp_hi, stall} = inputs[3:0];
            reset_n = 1'b0;
            #10;
            sample("in reset");
            repeat (3) begin
                tick();
                sample("in reset, clocked");
            end
            reset_n = 1'b1;
            #10;
            sample("at release");
            for (int step = 0; step < 32; step++) begin
                cmp_lo = step[0];
                cmp_hi = step[1];
                tick();
                sample("after release");
            end
            mode = ~mode;
            repeat (4) begin
                tick();
                sample("after a MODE change");
            end
            stall = ~stall;
            repeat (4) begin
                tick();
                sample("after a STALL change");
            end
        end

        $display("note: %0d samples of three outputs", checks);
        $display("unknown_outputs = %0d", unknown[0] + unknown[1] + unknown[2]);
        $finish;
    end

endmodule

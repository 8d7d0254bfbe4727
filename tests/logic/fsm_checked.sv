`timescale 1ns / 1ps

// duty_cycle_fsm with its checker, as one d_cosim instance
module fsm_checked #(
    parameter PREFIX = ""
) (
    input  logic clk,
    input  logic reset_n,
    input  logic mode,
    input  logic cmp_lo,
    input  logic cmp_hi,
    input  logic stall,
    input  logic done,
    output logic en,
    output logic cmp_en,
    output logic settle_n
);

    logic fsm_en, fsm_cmp_en, fsm_settle_n;

    duty_cycle_fsm fsm (
        .clk     (clk),
        .reset_n (reset_n),
        .mode    (mode),
        .cmp_lo  (cmp_lo),
        .cmp_hi  (cmp_hi),
        .stall   (stall),
        .en      (fsm_en),
        .cmp_en  (fsm_cmp_en),
        .settle_n(fsm_settle_n)
    );

    duty_cycle_checker #(
        .PREFIX(PREFIX)
    ) fsm_check (
        .clk    (clk),
        .reset_n(reset_n),
        .mode   (mode),
        .cmp_lo (cmp_lo),
        .cmp_hi (cmp_hi),
        .stall  (stall),
        .done   (done),
        .en     (fsm_en),
        .cmp_en (fsm_cmp_en),
        .state  (fsm.state)
    );

    // Driven from always_comb, because d_cosim under Icarus misses the first value of an
    // output that a continuous assignment drives.
    always_comb begin
        en = fsm_en;
        cmp_en = fsm_cmp_en;
        settle_n = fsm_settle_n;
    end

endmodule

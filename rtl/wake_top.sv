// Wake-up logic top
`timescale 1ns / 1ps

module wake_top (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        bb_sliced,
    input  logic [15:0] period,
    input  logic [15:0] on_time,
    input  logic [31:0] signature,
    input  logic [5:0]  allowance,
    output logic        en,
    output logic        settle,
    output logic        listen,
    output logic        wake
);

    // Duty cycle
    wake_ctrl #(
        .COUNT_WIDTH(16),
        .SETTLE_CYCLES(5)
    ) control (
        .clock  (clock),
        .reset_n(reset_n),
        .period (period),
        .on_time(on_time),
        .en     (en),
        .settle (settle),
        .listen (listen)
    );

    // Correlator
    wake_corr #(
        .CHIPS(32),
        .SAMPLES_PER_CHIP(8)
    ) correlator (
        .clock    (clock),
        .reset_n  (reset_n),
        .data     (bb_sliced),
        .listen   (listen),
        .signature(signature),
        .allowance(allowance),
        .wake     (wake)
    );

endmodule

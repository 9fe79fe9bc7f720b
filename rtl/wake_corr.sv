// Wake-up signature correlator
`timescale 1ns / 1ps

module wake_corr #(
    parameter int CHIPS = 32,
    parameter int SAMPLES_PER_CHIP = 8,
    parameter int ERROR_WIDTH = $clog2(CHIPS + 1)
) (
    input  logic                   clock,
    input  logic                   reset_n,
    input  logic                   data,
    input  logic                   listen,
    input  logic [CHIPS-1:0]       signature,
    input  logic [ERROR_WIDTH-1:0] allowance,
    output logic                   wake
);

    localparam int DEPTH = (CHIPS - 1) * SAMPLES_PER_CHIP + 1;
    localparam int FILL_WIDTH = $clog2(DEPTH + 1);

    logic [1:0]             synchronizer;
    logic [DEPTH-1:0]       history;
    logic [FILL_WIDTH-1:0]  fill;
    logic                   full;
    logic                   matched;
    logic [CHIPS-1:0]       chips;
    logic [CHIPS-1:0]       mismatch;
    logic [ERROR_WIDTH-1:0] errors;

    // Synchronise the sliced baseband
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            synchronizer <= '0;
        end else begin
            synchronizer <= {synchronizer[0], data};
        end
    end

    // Shift in one sample a cycle
    // The history is cleared outside the listen window, so a wake needs
    // every chip of the signature to arrive while listening.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            history <= '0;
        end else if (!listen) begin
            history <= '0;
        end else begin
            history <= {history[DEPTH-2:0], synchronizer[1]};
        end
    end

    // Count samples since the window opened
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            fill <= '0;
        end else if (!listen) begin
            fill <= '0;
        end else if (!full) begin
            fill <= fill + 1'b1;
        end
    end

    assign full = fill == FILL_WIDTH'(DEPTH);

    // Tap one sample a chip
    // Taps lie one chip apart, so one of every eight alignments takes each
    // chip near its centre. Tap 0 is the newest chip, signature bit 0 the last
    // chip sent.
    always_comb begin
        for (int chip = 0; chip < CHIPS; chip++) begin
            chips[chip] = history[chip * SAMPLES_PER_CHIP];
        end
    end

    // Count chip errors
    assign mismatch = chips ^ signature;

    always_comb begin
        errors = '0;
        for (int chip = 0; chip < CHIPS; chip++) begin
            errors = errors + ERROR_WIDTH'(mismatch[chip]);
        end
    end

    // Hold a match until the window closes
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            matched <= 1'b0;
        end else if (!listen) begin
            matched <= 1'b0;
        end else if (full && errors <= allowance) begin
            matched <= 1'b1;
        end
    end

    // Gate wake with the window
    // The match flop clears one cycle after listen falls, so the gate keeps
    // that cycle from showing a wake outside the window.
    assign wake = matched && listen;

endmodule

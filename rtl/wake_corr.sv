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

    localparam int PHASE_WIDTH = $clog2(SAMPLES_PER_CHIP);
    localparam int FILL_WIDTH = $clog2(CHIPS + 1);
    localparam int CENTRE = SAMPLES_PER_CHIP / 2;

    logic [1:0]             synchronizer;
    logic                   sample;
    logic                   previous;
    logic                   edge_seen;
    logic [PHASE_WIDTH-1:0] phase;
    logic [PHASE_WIDTH-1:0] position;
    logic                   centre;
    logic [CHIPS-1:0]       chips;
    logic [FILL_WIDTH-1:0]  fill;
    logic                   full;
    logic [CHIPS-1:0]       mismatch;
    logic [ERROR_WIDTH-1:0] errors;
    logic                   matched;

    // Synchronise the sliced baseband
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            synchronizer <= '0;
        end else begin
            synchronizer <= {synchronizer[0], data};
        end
    end

    assign sample = synchronizer[1];

    // Find the chip boundaries
    // Every edge of the data starts a chip, and a chip with no edge starts
    // when the phase wraps. Manchester coding gives an edge at least every
    // two chips, so the phase never drifts far.
    assign edge_seen = sample != previous;
    assign position = edge_seen ? '0 : phase;
    assign centre = position == PHASE_WIDTH'(CENTRE);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            previous <= 1'b0;
            phase    <= '0;
        end else begin
            previous <= sample;
            phase    <= position + 1'b1;
        end
    end

    // Shift in the centre sample of each chip
    // Chips are cleared outside the listen window, so a wake needs every
    // chip of the signature to arrive while listening. Bit 0 is the newest
    // chip, so the signature holds the first chip sent in its top bit.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            chips <= '0;
            fill  <= '0;
        end else if (!listen) begin
            chips <= '0;
            fill  <= '0;
        end else if (centre) begin
            chips <= {chips[CHIPS-2:0], sample};
            if (!full) begin
                fill <= fill + 1'b1;
            end
        end
    end

    assign full = fill == FILL_WIDTH'(CHIPS);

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

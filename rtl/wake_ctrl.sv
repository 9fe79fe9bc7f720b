// Wake-up duty cycle
`timescale 1ns / 1ps

module wake_ctrl #(
    parameter int COUNT_WIDTH = 16,
    // 5 cycles of 1.6 MHz give the baseband 3.1 us to settle
    parameter int SETTLE_CYCLES = 5
) (
    input  logic                   clock,
    input  logic                   reset_n,
    input  logic [COUNT_WIDTH-1:0] period,
    input  logic [COUNT_WIDTH-1:0] on_time,
    output logic                   en,
    output logic                   settle,
    output logic                   listen
);

    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH:0]   count_next;
    logic                   on_phase;
    logic                   settling;

    // Count through the period
    // The count starts at zero, so the first cycle after reset is on.
    assign count_next = {1'b0, count} + 1'b1;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            count <= '0;
        end else if (count_next >= {1'b0, period}) begin
            count <= '0;
        end else begin
            count <= count_next[COUNT_WIDTH-1:0];
        end
    end

    // Decode the phases
    assign on_phase = count < on_time;
    assign settling = count < COUNT_WIDTH'(SETTLE_CYCLES);

    // Register the outputs
    // They drive the receiver's bias directly, so they come from flops to
    // keep decode glitches off the analog pins.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            en     <= 1'b0;
            settle <= 1'b0;
            listen <= 1'b0;
        end else begin
            en     <= on_phase;
            settle <= on_phase && settling;
            listen <= on_phase && !settling;
        end
    end

endmodule

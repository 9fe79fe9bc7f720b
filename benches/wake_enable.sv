// Duty cycle in the start-up bench
`timescale 1ns / 1ps

module wake_enable (
    input  logic [1:0] inputs,
    output logic [1:0] outputs
);

    logic [15:0] period;
    logic [15:0] on_time;
    logic        listen;

    // Take the settings from the simulator's arguments
    initial begin
        if (!$value$plusargs("period=%d", period)
            || !$value$plusargs("on_time=%d", on_time)) begin
            $display("wake_enable: period and on_time are both needed");
            $fatal(1);
        end
        $display("wake_enable: period %0d, on time %0d", period, on_time);
    end

    // Map the vectors onto the ports
    // Inputs are clock and reset from the top bit down, and outputs en and
    // settle.
    wake_ctrl #(
        .COUNT_WIDTH(16),
        .SETTLE_CYCLES(5)
    ) control (
        .clock  (inputs[1]),
        .reset_n(inputs[0]),
        .period (period),
        .on_time(on_time),
        .en     (outputs[1]),
        .settle (outputs[0]),
        .listen (listen)
    );

endmodule

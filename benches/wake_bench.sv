// Wake-up logic in the logic bench
`timescale 1ns / 1ps

module wake_bench (
    input  logic [2:0] inputs,
    output logic [3:0] outputs
);

    logic [15:0] period;
    logic [15:0] on_time;
    logic [31:0] signature;
    logic [5:0]  allowance;

    // Take the settings from the simulator's arguments
    // A missing setting stops the run, so the bench never checks a default.
    initial begin
        if (!$value$plusargs("period=%d", period)
            || !$value$plusargs("on_time=%d", on_time)
            || !$value$plusargs("signature=%h", signature)
            || !$value$plusargs("allowance=%d", allowance)) begin
            $display("wake_bench: period, on_time, signature and allowance are all needed");
            $fatal(1);
        end
        $display("wake_bench: period %0d, on time %0d, signature %h, allowance %0d",
                 period, on_time, signature, allowance);
    end

    // Map the vectors onto the ports
    // Inputs are clock, reset and sliced baseband from the top bit down, and
    // outputs en, settle, listen and wake.
    wake_top logic_top (
        .clock    (inputs[2]),
        .reset_n  (inputs[1]),
        .bb_sliced(inputs[0]),
        .period   (period),
        .on_time  (on_time),
        .signature(signature),
        .allowance(allowance),
        .en       (outputs[3]),
        .settle   (outputs[2]),
        .listen   (outputs[1]),
        .wake     (outputs[0])
    );

endmodule

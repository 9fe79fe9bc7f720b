// Reset test of the wake-up logic
`timescale 1ns / 1ps

module wake_reset;

    localparam real CLOCK_PERIOD = 625.0;
    localparam int CYCLES_AFTER_RESET = 600;
    localparam int SEEDS = 5;

    logic        clock = 1'b0;
    logic        reset_n = 1'b1;
    logic        bb_sliced = 1'b0;
    logic        en;
    logic        settle;
    logic        listen;
    logic        wake;
    logic [31:0] signature = 32'h9a5a6996;
    logic [5:0]  allowance = 6'd3;

    int unknowns = 0;
    int seed;

    // Toggle every output within the check by a short duty cycle
    wake_top dut (
        .clock    (clock),
        .reset_n  (reset_n),
        .bb_sliced(bb_sliced),
        .period   (16'd300),
        .on_time  (16'd280),
        .signature(signature),
        .allowance(allowance),
        .en       (en),
        .settle   (settle),
        .listen   (listen),
        .wake     (wake)
    );

    always #(CLOCK_PERIOD / 2) clock = ~clock;

    // Count unknown outputs
    task automatic check_outputs(input string when);
        logic [3:0] outputs;
        outputs = {en, settle, listen, wake};
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns++;
                $display("unknown output %0d (en, settle, listen, wake from 3) %s at %0t",
                         bit_index, when, $time);
            end
        end
    endtask

    // Fill every flop with random bits
    task automatic scramble(inout int state);
        dut.control.count = $random(state);
        dut.control.en = $random(state);
        dut.control.settle = $random(state);
        dut.control.listen = $random(state);
        dut.correlator.synchronizer = $random(state);
        dut.correlator.previous = $random(state);
        dut.correlator.phase = $random(state);
        dut.correlator.chips = $random(state);
        dut.correlator.fill = $random(state);
        dut.correlator.matched = $random(state);
    endtask

    // Reset mid-cycle, then run with random data
    // The reset pulse is placed off the clock edges, because the flops reset
    // asynchronously and must not depend on a clock during reset.
    task automatic reset_and_run(input string name, inout int state);
        @(posedge clock);
        #(CLOCK_PERIOD / 3) reset_n = 1'b0;
        #(CLOCK_PERIOD / 5) check_outputs({name, ", during reset"});
        repeat (2) @(posedge clock);
        #(CLOCK_PERIOD / 4) reset_n = 1'b1;
        for (int cycle = 0; cycle < CYCLES_AFTER_RESET; cycle++) begin
            @(negedge clock);
            bb_sliced = $random(state);
            check_outputs({name, ", after reset"});
        end
    endtask

    initial begin
        // Start from all-X
        $display("reset from all-X");
        seed = 99;
        repeat (3) @(posedge clock);
        reset_and_run("all-X", seed);

        // Start from random states
        for (int first_seed = 1; first_seed <= SEEDS; first_seed++) begin
            seed = first_seed;
            $display("reset from random state, seed %0d", first_seed);
            scramble(seed);
            reset_and_run($sformatf("seed %0d", first_seed), seed);
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

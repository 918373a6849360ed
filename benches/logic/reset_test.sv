`timescale 1ns / 1ps

module reset_test;

    logic clk = 1'b0;
    logic enable = 1'bx;
    logic range = 1'bx;
    logic power_good = 1'bx;
    logic reset;
    logic bypass;
    logic ready;
    logic range_applied;

    int unknown = 0;

    wake_sequencer dut (.*);

    always #20 clk = ~clk;

    task automatic count_unknown;
        logic [3:0] outputs;
        outputs = {reset, bypass, ready, range_applied};
        for (int index = 0; index < 4; index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown++;
        end
    endtask

    initial begin
        // power-on reset with every other input still unknown
        #1 power_good = 1'b0;
        #9 count_unknown();

        // awake, then enable low as the reset
        power_good = 1'b1;
        enable = 1'b1;
        range = 1'b0;
        repeat (60) @(posedge clk);
        #3 enable = 1'b0;
        #1 count_unknown();

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

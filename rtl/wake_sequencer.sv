module wake_sequencer #(
    parameter int HOLD = 32,
    // ready rises 1.12 us after the release, once the baseline has settled, which the
    // wake bench shows 2.27 us after enable at slow
    parameter int READY = 28,
    parameter int BYPASS_LAG = 8
) (
    input  logic clk,
    input  logic enable,
    input  logic range,
    input  logic power_good,
    output logic reset,
    output logic bypass,
    output logic ready,
    output logic range_applied
);

    localparam int LAST = HOLD + READY;
    localparam int WIDTH = $clog2(LAST + 1);

    logic             awake;
    logic [1:0]       enable_sync;
    logic [1:0]       range_sync;
    logic             range_change;
    logic             gate_enable;
    logic             gated_clk;
    logic [WIDTH-1:0] count;
    logic             release_q;
    logic             bypass_open_q;
    logic             ready_q;

    // enable low or a power-on reset clears every flop at once
    assign awake = enable & power_good;

    // synchronisers
    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            enable_sync <= '0;
            range_sync <= '0;
        end else begin
            enable_sync <= {enable_sync[0], 1'b1};
            range_sync <= {range_sync[0], range};
        end
    end

    assign range_change = range_sync[1] ^ range_applied;

    // counter clock gate
    assign gate_enable = enable_sync[1] & (~ready_q | range_change);

    clock_gate counter_gate (
        .clk(clk),
        .enable(gate_enable),
        .gated_clk(gated_clk)
    );

    // hold and ready counter
    always_ff @(posedge gated_clk or negedge awake) begin
        if (!awake) begin
            count <= '0;
            release_q <= 1'b0;
            bypass_open_q <= 1'b0;
            ready_q <= 1'b0;
            range_applied <= 1'b0;
        end else if (range_change) begin
            count <= '0;
            release_q <= 1'b0;
            bypass_open_q <= 1'b0;
            ready_q <= 1'b0;
            range_applied <= range_sync[1];
        end else begin
            if (count != WIDTH'(LAST)) count <= count + 1'b1;
            release_q <= count >= WIDTH'(HOLD - 1);
            bypass_open_q <= count >= WIDTH'(HOLD + BYPASS_LAG - 1);
            ready_q <= count >= WIDTH'(LAST - 1);
        end
    end

    // the filter bypass opens BYPASS_LAG cycles after the reset releases, so that the
    // filtered bias gates settle on their own diodes after the reset replicas let go
    assign reset = ~release_q;
    assign bypass = ~bypass_open_q;
    assign ready = ready_q;

endmodule

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    // synthesis uses the kit's integrated clock gate, which drives the counter flops
    // with one strong, glitch-free edge instead of a latch and a minimum-size and2
`ifdef KIT_CLOCK_GATE
    sky130_fd_sc_hd__dlclkp_4 cell (
        .CLK(clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;
`endif

endmodule

`timescale 1ns / 1ps

// The power-on reset is a parameterised delay from time zero, the supply being
// taken as up from the start of a simulation.
module cowrie_pulse_model #(
    parameter int POWER_ON_DELAY_NS = 200,
    parameter bit NOISE = 1'b1,
    parameter int unsigned SEED = 1
) (
    input  logic clk,
    input  logic enable,
    input  logic range,
    input  real  charge,
    output real  outp,
    output real  outn,
    output logic ready
);

    logic power_good = 1'b0;
    logic reset;
    logic bypass;
    logic range_applied;

    initial #(POWER_ON_DELAY_NS) power_good = 1'b1;

    wake_sequencer sequencer (
        .clk(clk),
        .enable(enable),
        .range(range),
        .power_good(power_good),
        .reset(reset),
        .bypass(bypass),
        .ready(ready),
        .range_applied(range_applied)
    );

    front_end_model #(.NOISE(NOISE), .SEED(SEED)) front_end (
        .enable(enable),
        .reset(reset),
        .bypass(bypass),
        .range(range_applied),
        .charge(charge),
        .outp(outp),
        .outn(outn)
    );

endmodule

`timescale 1ns / 1ps

module wake_sequencer_cosim (
    input  logic clk,
    input  logic enable,
    input  logic range,
    input  logic power_good,
    output logic reset,
    output logic bypass,
    output logic ready,
    output logic range_applied
);

    wake_sequencer sequencer (.*);

endmodule

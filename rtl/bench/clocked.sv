// ---------------------------------------------------------------------------
// clocked.sv    digital block with its own 40 MHz clock
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// An XSPICE clock makes ngspice stop at each of its 80 edges a microsecond.
// Co-simulated benches clock the block here instead, so the analog solver
// only meets the edges of outputs that move.
module sequencer_clocked (
    input  logic        rst_n,
    input  logic        mode,
    input  logic        lin,
    input  logic        start,
    input  logic        comp,
    output logic [15:0] rst_high,
    output logic [15:0] rst_low,
    output logic [15:0] sel,
    output logic [15:0] drain_off,
    output logic [15:0] drain_ref,
    output logic [15:0] drain_gnd,
    output logic        phin,
    output logic        phir,
    output logic        phic,
    output logic        phik,
    output logic        phia,
    output logic        phix,
    output logic        linear,
    output logic        tsel0,
    output logic        tsel1,
    output logic        ten,
    output logic        valid,
    output logic        gain,
    output logic [15:0] colsel,
    output logic        bus_even,
    output logic        bus_odd,
    output logic        adc_on,
    output logic        samp,
    output logic        park,
    output logic [9:0]  bits,
    output logic        compclk,
    output logic [9:0]  dout,
    output logic        dvalid,
    output logic [3:0]  colidx
);

    localparam real HALF_PERIOD_NS = 12.5;

    logic clk = 1'b0;

    always #(HALF_PERIOD_NS) clk = !clk;

    sequencer block (.*);

endmodule

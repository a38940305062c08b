// ---------------------------------------------------------------------------
// converter.sv    SAR register and scan with their own 40 MHz clock
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The adc bench opens one window from a bench line instead of waiting 5 us
// for the row logic to reach tick 50. The row logic's windows are checked
// by the logic bench.
module sar_clocked (
    input  logic        rst_n,
    input  logic        open_window,
    input  logic        high_gain,
    input  logic        comp,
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

    sar converter (.*);

endmodule

// ---------------------------------------------------------------------------
// sequencer_cosim.sv    sequencer with vector ports for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps ports by position, so one input and one output vector keep
// the order fixed: controls {start, mode, rst_n, clk}, lines as below.
module sequencer_cosim (
    input  logic [3:0]  controls,
    output logic [71:0] lines
);

    logic [15:0] rst_high, sel, code0, code1;
    logic        phin, phir, phic, phia, tsel0, tsel1, ten, valid;

    sequencer sequencer (
        .clk      (controls[0]),
        .rst_n    (controls[1]),
        .mode     (controls[2]),
        .start    (controls[3]),
        .rst_high (rst_high),
        .sel      (sel),
        .code0    (code0),
        .code1    (code1),
        .phin     (phin),
        .phir     (phir),
        .phic     (phic),
        .phia     (phia),
        .tsel0    (tsel0),
        .tsel1    (tsel1),
        .ten      (ten),
        .valid    (valid)
    );

    // Lines 0..63 are the rows, 64..71 the column and driver controls
    assign lines = {valid, ten, tsel1, tsel0, phia, phic, phir, phin, code1, code0, sel, rst_high};

endmodule

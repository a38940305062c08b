// ---------------------------------------------------------------------------
// controls.sv    sequencer run that prints its line transitions
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module controls;

    logic        clk = 1'b0, rst_n = 1'b0, mode = 1'b0, start = 1'b0;
    logic [15:0] rst_high, sel, drain_off, drain_ref, drain_gnd;
    logic        phin, phir, phic, phia, tsel0, tsel1, ten, valid;
    real         start_ns, stop_ns, end_ns;
    int          test_mode;

    sequencer sequencer (
        .clk, .rst_n, .mode, .start, .rst_high, .sel, .drain_off, .drain_ref, .drain_gnd,
        .phin, .phir, .phic, .phia, .tsel0, .tsel1, .ten, .valid
    );

    // Same clock phase and reset as the frame bench
    initial begin
        #50;
        forever #50 clk = ~clk;
    end

    initial begin
        if (!$value$plusargs("start_ns=%f", start_ns)) start_ns = 5000;
        if (!$value$plusargs("stop_ns=%f", stop_ns))   stop_ns  = 6000;
        if (!$value$plusargs("end_ns=%f", end_ns))     end_ns   = 200000;
        if (!$value$plusargs("mode=%d", test_mode))    test_mode = 0;
        mode = test_mode != 0;
        #4000 rst_n = 1'b1;
        #(start_ns - 4000) start = 1'b1;
        #(stop_ns - start_ns) start = 1'b0;
        #(end_ns - stop_ns) $finish;
    end

    always @(rst_high[1:0], sel[1:0], drain_off[1:0], drain_ref[1:0], drain_gnd[1:0],
             phin, phir, phic, phia, tsel0, tsel1, ten, valid)
        $display("%0t %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b", $time,
                 rst_high[0], sel[0], drain_off[0], drain_ref[0], drain_gnd[0],
                 rst_high[1], sel[1], drain_off[1], drain_ref[1], drain_gnd[1],
                 phin, phir, phic, phia, tsel0, tsel1, ten, valid);

endmodule

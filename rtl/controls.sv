// ---------------------------------------------------------------------------
// controls.sv    sequencer run that prints its line transitions
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module controls;

    logic        clk = 1'b0, rst_n = 1'b0, mode = 1'b0, lin = 1'b0, start = 1'b0;
    logic [15:0] rst_high, rst_low, sel, drain_off, drain_ref, drain_gnd;
    logic        phin, phir, phic, phik, phia, phix, linear, tsel0, tsel1, ten, valid, gain;
    real         start_ns, stop_ns, end_ns;
    int          test_mode, linear_mode;

    sequencer sequencer (
        .clk, .rst_n, .mode, .lin, .start, .rst_high, .rst_low, .sel, .drain_off, .drain_ref, .drain_gnd,
        .phin, .phir, .phic, .phik, .phia, .phix, .linear, .tsel0, .tsel1, .ten, .valid, .gain
    );

    // Same clock phase and reset as the frame bench
    initial begin
        #50;
        forever #50 clk = ~clk;
    end

    initial begin
        if (!$value$plusargs("start_ns=%f", start_ns)) start_ns    = 5000;
        if (!$value$plusargs("stop_ns=%f", stop_ns))   stop_ns     = 6000;
        if (!$value$plusargs("end_ns=%f", end_ns))     end_ns      = 200000;
        if (!$value$plusargs("mode=%d", test_mode))    test_mode   = 0;
        if (!$value$plusargs("lin=%d", linear_mode))   linear_mode = 0;
        mode = test_mode != 0;
        lin  = linear_mode != 0;
        #4000 rst_n = 1'b1;
        #(start_ns - 4000) start = 1'b1;
        #(stop_ns - start_ns) start = 1'b0;
        #(end_ns - stop_ns) $finish;
    end

    // Rows 0 to 4, each as rst_high rst_low sel drain_off drain_ref drain_gnd
    function automatic string row_bits(int r);
        return $sformatf("%b %b %b %b %b %b", rst_high[r], rst_low[r], sel[r], drain_off[r], drain_ref[r], drain_gnd[r]);
    endfunction

    always @(rst_high[4:0], rst_low[4:0], sel[4:0], drain_off[4:0], drain_ref[4:0], drain_gnd[4:0],
             phin, phir, phic, phik, phia, phix, linear, tsel0, tsel1, ten, valid, gain)
        $display("%0t %s %s %s %s %s %b %b %b %b %b %b %b %b %b %b %b %b", $time,
                 row_bits(0), row_bits(1), row_bits(2), row_bits(3), row_bits(4),
                 phin, phir, phic, phik, phia, phix, linear, tsel0, tsel1, ten, valid, gain);

endmodule

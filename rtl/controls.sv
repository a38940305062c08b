// ---------------------------------------------------------------------------
// controls.sv    sequencer run that prints its line transitions
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module controls;

    logic        clk = 1'b0, rst_n = 1'b0, mode = 1'b0, lin = 1'b0, start = 1'b0, comp = 1'b0;
    logic [15:0] rst_high, rst_low, sel, drain_off, drain_ref, drain_gnd, colsel;
    logic        phin, phir, phic, phik, phia, phix, linear, tsel0, tsel1, ten, valid, gain;
    logic        bus_even, bus_odd, adc_on, samp, park, compclk, dvalid;
    logic [9:0]  bits, dout;
    logic [3:0]  colidx;
    real         start_ns, stop_ns, end_ns, lin_ns, restart_ns, restop_ns;
    int          test_mode, linear_mode;

    sequencer sequencer (
        .clk, .rst_n, .mode, .lin, .start, .comp, .rst_high, .rst_low, .sel, .drain_off, .drain_ref, .drain_gnd,
        .phin, .phir, .phic, .phik, .phia, .phix, .linear, .tsel0, .tsel1, .ten, .valid, .gain,
        .colsel, .bus_even, .bus_odd, .adc_on, .samp, .park, .bits, .compclk, .dout, .dvalid, .colidx
    );

    // Same clock phase and reset as the column benches, whose digital 40 MHz
    // clock rises at 12.5 ns and every 25 ns after. COMP is low as in the
    // column level, and the ADC outputs are not printed.
    initial forever #12.5 clk = ~clk;

    initial begin
        if (!$value$plusargs("start_ns=%f", start_ns)) start_ns    = 5000;
        if (!$value$plusargs("stop_ns=%f", stop_ns))   stop_ns     = 6000;
        if (!$value$plusargs("end_ns=%f", end_ns))     end_ns      = 200000;
        if (!$value$plusargs("mode=%d", test_mode))    test_mode   = 0;
        if (!$value$plusargs("lin=%d", linear_mode))   linear_mode = 0;
        if (!$value$plusargs("lin_ns=%f", lin_ns))     lin_ns      = 0;
        if (!$value$plusargs("restart_ns=%f", restart_ns)) restart_ns = 0;
        if (!$value$plusargs("restop_ns=%f", restop_ns))   restop_ns  = 0;
        mode = test_mode != 0;
        lin  = linear_mode != 0;
        fork
            begin
                #4000 rst_n = 1'b1;
                #(start_ns - 4000) start = 1'b1;
                #(stop_ns - start_ns) start = 1'b0;
                #(end_ns - stop_ns) $finish;
            end
            // optional second pass, LIN raised between the two
            if (lin_ns > 0) #(lin_ns) lin = 1'b1;
            if (restart_ns > 0) begin
                #(restart_ns) start = 1'b1;
                #(restop_ns - restart_ns) start = 1'b0;
            end
        join
    end

    // Rows 0 to 4, each as rst_high rst_low sel drain_off drain_ref drain_gnd
    function automatic string row_bits(int r);
        return $sformatf("%b %b %b %b %b %b", rst_high[r], rst_low[r], sel[r], drain_off[r], drain_ref[r], drain_gnd[r]);
    endfunction

    // The column level's d_cosim puts each output 10 ns after its edge, so the
    // printed times carry the same delay and the replay matches it.
    localparam realtime OUTPUT_DELAY = 10;

    always @(rst_high[4:0], rst_low[4:0], sel[4:0], drain_off[4:0], drain_ref[4:0], drain_gnd[4:0],
             phin, phir, phic, phik, phia, phix, linear, tsel0, tsel1, ten, valid, gain)
        $display("%0t %s %s %s %s %s %b %b %b %b %b %b %b %b %b %b %b %b", $realtime + OUTPUT_DELAY,
                 row_bits(0), row_bits(1), row_bits(2), row_bits(3), row_bits(4),
                 phin, phir, phic, phik, phia, phix, linear, tsel0, tsel1, ten, valid, gain);

endmodule

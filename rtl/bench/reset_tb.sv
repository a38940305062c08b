// ---------------------------------------------------------------------------
// reset_tb.sv    reset test of the sequencer from unknown inputs
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam int      ROWS     = 16;
    localparam int      TICKS    = 100;
    localparam int      COLUMNS  = 16;
    localparam int      PHASES   = 12;
    localparam int      ADC      = 31;
    localparam int      BITS     = 6 * ROWS + PHASES + COLUMNS + ADC;
    localparam realtime SETTLE   = 5;
    localparam realtime WATCHDOG = 2_000_000;

    logic clk = 1'b0, rst_n = 1'bx, mode = 1'bx, lin = 1'bx, start = 1'bx, comp = 1'bx;

    logic [ROWS-1:0]    rst_high, rst_low, sel, drain_off, drain_ref, drain_gnd;
    logic               phin, phir, phic, phik, phia, phix, linear, tsel0, tsel1, ten, valid, gain;
    logic [COLUMNS-1:0] colsel;
    logic               bus_even, bus_odd, adc_on, samp, park, compclk, dvalid;
    logic [9:0]         bits, dout;
    logic [3:0]         colidx;

    sequencer #(.ROWS(ROWS), .TICKS(TICKS), .COLUMNS(COLUMNS)) dut (
        .clk, .rst_n, .mode, .lin, .start, .comp,
        .rst_high, .rst_low, .sel, .drain_off, .drain_ref, .drain_gnd,
        .phin, .phir, .phic, .phik, .phia, .phix, .linear, .tsel0, .tsel1, .ten, .valid, .gain,
        .colsel, .bus_even, .bus_odd, .adc_on, .samp, .park, .bits, .compclk, .dout, .dvalid, .colidx
    );

    initial forever #12.5 clk = ~clk;

    // COMP toggles at 7 MHz once it is known, so every trial meets both
    // decisions
    initial begin
        #1_240;
        comp = 1'b0;
        forever #71 comp = ~comp;
    end

    // -----------------------------------------------------------------------
    // Unknown output bits
    // -----------------------------------------------------------------------

    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown = '0;
    bit              armed    = 1'b0;
    bit              finished = 1'b0;
    int              checks   = 0;

    assign outputs = {rst_high, rst_low, sel, drain_off, drain_ref, drain_gnd,
                      phin, phir, phic, phik, phia, phix, linear, tsel0, tsel1, ten, valid, gain,
                      colsel, bus_even, bus_odd, adc_on, samp, park, bits, compclk, dout, dvalid, colidx};

    // Names of the output bits, from the lowest bit of outputs up
    string names [BITS];

    task automatic name_bits(string name, int width, inout int low);
        for (int i = 0; i < width; i++)
            if (width == 1) names[low + i] = name;
            else            names[low + i] = $sformatf("%s[%0d]", name, i);
        low += width;
    endtask

    initial begin
        int low;
        low = 0;
        name_bits("colidx",    4,       low);
        name_bits("dvalid",    1,       low);
        name_bits("dout",      10,      low);
        name_bits("compclk",   1,       low);
        name_bits("bits",      10,      low);
        name_bits("park",      1,       low);
        name_bits("samp",      1,       low);
        name_bits("adc_on",    1,       low);
        name_bits("bus_odd",   1,       low);
        name_bits("bus_even",  1,       low);
        name_bits("colsel",    COLUMNS, low);
        name_bits("gain",      1,       low);
        name_bits("valid",     1,       low);
        name_bits("ten",       1,       low);
        name_bits("tsel1",     1,       low);
        name_bits("tsel0",     1,       low);
        name_bits("linear",    1,       low);
        name_bits("phix",      1,       low);
        name_bits("phia",      1,       low);
        name_bits("phik",      1,       low);
        name_bits("phic",      1,       low);
        name_bits("phir",      1,       low);
        name_bits("phin",      1,       low);
        name_bits("drain_gnd", ROWS,    low);
        name_bits("drain_ref", ROWS,    low);
        name_bits("drain_off", ROWS,    low);
        name_bits("sel",       ROWS,    low);
        name_bits("rst_low",   ROWS,    low);
        name_bits("rst_high",  ROWS,    low);
        if (low != BITS) $fatal(1, "reset_tb: %0d output bits named, not %0d", low, BITS);
    end

    task automatic check();
        checks++;
        if (!$isunknown(outputs)) return;
        for (int i = 0; i < BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown[i]) $display("%12.1f ns  %s is %b", $realtime, names[i], outputs[i]);
                unknown[i] = 1'b1;
            end
    endtask

    // Checks begin at the first clock edge that finds the reset asserted
    always @(clk) if (rst_n === 1'b0) armed = 1'b1;

    always @(clk) begin
        #(SETTLE);
        if (armed) check();
    end

    // -----------------------------------------------------------------------
    // Scenario
    // -----------------------------------------------------------------------

    task automatic at(realtime when);
        #(when - $realtime);
    endtask

    initial begin
        // Reset from unknown, with the inputs unknown and then toggling
        at(30);          rst_n = 1'b0;
        at(1_240);       start = 1'b0;
        at(1_350);       lin   = 1'b1;
        at(1_470);       mode  = 1'b1;
        at(1_690);       start = 1'b1;
        at(1_810);       lin   = 1'b0;
        at(1_930);       mode  = 1'b0;
        at(2_160);       start = 1'b0;
        at(2_380);       start = 1'b1;
        at(2_510);       lin   = 1'b1;
        at(2_620);       mode  = 1'b1;
        at(2_840);       start = 1'b0;
        at(2_950);       lin   = 1'b0;
        at(3_070);       mode  = 1'b0;

        // Reset pass and two readout frames
        at(4_030);       rst_n = 1'b1;
        at(5_037);       start = 1'b1;
        at(6_012);       start = 1'b0;
        at(250_043);     start = 1'b1;
        at(400_071);     start = 1'b0;

        // Two test passes
        at(500_023);     mode  = 1'b1;
        at(510_061);     start = 1'b1;
        at(545_083);     start = 1'b0;
        at(580_019);     mode  = 1'b0;

        // Linear reset pass and two frames, then two linear test passes
        at(600_019);     lin   = 1'b1;
        at(610_041);     start = 1'b1;
        at(611_013);     start = 1'b0;
        at(1_100_043);   start = 1'b1;
        at(1_300_071);   start = 1'b0;
        at(1_580_019);   mode  = 1'b1;
        at(1_590_041);   start = 1'b1;
        at(1_680_077);   start = 1'b0;
        at(1_760_019);   mode  = 1'b0;
                         lin   = 1'b0;
        at(1_770_000);

        finished = 1'b1;
        $finish;
    end

    initial begin
        #(WATCHDOG);
        $display("watchdog: the scenario did not end by %0.1f ns", $realtime);
        $finish;
    end

    // A run that stops early has not shown any bit known to its end
    final begin
        if (!finished || checks == 0) begin
            $display("the run stopped before the end of its scenario, after %0d checks", checks);
            unknown = '1;
        end
        $display("unknown_outputs = %0d", $countones(unknown));
    end

endmodule

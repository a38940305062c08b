// ---------------------------------------------------------------------------
// sequencer_tb.sv    self-checking testbench of the sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int      ROWS     = 16;
    localparam int      TICKS    = 100;
    localparam realtime SETTLE   = 5;          // compare this long after each edge
    localparam realtime WATCHDOG = 6_000_000;
    localparam int      SHOWN    = 12;         // failures printed in full

    // Passes the scenario below must run, counted on the model's outputs
    localparam int      TEST_PASSES   = 12;
    localparam int      LINEAR_PASSES = 7;
    localparam int      WINDOWS       = 269;
    localparam int      HIGH_GAINS    = 67;

    // Shortest VALID window in clocks (4.8 us)
    localparam int      WINDOW_CLOCKS = 48;

    logic clk = 1'b0, rst_n = 1'b0, mode = 1'b0, lin = 1'b0, start = 1'b0;

    logic [ROWS-1:0] rst_high, rst_low, sel, drain_off, drain_ref, drain_gnd;
    logic            phin, phir, phic, phik, phia, phix, linear, tsel0, tsel1, ten, valid, gain;

    logic [ROWS-1:0] expected_rst_high, expected_rst_low, expected_sel;
    logic [ROWS-1:0] expected_drain_off, expected_drain_ref, expected_drain_gnd;
    logic            expected_phin, expected_phir, expected_phic, expected_phik, expected_phia, expected_phix;
    logic            expected_linear, expected_tsel0, expected_tsel1, expected_ten, expected_valid, expected_gain;

    sequencer #(.ROWS(ROWS), .TICKS(TICKS)) dut (
        .clk, .rst_n, .mode, .lin, .start, .rst_high, .rst_low, .sel, .drain_off, .drain_ref, .drain_gnd,
        .phin, .phir, .phic, .phik, .phia, .phix, .linear, .tsel0, .tsel1, .ten, .valid, .gain
    );

    row_timing #(.ROWS(ROWS), .TICKS(TICKS)) model (
        .clk, .rst_n, .mode, .lin, .start,
        .rst_high  (expected_rst_high),
        .rst_low   (expected_rst_low),
        .sel       (expected_sel),
        .drain_off (expected_drain_off),
        .drain_ref (expected_drain_ref),
        .drain_gnd (expected_drain_gnd),
        .phin      (expected_phin),
        .phir      (expected_phir),
        .phic      (expected_phic),
        .phik      (expected_phik),
        .phia      (expected_phia),
        .phix      (expected_phix),
        .linear    (expected_linear),
        .tsel0     (expected_tsel0),
        .tsel1     (expected_tsel1),
        .ten       (expected_ten),
        .valid     (expected_valid),
        .gain      (expected_gain)
    );

    initial begin
        #50;
        forever #50 clk = ~clk;
    end

    // -----------------------------------------------------------------------
    // Counting
    // -----------------------------------------------------------------------

    int failures      = 0;
    int mismatches    = 0;
    int violations    = 0;
    int instants      = 0;
    int test_passes   = 0;
    int linear_passes = 0;
    int windows       = 0;
    int high_gains    = 0;
    bit finished      = 1'b0;

    task automatic show(string kind, string what);
        if (mismatches + violations < SHOWN)
            $display("%12.1f ns  %-9s %s", $realtime, kind, what);
    endtask

    task automatic compare_bit(string name, logic got, logic expected);
        if (got !== expected) begin
            show("mismatch", $sformatf("%s expected %b, got %b", name, expected, got));
            mismatches++;
        end
    endtask

    task automatic compare_lines(string name, logic [ROWS-1:0] got, logic [ROWS-1:0] expected);
        if (got !== expected)
            for (int i = 0; i < ROWS; i++)
                compare_bit($sformatf("%s[%0d]", name, i), got[i], expected[i]);
    endtask

    task automatic violate(string what);
        show("rule", what);
        violations++;
    endtask

    always @(posedge expected_ten)    test_passes++;
    always @(posedge expected_linear) linear_passes++;
    always @(posedge expected_valid)  windows++;
    always @(posedge expected_gain)   high_gains++;

    // -----------------------------------------------------------------------
    // Comparison with the model
    // -----------------------------------------------------------------------

    task automatic compare_all();
        instants++;
        compare_lines("rst_high",  rst_high,  expected_rst_high);
        compare_lines("rst_low",   rst_low,   expected_rst_low);
        compare_lines("sel",       sel,       expected_sel);
        compare_lines("drain_off", drain_off, expected_drain_off);
        compare_lines("drain_ref", drain_ref, expected_drain_ref);
        compare_lines("drain_gnd", drain_gnd, expected_drain_gnd);
        compare_bit("phin",   phin,   expected_phin);
        compare_bit("phir",   phir,   expected_phir);
        compare_bit("phic",   phic,   expected_phic);
        compare_bit("phik",   phik,   expected_phik);
        compare_bit("phia",   phia,   expected_phia);
        compare_bit("phix",   phix,   expected_phix);
        compare_bit("linear", linear, expected_linear);
        compare_bit("tsel0",  tsel0,  expected_tsel0);
        compare_bit("tsel1",  tsel1,  expected_tsel1);
        compare_bit("ten",    ten,    expected_ten);
        compare_bit("valid",  valid,  expected_valid);
        compare_bit("gain",   gain,   expected_gain);

        if (phic === 1'b1 && phia === 1'b1) violate("phic and phia closed together");
        if (phik === 1'b1 && phix === 1'b1) violate("phik and phix closed together");
        if (gain === 1'b1 && !(valid === 1'b1 && linear === 1'b1)) violate("gain high outside a linear VALID window");
        if (rst_low !== '0 && !(linear === 1'b1 && ten === 1'b0))
            violate($sformatf("rst_low %b high outside a linear reset or readout pass", rst_low));
        if ((rst_low & rst_high) !== '0)
            violate($sformatf("rst_low and rst_high high together on %b", rst_low & rst_high));
    endtask

    // -----------------------------------------------------------------------
    // Rules at each edge
    // -----------------------------------------------------------------------
    // In lin-log passes a sample is an opening of PHIR or PHIN, or of PHIC
    // with PHIR open. At edges 1 and 2 of a lin-log test row the row timing
    // itself moves the sampling switches together with RST and RDR, so there
    // only samples are held clear of row-line edges, and of those of every
    // row. Around linear passes no phase may move on an edge that moves a row
    // line. Row lines move only on rising edges and PHIA and PHIX only on
    // falling ones.

    int              history = 0;
    logic [ROWS-1:0] rst_before, low_before, sel_before, off_before, ref_before, gnd_before, off_two_before;
    logic            phin_before, phir_before, phic_before, phik_before, phia_before, phix_before;
    logic            valid_before, linear_before;
    int              valid_clocks, invalid_clocks;

    function automatic logic [6*ROWS-1:0] row_lines();
        return {rst_high, rst_low, sel, drain_off, drain_ref, drain_gnd};
    endfunction

    logic [6*ROWS-1:0] lines_at_rise;

    task automatic check_rules();
        logic [ROWS-1:0] moved;
        bit              sample, phase_moved;

        for (int i = 0; i < ROWS; i++) begin
            if (drain_ref[i] && drain_gnd[i])
                violate($sformatf("drain_ref[%0d] and drain_gnd[%0d] high together", i, i));
            if ((drain_ref[i] || drain_gnd[i]) && !drain_off[i])
                violate($sformatf("drain %0d on REFBUS or ground with its VDD switch closed", i));
            if (history >= 2 && (ref_before[i] || gnd_before[i]) && !(off_two_before[i] && drain_off[i]))
                violate($sformatf("drain %0d without a dead clock around REFBUS or ground", i));
            if (history >= 1 && ((rst_high[i] && low_before[i]) || (rst_low[i] && rst_before[i])))
                violate($sformatf("RST %0d between VDD and VSS without a dead clock", i));
        end

        if (history >= 1) begin
            sample      = (phir_before && !phir) || (phin_before && !phin) || (phic_before && !phic && !phir);
            phase_moved = phin !== phin_before || phir !== phir_before || phic !== phic_before || phik !== phik_before;
            moved       = (rst_high ^ rst_before) | (rst_low ^ low_before) | (sel ^ sel_before)
                        | (drain_off ^ off_before) | (drain_ref ^ ref_before) | (drain_gnd ^ gnd_before);
            if (sample && moved != '0)
                violate($sformatf("sample on the edge that moves row lines %b", moved));
            if ((linear || linear_before) && phase_moved && moved != '0)
                violate($sformatf("phase moves on the edge that moves row lines %b in a linear pass", moved));
            if (phia !== phia_before || phix !== phix_before)
                violate("phia or phix moves on a rising edge");

            // VALID windows and the gaps around them
            if (valid && !valid_before && invalid_clocks < 1)
                violate("VALID low for less than a clock between windows");
            if (!valid && valid_before && valid_clocks < WINDOW_CLOCKS)
                violate($sformatf("VALID window of %0d clocks", valid_clocks));
            if (phir && !phir_before && (valid || valid_before))
                violate("VALID not low a clock before PHIR closes");
        end

        valid_clocks   = valid ? valid_clocks + 1 : 0;
        invalid_clocks = valid ? 0 : invalid_clocks + 1;
        lines_at_rise  = row_lines();
        off_two_before = off_before;
        rst_before     = rst_high;
        low_before     = rst_low;
        sel_before     = sel;
        off_before     = drain_off;
        ref_before     = drain_ref;
        gnd_before     = drain_gnd;
        phin_before    = phin;
        phir_before    = phir;
        phic_before    = phic;
        phik_before    = phik;
        valid_before   = valid;
        linear_before  = linear;
        history++;
    endtask

    task automatic check_falling_rules();
        if (history >= 1 && row_lines() !== lines_at_rise)
            violate("row lines move on a falling edge");
        phia_before = phia;
        phix_before = phix;
    endtask

    always @(posedge clk) begin
        #(SETTLE);
        compare_all();
        if (rst_n) check_rules();
        else       history = 0;
    end

    always @(negedge clk) begin
        #(SETTLE);
        compare_all();
        if (rst_n) check_falling_rules();
    end

    // Outputs go idle at once, not at the next edge. A window cut short by
    // the reset is not counted.
    always @(negedge rst_n) begin
        history        = 0;
        valid_clocks   = 0;
        invalid_clocks = 1;
        #1;
        compare_all();
    end

    // -----------------------------------------------------------------------
    // Scenario
    // -----------------------------------------------------------------------
    // Rising edges fall on whole multiples of 100 ns. Inputs move at least
    // 10 ns away from them, so the synchronisers never see a change at an edge.
    // A pass starts 300 ns to 400 ns after START rises, and START is read two
    // edges before the edge that decides on another frame.

    task automatic at(realtime when);
        #(when - $realtime);
    endtask

    initial begin
        at(1_030);       rst_n = 1'b1;

        // Reset pass and two readout frames
        at(5_037);       start = 1'b1;
        at(6_012);       start = 1'b0;
        at(250_043);     start = 1'b1;
        at(400_071);     start = 1'b0;

        // Test pass
        at(500_023);     mode  = 1'b1;
        at(510_061);     start = 1'b1;
        at(511_017);     start = 1'b0;
        at(545_033);     mode  = 1'b0;

        // Two test passes with START held
        at(560_029);     mode  = 1'b1;
        at(570_047);     start = 1'b1;
        at(615_083);     start = 1'b0;
        at(640_019);     mode  = 1'b0;

        // Back to normal mode. START is first sampled high at edge 49 of the
        // last readout row, so a second frame follows, and is first sampled
        // low at edge 49 of that frame's last row, so it is the last.
        at(700_037);     start = 1'b1;
        at(700_911);     start = 1'b0;
        at(1_015_143);   start = 1'b1;
        at(1_175_143);   start = 1'b0;

        // Test pass, then a reset pass as MODE falls with START held
        at(1_190_021);   mode  = 1'b1;
        at(1_200_053);   start = 1'b1;
        at(1_215_047);   mode  = 1'b0;
        at(1_290_069);   start = 1'b0;

        // Reset in a readout row, inputs moving
        at(1_600_043);   start = 1'b1;
        at(1_601_029);   start = 1'b0;
        at(1_800_077);   rst_n = 1'b0;
        at(1_800_531);   start = 1'b1;
        at(1_800_862);   mode  = 1'b1;
        at(1_801_313);   start = 1'b0;
        at(1_802_288);   mode  = 1'b0;
        at(1_803_029);   rst_n = 1'b1;
        at(1_810_037);   start = 1'b1;
        at(1_811_003);   start = 1'b0;

        // Reset in a test row
        at(2_150_011);   mode  = 1'b1;
        at(2_160_047);   start = 1'b1;
        at(2_160_613);   start = 1'b0;
        at(2_161_589);   rst_n = 1'b0;
        at(2_162_033);   rst_n = 1'b1;
        at(2_170_041);   start = 1'b1;
        at(2_170_977);   start = 1'b0;
        at(2_210_057);   mode  = 1'b0;

        // Linear reset pass and two frames. LIN falls during the reset pass,
        // which stays linear. The pass starts at 2_240_400, so the frames'
        // last rows decide at 2_868_000 and 3_188_000.
        at(2_230_023);   lin   = 1'b1;
        at(2_240_041);   start = 1'b1;
        at(2_241_013);   start = 1'b0;
        at(2_300_029);   lin   = 1'b0;
        at(2_700_043);   start = 1'b1;
        at(2_900_071);   start = 1'b0;

        // A lin-log reset pass and frame on the edge after the last linear
        // frame ends, then a linear reset pass and frame on the edge after
        // that frame ends (its last row decides at 3_515_500)
        at(3_190_037);   start = 1'b1;
        at(3_201_013);   start = 1'b0;
        at(3_400_019);   lin   = 1'b1;
        at(3_517_041);   start = 1'b1;
        at(3_521_077);   start = 1'b0;
        at(4_100_023);   lin   = 1'b0;

        // Lin-log, linear and lin-log test passes with START held
        at(4_170_019);   mode  = 1'b1;
        at(4_180_041);   start = 1'b1;
        at(4_195_023);   lin   = 1'b1;
        at(4_250_029);   lin   = 1'b0;
        at(4_300_071);   start = 1'b0;
        at(4_330_019);   mode  = 1'b0;

        // Linear test pass from rest
        at(4_340_019);   mode  = 1'b1;
                         lin   = 1'b1;
        at(4_350_047);   start = 1'b1;
        at(4_351_013);   start = 1'b0;
        at(4_440_019);   mode  = 1'b0;

        // Reset in the high-gain window of a linear readout row, inputs moving
        at(4_450_041);   start = 1'b1;
        at(4_451_007);   start = 1'b0;
        at(4_840_077);   rst_n = 1'b0;
        at(4_840_531);   start = 1'b1;
        at(4_840_862);   mode  = 1'b1;
        at(4_841_101);   lin   = 1'b0;
        at(4_841_313);   start = 1'b0;
        at(4_842_288);   mode  = 1'b0;
        at(4_842_517);   lin   = 1'b1;
        at(4_843_029);   rst_n = 1'b1;

        // Reset in the high-gain window of a linear test row, then a whole
        // linear test pass
        at(4_850_011);   mode  = 1'b1;
        at(4_860_047);   start = 1'b1;
        at(4_860_613);   start = 1'b0;
        at(4_912_389);   rst_n = 1'b0;
        at(4_913_033);   rst_n = 1'b1;
        at(4_920_041);   start = 1'b1;
        at(4_920_977);   start = 1'b0;
        at(5_010_057);   mode  = 1'b0;
                         lin   = 1'b0;
        at(5_020_000);

        if (test_passes != TEST_PASSES || linear_passes != LINEAR_PASSES
                || windows != WINDOWS || high_gains != HIGH_GAINS) begin
            $display("scenario ran %0d test passes, %0d linear passes, %0d VALID and %0d GAIN windows in the model, not %0d, %0d, %0d and %0d",
                     test_passes, linear_passes, windows, high_gains,
                     TEST_PASSES, LINEAR_PASSES, WINDOWS, HIGH_GAINS);
            failures++;
        end
        finished = 1'b1;
        $finish;
    end

    initial begin
        #(WATCHDOG);
        $display("watchdog: the scenario did not end by %0.1f ns", $realtime);
        $finish;
    end

    final begin
        if (!finished) begin
            $display("the run stopped before the end of its scenario");
            failures++;
        end
        failures += mismatches + violations;
        $display("compared %0d instants, %0d mismatching bits, %0d rule violations",
                 instants, mismatches, violations);
        $display("failures = %0d", failures);
    end

endmodule

// ---------------------------------------------------------------------------
// sequencer_tb.sv    self-checking testbench of the sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int      ROWS     = 16;
    localparam int      TICKS    = 100;
    localparam realtime SETTLE   = 5;          // compare this long after each edge
    localparam realtime WATCHDOG = 3_000_000;
    localparam int      SHOWN    = 12;         // failures printed in full

    // Passes the scenario below must run, counted on the model's outputs
    localparam int      TEST_PASSES  = 6;
    localparam int      SAMPLED_ROWS = 115;

    logic clk = 1'b0, rst_n = 1'b0, mode = 1'b0, start = 1'b0;

    logic [ROWS-1:0] rst_high, sel, drain_off, drain_ref, drain_gnd;
    logic            phin, phir, phic, phia, tsel0, tsel1, ten, valid;

    logic [ROWS-1:0] expected_rst_high, expected_sel, expected_drain_off, expected_drain_ref, expected_drain_gnd;
    logic            expected_phin, expected_phir, expected_phic, expected_phia;
    logic            expected_tsel0, expected_tsel1, expected_ten, expected_valid;

    sequencer #(.ROWS(ROWS), .TICKS(TICKS)) dut (
        .clk, .rst_n, .mode, .start, .rst_high, .sel, .drain_off, .drain_ref, .drain_gnd,
        .phin, .phir, .phic, .phia, .tsel0, .tsel1, .ten, .valid
    );

    row_timing #(.ROWS(ROWS), .TICKS(TICKS)) model (
        .clk, .rst_n, .mode, .start,
        .rst_high  (expected_rst_high),
        .sel       (expected_sel),
        .drain_off (expected_drain_off),
        .drain_ref (expected_drain_ref),
        .drain_gnd (expected_drain_gnd),
        .phin      (expected_phin),
        .phir      (expected_phir),
        .phic      (expected_phic),
        .phia      (expected_phia),
        .tsel0     (expected_tsel0),
        .tsel1     (expected_tsel1),
        .ten       (expected_ten),
        .valid     (expected_valid)
    );

    initial begin
        #50;
        forever #50 clk = ~clk;
    end

    // -----------------------------------------------------------------------
    // Counting
    // -----------------------------------------------------------------------

    int failures     = 0;
    int mismatches   = 0;
    int violations   = 0;
    int instants     = 0;
    int test_passes  = 0;
    int sampled_rows = 0;
    bit finished     = 1'b0;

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

    always @(posedge expected_ten)   test_passes++;
    always @(posedge expected_valid) sampled_rows++;

    // -----------------------------------------------------------------------
    // Comparison with the model
    // -----------------------------------------------------------------------

    task automatic compare_all();
        instants++;
        compare_lines("rst_high",  rst_high,  expected_rst_high);
        compare_lines("sel",       sel,       expected_sel);
        compare_lines("drain_off", drain_off, expected_drain_off);
        compare_lines("drain_ref", drain_ref, expected_drain_ref);
        compare_lines("drain_gnd", drain_gnd, expected_drain_gnd);
        compare_bit("phin",  phin,  expected_phin);
        compare_bit("phir",  phir,  expected_phir);
        compare_bit("phic",  phic,  expected_phic);
        compare_bit("phia",  phia,  expected_phia);
        compare_bit("tsel0", tsel0, expected_tsel0);
        compare_bit("tsel1", tsel1, expected_tsel1);
        compare_bit("ten",   ten,   expected_ten);
        compare_bit("valid", valid, expected_valid);

        if (phic === 1'b1 && phia === 1'b1) violate("phic and phia closed together");
    endtask

    // -----------------------------------------------------------------------
    // Rules at each rising edge
    // -----------------------------------------------------------------------
    // A sample is an opening of PHIR or PHIN, or of PHIC with PHIR open. At
    // edges 1 and 2 of a test row the row timing itself moves the sampling
    // switches together with RST and RDR, so only samples are held clear of
    // row-line edges, and of those of every row.

    int              history = 0;
    logic [ROWS-1:0] rst_before, sel_before, off_before, ref_before, gnd_before, off_two_before;
    logic            phin_before, phir_before, phic_before;

    task automatic check_rules();
        logic [ROWS-1:0] moved;
        bit              sample;

        for (int i = 0; i < ROWS; i++) begin
            if (drain_ref[i] && drain_gnd[i])
                violate($sformatf("drain_ref[%0d] and drain_gnd[%0d] high together", i, i));
            if ((drain_ref[i] || drain_gnd[i]) && !drain_off[i])
                violate($sformatf("drain %0d on REFBUS or ground with its VDD switch closed", i));
            if (history >= 2 && (ref_before[i] || gnd_before[i]) && !(off_two_before[i] && drain_off[i]))
                violate($sformatf("drain %0d without a dead clock around REFBUS or ground", i));
        end

        if (history >= 1) begin
            sample = (phir_before && !phir) || (phin_before && !phin) || (phic_before && !phic && !phir);
            moved  = (rst_high ^ rst_before) | (sel ^ sel_before) | (drain_off ^ off_before)
                   | (drain_ref ^ ref_before) | (drain_gnd ^ gnd_before);
            if (sample && moved != '0)
                violate($sformatf("sample on the edge that moves row lines %b", moved));
        end

        if ($countones(sel) > 2) violate($sformatf("sel %b has more than two rows", sel));

        off_two_before = off_before;
        rst_before     = rst_high;
        sel_before     = sel;
        off_before     = drain_off;
        ref_before     = drain_ref;
        gnd_before     = drain_gnd;
        phin_before    = phin;
        phir_before    = phir;
        phic_before    = phic;
        history++;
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
    end

    // Outputs go idle at once, not at the next edge
    always @(negedge rst_n) begin
        history = 0;
        #1;
        compare_all();
    end

    // -----------------------------------------------------------------------
    // Scenario
    // -----------------------------------------------------------------------
    // Rising edges fall on whole multiples of 100 ns. Inputs move at least
    // 10 ns away from them, so the synchronisers never see a change at an edge.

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
        at(2_220_000);

        if (test_passes != TEST_PASSES || sampled_rows != SAMPLED_ROWS) begin
            $display("scenario ran %0d test passes and %0d sampled rows in the model, not %0d and %0d",
                     test_passes, sampled_rows, TEST_PASSES, SAMPLED_ROWS);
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

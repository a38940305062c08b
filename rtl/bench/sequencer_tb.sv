// ---------------------------------------------------------------------------
// sequencer_tb.sv    self-checking testbench of the sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int      ROWS     = 16;
    localparam int      TICKS    = 100;
    localparam int      COLUMNS  = 16;
    localparam realtime HALF     = 12.5;       // half a clock of 40 MHz
    localparam realtime STEP     = 100;
    localparam realtime SETTLE   = 5;          // compare this long after each edge
    localparam realtime WATCHDOG = 6_000_000;
    localparam int      SHOWN    = 12;         // failures printed in full

    // Passes the scenario below must run, counted on the model's outputs
    localparam int      TEST_PASSES   = 12;
    localparam int      LINEAR_PASSES = 7;
    localparam int      WINDOWS       = 269;
    localparam int      HIGH_GAINS    = 67;

    // Conversion windows run to their end and codes checked, on the outputs
    localparam int      ADC_WINDOWS   = 266;
    localparam int      CODES         = 4289;

    // Shortest VALID window in steps (4.8 us)
    localparam int      WINDOW_STEPS  = 48;

    logic clk = 1'b0, rst_n = 1'bx, mode = 1'b0, lin = 1'b0, start = 1'b0, comp = 1'bx;

    logic [ROWS-1:0]    rst_high, rst_low, sel, drain_off, drain_ref, drain_gnd;
    logic               phin, phir, phic, phik, phia, phix, linear, tsel0, tsel1, ten, valid, gain;
    logic [COLUMNS-1:0] colsel;
    logic               bus_even, bus_odd, adc_on, samp, park, compclk, dvalid;
    logic [9:0]         bits, dout;
    logic [3:0]         colidx;

    logic [ROWS-1:0]    expected_rst_high, expected_rst_low, expected_sel;
    logic [ROWS-1:0]    expected_drain_off, expected_drain_ref, expected_drain_gnd;
    logic               expected_phin, expected_phir, expected_phic, expected_phik, expected_phia, expected_phix;
    logic               expected_linear, expected_tsel0, expected_tsel1, expected_ten, expected_valid, expected_gain;
    logic [COLUMNS-1:0] expected_colsel;
    logic               expected_bus_even, expected_bus_odd, expected_adc_on, expected_samp, expected_park;
    logic               expected_compclk, expected_dvalid;
    logic [9:0]         expected_bits, expected_dout;
    logic [3:0]         expected_colidx;

    sequencer #(.ROWS(ROWS), .TICKS(TICKS), .COLUMNS(COLUMNS)) dut (
        .clk, .rst_n, .mode, .lin, .start, .comp,
        .rst_high, .rst_low, .sel, .drain_off, .drain_ref, .drain_gnd,
        .phin, .phir, .phic, .phik, .phia, .phix, .linear, .tsel0, .tsel1, .ten, .valid, .gain,
        .colsel, .bus_even, .bus_odd, .adc_on, .samp, .park, .bits, .compclk, .dout, .dvalid, .colidx
    );

    row_timing #(.ROWS(ROWS), .TICKS(TICKS), .COLUMNS(COLUMNS)) model (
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
        .gain      (expected_gain),
        .colsel    (expected_colsel),
        .bus_even  (expected_bus_even),
        .bus_odd   (expected_bus_odd),
        .adc_on    (expected_adc_on),
        .samp      (expected_samp),
        .park      (expected_park),
        .bits      (expected_bits),
        .compclk   (expected_compclk),
        .dout      (expected_dout),
        .dvalid    (expected_dvalid),
        .colidx    (expected_colidx)
    );

    // Same phase as the benches' digital clock, rising at 12.5 ns + k 25 ns
    initial forever #(HALF) clk = ~clk;

    // -----------------------------------------------------------------------
    // Columns, buses, buffer, DAC and comparator
    // -----------------------------------------------------------------------
    // Each column presents the model's code for it in the current window. A
    // bus holds the level of its one connected column and keeps it when none
    // is connected; two at once leave it unknown (-1). The buffer follows the
    // bus that the pair hands it, the DAC holds the buffer's level when SAMP
    // falls, and the comparator decides 6 ns after COMPCLK rises on the trial
    // code that BITS then hold. Its output is unknown while it resets, so a
    // decision taken at any other edge shows as a wrong code.

    int bus_level [2] = '{-1, -1};
    int ain           = -1;
    int held          = -1;

    function automatic int column_level(int column);
        return model.column_code(model.window_number, column);
    endfunction

    always @(colsel, bus_even, bus_odd) begin
        for (int bus = 0; bus < 2; bus++) begin
            int connected, level;
            connected = 0;
            level     = -1;
            for (int column = bus; column < COLUMNS; column += 2)
                if (colsel[column] === 1'b1) begin
                    connected++;
                    level = column_level(column);
                end else if (colsel[column] !== 1'b0) begin
                    connected += 2;
                end
            if (connected == 1)     bus_level[bus] = level;
            else if (connected > 1) bus_level[bus] = -1;
        end
        if (bus_even === 1'b1 && bus_odd === 1'b1) ain = -1;
        else if (bus_even === 1'b1)               ain = bus_level[0];
        else if (bus_odd === 1'b1)                ain = bus_level[1];
        else if (bus_even !== 1'b0 || bus_odd !== 1'b0) ain = -1;
    end

    always @(negedge samp) held = ain;

    always @(posedge compclk) begin
        logic [9:0] trial;
        trial = bits;
        comp <= #6 held < 0 || $isunknown(trial) ? 1'bx : trial > held;
    end

    always @(negedge compclk) comp <= #2 1'bx;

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
    int adc_windows   = 0;
    int codes         = 0;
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
            for (int i = 0; i < $bits(got); i++)
                compare_bit($sformatf("%s[%0d]", name, i), got[i], expected[i]);
    endtask

    task automatic compare_word(string name, logic [15:0] got, logic [15:0] expected);
        if (got !== expected) begin
            show("mismatch", $sformatf("%s expected %0d, got %0d", name, expected, got));
            mismatches++;
        end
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

    wire [6*ROWS+COLUMNS+42:0] outputs = {
        rst_high, rst_low, sel, drain_off, drain_ref, drain_gnd, colsel,
        phin, phir, phic, phik, phia, phix, linear, tsel0, tsel1, ten, valid, gain,
        bus_even, bus_odd, adc_on, samp, park, compclk, dvalid, bits, dout, colidx};
    wire [6*ROWS+COLUMNS+42:0] expected = {
        expected_rst_high, expected_rst_low, expected_sel, expected_drain_off, expected_drain_ref,
        expected_drain_gnd, expected_colsel, expected_phin, expected_phir, expected_phic, expected_phik,
        expected_phia, expected_phix, expected_linear, expected_tsel0, expected_tsel1, expected_ten,
        expected_valid, expected_gain, expected_bus_even, expected_bus_odd, expected_adc_on,
        expected_samp, expected_park, expected_compclk, expected_dvalid, expected_bits, expected_dout,
        expected_colidx};

    task automatic compare_all();
        instants++;
        if (outputs !== expected) compare_each();
        check_phases();
    endtask

    task automatic compare_each();
        compare_lines("rst_high",  rst_high,  expected_rst_high);
        compare_lines("rst_low",   rst_low,   expected_rst_low);
        compare_lines("sel",       sel,       expected_sel);
        compare_lines("drain_off", drain_off, expected_drain_off);
        compare_lines("drain_ref", drain_ref, expected_drain_ref);
        compare_lines("drain_gnd", drain_gnd, expected_drain_gnd);
        compare_bit("phin",     phin,     expected_phin);
        compare_bit("phir",     phir,     expected_phir);
        compare_bit("phic",     phic,     expected_phic);
        compare_bit("phik",     phik,     expected_phik);
        compare_bit("phia",     phia,     expected_phia);
        compare_bit("phix",     phix,     expected_phix);
        compare_bit("linear",   linear,   expected_linear);
        compare_bit("tsel0",    tsel0,    expected_tsel0);
        compare_bit("tsel1",    tsel1,    expected_tsel1);
        compare_bit("ten",      ten,      expected_ten);
        compare_bit("valid",    valid,    expected_valid);
        compare_bit("gain",     gain,     expected_gain);
        compare_lines("colsel",    colsel,    expected_colsel);
        compare_bit("bus_even", bus_even, expected_bus_even);
        compare_bit("bus_odd",  bus_odd,  expected_bus_odd);
        compare_bit("adc_on",   adc_on,   expected_adc_on);
        compare_bit("samp",     samp,     expected_samp);
        compare_bit("park",     park,     expected_park);
        compare_bit("compclk",  compclk,  expected_compclk);
        compare_bit("dvalid",   dvalid,   expected_dvalid);
        compare_word("bits",    16'(bits),   16'(expected_bits));
        compare_word("dout",    16'(dout),   16'(expected_dout));
        compare_word("colidx",  16'(colidx), 16'(expected_colidx));
    endtask

    task automatic check_phases();
        if (phic === 1'b1 && phia === 1'b1) violate("phic and phia closed together");
        if (phik === 1'b1 && phix === 1'b1) violate("phik and phix closed together");
        if (gain === 1'b1 && !(valid === 1'b1 && linear === 1'b1)) violate("gain high outside a linear VALID window");
        if (rst_low !== '0 && !(linear === 1'b1 && ten === 1'b0))
            violate($sformatf("rst_low %b high outside a linear reset or readout pass", rst_low));
        if ((rst_low & rst_high) !== '0)
            violate($sformatf("rst_low and rst_high high together on %b", rst_low & rst_high));
    endtask

    task automatic compare_falling();
        instants++;
        compare_lines("colsel",   colsel,   expected_colsel);
        compare_bit("bus_even", bus_even, expected_bus_even);
        compare_bit("bus_odd",  bus_odd,  expected_bus_odd);
        compare_bit("compclk",  compclk,  expected_compclk);
    endtask

    // -----------------------------------------------------------------------
    // Rules at each step
    // -----------------------------------------------------------------------
    // In lin-log passes a sample is an opening of PHIR or PHIN, or of PHIC
    // with PHIR open. At steps 1 and 2 of a lin-log test row the row timing
    // itself moves the sampling switches together with RST and RDR, so there
    // only samples are held clear of row-line edges, and of those of every
    // row. Around linear passes no phase may move on a step that moves a row
    // line.

    int              history = 0;
    logic [ROWS-1:0] rst_before, low_before, sel_before, off_before, ref_before, gnd_before, off_two_before;
    logic            phin_before, phir_before, phic_before, phik_before;
    logic            valid_before, linear_before;
    int              valid_steps, invalid_steps;

    task automatic check_rules();
        logic [ROWS-1:0] moved;
        bit              sample, phase_moved;

        for (int i = 0; i < ROWS; i++) begin
            if (drain_ref[i] && drain_gnd[i])
                violate($sformatf("drain_ref[%0d] and drain_gnd[%0d] high together", i, i));
            if ((drain_ref[i] || drain_gnd[i]) && !drain_off[i])
                violate($sformatf("drain %0d on REFBUS or ground with its VDD switch closed", i));
            if (history >= 2 && (ref_before[i] || gnd_before[i]) && !(off_two_before[i] && drain_off[i]))
                violate($sformatf("drain %0d without a dead step around REFBUS or ground", i));
            if (history >= 1 && ((rst_high[i] && low_before[i]) || (rst_low[i] && rst_before[i])))
                violate($sformatf("RST %0d between VDD and VSS without a dead step", i));
        end

        if (history >= 1) begin
            sample      = (phir_before && !phir) || (phin_before && !phin) || (phic_before && !phic && !phir);
            phase_moved = phin !== phin_before || phir !== phir_before || phic !== phic_before || phik !== phik_before;
            moved       = (rst_high ^ rst_before) | (rst_low ^ low_before) | (sel ^ sel_before)
                        | (drain_off ^ off_before) | (drain_ref ^ ref_before) | (drain_gnd ^ gnd_before);
            if (sample && moved != '0)
                violate($sformatf("sample on the step that moves row lines %b", moved));
            if ((linear || linear_before) && phase_moved && moved != '0)
                violate($sformatf("phase moves on the step that moves row lines %b in a linear pass", moved));

            // VALID windows and the gaps around them
            if (valid && !valid_before && invalid_steps < 1)
                violate("VALID low for less than a step between windows");
            if (!valid && valid_before && valid_steps < WINDOW_STEPS)
                violate($sformatf("VALID window of %0d steps", valid_steps));
            if (phir && !phir_before && (valid || valid_before))
                violate("VALID not low a step before PHIR closes");
        end

        valid_steps    = valid ? valid_steps + 1 : 0;
        invalid_steps  = valid ? 0 : invalid_steps + 1;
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

    // -----------------------------------------------------------------------
    // Rules at each edge
    // -----------------------------------------------------------------------
    // Rising edges are counted from the reset release, every fourth being a
    // step and the second after it a half step. Row lines and the phases
    // that the step registers move only on steps, PHIA, PHIX and the test
    // selects only on half steps, the ADC's rising-edge outputs only on
    // rising edges, and the column selects and bus pair only on falling
    // edges, never on an edge that moves a sampling phase or SAMP.

    int                  edges = 0;
    bit                  edges_known = 1'b0;
    logic [6*ROWS+7:0]   stepped_before;
    logic [3:0]          halved_before;
    logic [27:0]         adc_before;
    logic [COLUMNS+1:0]  scan_before;
    logic [6:0]          sampling_before;

    task automatic check_edge(bit rising, bit is_step, bit is_half);
        logic [6*ROWS+7:0]  stepped;
        logic [3:0]         halved;
        logic [27:0]        adc;
        logic [COLUMNS+1:0] scan;
        logic [6:0]         sampling;

        stepped  = {rst_high, rst_low, sel, drain_off, drain_ref, drain_gnd, phin, phir, phic, phik, valid, gain, linear, ten};
        halved   = {phia, phix, tsel1, tsel0};
        adc      = {adc_on, samp, park, bits, dout, dvalid, colidx};
        scan     = {colsel, bus_even, bus_odd};
        sampling = {phin, phir, phic, phik, phia, phix, samp};
        if (edges_known) begin
            if (stepped !== stepped_before && !is_step)
                violate("a row line or stepped phase moves off a step");
            if (halved !== halved_before && !is_half)
                violate("phia, phix or a test select moves off a half step");
            if (adc !== adc_before && !rising)
                violate("an ADC output moves on a falling edge");
            if (scan !== scan_before && rising)
                violate("a column select or bus pair moves on a rising edge");
            if (scan !== scan_before && sampling !== sampling_before)
                violate("a column select or bus pair moves with a sampling phase or SAMP");
        end
        stepped_before  = stepped;
        halved_before   = halved;
        adc_before      = adc;
        scan_before     = scan;
        sampling_before = sampling;
        edges_known     = 1'b1;
    endtask

    // -----------------------------------------------------------------------
    // Rules of the column scan and the codes
    // -----------------------------------------------------------------------
    // No column reaches a bus before the step after S2, at most one column is
    // on a bus, and a bus, like the bus pair, stays free for at least a clock
    // between two users. A window ends with exactly 16 codes, in column
    // order, each equal to the code its column presented, and GAIN shows
    // the window's gain as each code is handed over.

    realtime            s2_at = -1e9;
    realtime            column_off_at [2] = '{-1e9, -1e9};
    realtime            pair_off_at [2]   = '{-1e9, -1e9};
    logic [COLUMNS-1:0] colsel_before = '0;
    logic [1:0]         pair_before   = '0;
    bit                 in_window     = 1'b0;
    bit                 high_gain_window;
    int                 window_codes, window_of_codes;

    always @(negedge phin) s2_at = $realtime;

    localparam logic [COLUMNS-1:0] EVEN = {COLUMNS / 2{2'b01}};

    task automatic check_scan();
        logic [COLUMNS-1:0] rose, fell, on_even, on_odd;
        logic [1:0]         pair;

        if (colsel !== '0 && (phin !== 1'b0 || $realtime - s2_at < STEP))
            violate($sformatf("column select %b before the step after S2", colsel));
        pair = {bus_odd === 1'b1, bus_even === 1'b1};
        if (colsel === colsel_before && pair === pair_before)
            return;

        // Icarus miscounts $countones of an expression, so each bus gets a variable
        on_even = colsel & EVEN;
        on_odd  = colsel & ~EVEN;
        if ($countones(on_even) > 1 || $countones(on_odd) > 1)
            violate($sformatf("two columns on one bus, %b", colsel));
        if (pair == 2'b11)
            violate("both buses handed to the buffer");

        // Falls are taken first, so a select that moves over on one edge counts
        rose = colsel & ~colsel_before;
        fell = colsel_before & ~colsel;
        if ((fell & EVEN) != '0)  column_off_at[0] = $realtime;
        if ((fell & ~EVEN) != '0) column_off_at[1] = $realtime;
        if ((rose & EVEN) != '0 && $realtime - column_off_at[0] < 2 * HALF)
            violate($sformatf("column select %b on BUSE less than a clock after the one before", rose));
        if ((rose & ~EVEN) != '0 && $realtime - column_off_at[1] < 2 * HALF)
            violate($sformatf("column select %b on BUSO less than a clock after the one before", rose));

        for (int bus = 0; bus < 2; bus++)
            if (!pair[bus] && pair_before[bus])
                pair_off_at[bus] = $realtime;
        for (int bus = 0; bus < 2; bus++)
            if (pair[bus] && !pair_before[bus] && $realtime - pair_off_at[1 - bus] < 2 * HALF)
                violate("bus pair swapped without a dead clock");
        colsel_before = colsel;
        pair_before   = pair;
    endtask

    task automatic check_codes();
        if (adc_on === 1'b1 && !in_window) begin
            in_window        = 1'b1;
            window_codes     = 0;
            window_of_codes  = model.window_number;
            high_gain_window = model.window_lead == 24;
        end
        if (dvalid === 1'b1) begin
            codes++;
            if (!in_window)
                violate("a code outside a conversion window");
            else if (colidx !== 4'(window_codes))
                violate($sformatf("code %0d of the window for column %0d", window_codes, colidx));
            else if (dout !== model.column_code(window_of_codes, colidx))
                violate($sformatf("column %0d converted to %0d, not %0d", colidx, dout,
                                  model.column_code(window_of_codes, colidx)));
            if (gain !== high_gain_window)
                violate($sformatf("GAIN %b as column %0d hands over", gain, colidx));
            window_codes++;
        end
        if (adc_on !== 1'b1 && in_window) begin
            in_window = 1'b0;
            if (window_codes != COLUMNS)
                violate($sformatf("window of %0d codes", window_codes));
            else
                adc_windows++;
        end
    endtask

    always @(posedge clk) begin
        #(SETTLE);
        compare_all();
        if (rst_n) begin
            edges++;
            check_edge(1'b1, edges % 4 == 0, edges % 4 == 2);
            if (edges % 4 == 0) check_rules();
            check_scan();
            check_codes();
        end
    end

    // Only the falling-edge outputs are compared here, since check_edge holds
    // every other output still on a falling edge
    always @(negedge clk) begin
        #(SETTLE);
        compare_falling();
        if (rst_n) begin
            check_edge(1'b0, 1'b0, 1'b0);
            check_scan();
        end
    end

    // Outputs go idle at once, not at the next edge. A window cut short by
    // the reset is not counted.
    always @(negedge rst_n) begin
        history       = 0;
        valid_steps   = 0;
        invalid_steps = 1;
        edges         = 0;
        edges_known   = 1'b0;
        in_window     = 1'b0;
        #1;
        compare_all();
    end

    // -----------------------------------------------------------------------
    // Scenario
    // -----------------------------------------------------------------------
    // Rising edges fall at 12.5 ns + k 25 ns, and inputs move on whole
    // nanoseconds, so the synchronisers never see a change at an edge. A pass
    // starts 50 ns to 150 ns after START rises, at the first step after the
    // synchroniser hands START over, and the step that decides on another
    // frame reads START as sampled two clocks before it.

    task automatic at(realtime when);
        #(when - $realtime);
    endtask

    // RST_N leaves unknown at 1 ns, so every flop sees the reset's edge
    initial begin
        at(1);           rst_n = 1'b0;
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

        // Back to normal mode. START is first sampled high by the last clock
        // that the last readout row's deciding step reads, so a second frame
        // follows, and first sampled low by that clock in the second frame's
        // last row, so it is the last.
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
        // which stays linear. The pass starts at 2_240_112.5, so the frames'
        // last rows decide at 2_867_812.5 and 3_187_812.5.
        at(2_230_023);   lin   = 1'b1;
        at(2_240_041);   start = 1'b1;
        at(2_241_013);   start = 1'b0;
        at(2_300_029);   lin   = 1'b0;
        at(2_700_043);   start = 1'b1;
        at(2_900_071);   start = 1'b0;

        // A lin-log reset pass and frame on the step after the last linear
        // frame ends, then a linear reset pass and frame on the step after
        // that frame ends (its last row decides at 3_515_312.5)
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
                || windows != WINDOWS || high_gains != HIGH_GAINS
                || adc_windows != ADC_WINDOWS || codes != CODES) begin
            $display("scenario ran %0d test passes, %0d linear passes, %0d VALID and %0d GAIN windows in the model, not %0d, %0d, %0d and %0d",
                     test_passes, linear_passes, windows, high_gains,
                     TEST_PASSES, LINEAR_PASSES, WINDOWS, HIGH_GAINS);
            $display("scenario ran %0d whole conversion windows and %0d codes, not %0d and %0d",
                     adc_windows, codes, ADC_WINDOWS, CODES);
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
        $display("compared %0d instants, %0d mismatching bits, %0d rule violations, %0d codes",
                 instants, mismatches, violations, codes);
        $display("failures = %0d", failures);
    end

endmodule

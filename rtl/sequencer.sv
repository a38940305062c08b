// ---------------------------------------------------------------------------
// sequencer.sv    row and sampling sequencer of the dumrdr column
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter int ROWS         = 16,
    parameter int TICKS        = 100,
    parameter int LINEAR_TICKS = 200,
    parameter int COLUMNS      = 16
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic                       mode,
    input  logic                       lin,
    input  logic                       start,
    input  logic                       comp,
    output logic [ROWS-1:0]            rst_high,
    output logic [ROWS-1:0]            rst_low,
    output logic [ROWS-1:0]            sel,
    output logic [ROWS-1:0]            drain_off,
    output logic [ROWS-1:0]            drain_ref,
    output logic [ROWS-1:0]            drain_gnd,
    output logic                       phin,
    output logic                       phir,
    output logic                       phic,
    output logic                       phik,
    output logic                       phia,
    output logic                       phix,
    output logic                       linear,
    output logic                       tsel0,
    output logic                       tsel1,
    output logic                       ten,
    output logic                       valid,
    output logic                       gain,
    output logic [COLUMNS-1:0]         colsel,
    output logic                       bus_even,
    output logic                       bus_odd,
    output logic                       adc_on,
    output logic                       samp,
    output logic                       park,
    output logic [9:0]                 bits,
    output logic                       compclk,
    output logic [9:0]                 dout,
    output logic                       dvalid,
    output logic [$clog2(COLUMNS)-1:0] colidx
);

    // -----------------------------------------------------------------------
    // Lin-log row timing in steps of 100 ns
    // -----------------------------------------------------------------------
    // Every sample is taken one step before the row lines move.

    localparam logic [7:0] SAMPLE_SIGNAL    = 24;   // PHIR, PHIC open (S1)
    localparam logic [7:0] REFERENCE_START  = 25;   // RST to VDD, RDR leaves VDD
    localparam logic [7:0] SAMPLE_REFERENCE = 49;   // PHIN opens (S2)
    localparam logic [7:0] FLASH_START      = 50;   // RDR leaves REFBUS, SEL low
    localparam logic [7:0] SOFT_START       = 55;   // RDR leaves GND
    localparam logic [7:0] INTEGRATE_START  = 95;   // RST to VLOG
    localparam logic [7:0] VALID_END        = 99;   // VALID low, a step before PHIR closes

    // The next row is selected a step after this one is released, so its
    // follower's channel charge has 7 us to leave the sense node before S1.
    localparam logic [7:0] SELECT_NEXT      = 51;

    // A test pass runs the first three rows with test levels T1, T2, T3
    localparam int TEST_ROWS = 3;

    // -----------------------------------------------------------------------
    // Linear row timing in steps of 100 ns
    // -----------------------------------------------------------------------

    localparam logic [7:0] HOLD_START        = 25;   // RST leaves VSS
    localparam logic [7:0] RESET_START       = 26;   // RST to VDD, RDR leaves VDD
    localparam logic [7:0] LINEAR_FLASH      = 27;   // RDR to GND
    localparam logic [7:0] LINEAR_FLASH_END  = 31;   // RDR leaves GND
    localparam logic [7:0] LINEAR_SOFT_START = 32;   // RDR back at VDD
    localparam logic [7:0] SOFT_END          = 71;   // RST leaves VDD
    localparam logic [7:0] HOLD_END          = 72;   // RST to VSS, integration
    localparam logic [7:0] LINEAR_REFERENCE  = 75;   // PHIN opens (S2)
    localparam logic [7:0] RELEASE           = 76;   // SEL low, high-gain window
    localparam logic [7:0] LINEAR_NEXT       = 77;   // next row selected
    localparam logic [7:0] HIGH_GAIN_END     = 130;  // PHIK opens, PHIX closes half a step later
    localparam logic [7:0] LOW_GAIN_START    = 132;  // VALID, low-gain window
    localparam logic [7:0] LOW_GAIN_END      = 181;  // VALID low

    // A linear test row moves its lines two steps into the row, clear of
    // the phase edges at ticks 0 and 1. RST stays at VDD a step after RDR
    // is back at VDD, so the sense node is left at the soft-reset level.
    localparam logic [7:0] TEST_START        = 2;    // RST to VDD, RDR leaves VDD, then REFBUS
    localparam logic [7:0] TEST_RST_END      = 78;   // RST leaves VDD

    // A linear test pass reads VREF (k = 0) and T1, T2, T3
    localparam int LINEAR_TEST_ROWS = 4;

    typedef enum logic [1:0] {IDLE, RESET_PASS, READ_PASS, TEST_PASS} pass_t;

    // -----------------------------------------------------------------------
    // Step prescaler
    // -----------------------------------------------------------------------
    // The row logic moves on every fourth clock (a step of 100 ns) and its
    // half-step registers two clocks later. Both are clock enables, so the
    // whole block stays on CLK and every flop sees its reset with CLK running.

    logic [1:0] prescale;
    logic       step, half_step;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) prescale <= '0;
        else        prescale <= prescale + 1'b1;

    assign step      = prescale == 2'd3;
    assign half_step = prescale == 2'd1;

    // -----------------------------------------------------------------------
    // Input synchronisers
    // -----------------------------------------------------------------------

    logic start_meta, start_sync, mode_meta, mode_sync, lin_meta, lin_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {start_sync, start_meta, mode_sync, mode_meta, lin_sync, lin_meta} <= '0;
        else        {start_sync, start_meta, mode_sync, mode_meta, lin_sync, lin_meta}
                        <= {start_meta, start, mode_meta, mode, lin_meta, lin};

    // -----------------------------------------------------------------------
    // Pass, row and tick counters
    // -----------------------------------------------------------------------

    localparam int ROW_BITS  = $clog2(ROWS);
    localparam int TICK_BITS = $clog2(LINEAR_TICKS);

    pass_t                 pass;
    logic                  linear_pass;
    logic [ROW_BITS-1:0]   row;
    logic [TICK_BITS-1:0]  tick;
    logic [TICK_BITS-1:0]  row_last_tick, decide_tick;
    logic [ROW_BITS-1:0]   pass_last_row;
    logic                  row_end, last_row, frame_end, read_next;
    logic                  testing;

    // MODE and LIN are read only when a pass starts from idle
    assign testing       = pass == TEST_PASS;
    assign row_last_tick = linear_pass ? TICK_BITS'(LINEAR_TICKS - 1) : TICK_BITS'(TICKS - 1);
    assign decide_tick   = linear_pass ? RELEASE : FLASH_START;
    assign pass_last_row = !testing    ? ROW_BITS'(ROWS - 1)
                         : linear_pass ? ROW_BITS'(LINEAR_TEST_ROWS - 1) : ROW_BITS'(TEST_ROWS - 1);
    assign row_end       = tick == row_last_tick;
    assign last_row      = row == pass_last_row;
    assign frame_end     = row_end && last_row;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pass        <= IDLE;
            linear_pass <= 1'b0;
            row         <= '0;
            tick        <= '0;
            read_next   <= 1'b0;
        end else if (step && pass == IDLE) begin
            row       <= '0;
            tick      <= '0;
            read_next <= 1'b0;
            if (start_sync) linear_pass <= lin_sync;
            if (start_sync && mode_sync) pass <= TEST_PASS;
            else if (start_sync)         pass <= RESET_PASS;
        end else if (step) begin
            tick <= row_end ? '0 : tick + 1'b1;
            if (row_end) row <= row + 1'b1;

            // Back-to-back frames while START is held, so integration stays
            // one frame. The choice is made before row 0 is selected.
            if (last_row && tick == decide_tick) read_next <= pass == RESET_PASS || (pass == READ_PASS && start_sync);
            if (frame_end && read_next) pass <= READ_PASS;
            else if (frame_end)         pass <= IDLE;
        end

    // -----------------------------------------------------------------------
    // Next state of the lines
    // -----------------------------------------------------------------------
    // Each output is registered, so all move on the same edge. A row line and
    // a sampling edge never share a step.

    logic active, sampling, next_read;
    logic [7:0] reset_from;
    logic next_rst, next_low, next_low_row, next_sel, next_sel_next, next_off, next_ref, next_gnd;
    logic next_phin, next_phir, next_phic, next_phik, next_valid, next_gain;

    assign active    = pass != IDLE;
    assign sampling  = pass == READ_PASS || pass == TEST_PASS;
    assign next_read = last_row ? read_next : sampling;

    // A test row holds RST at VDD and RDR on REFBUS from its start, so S1
    // reads the test level instead of the light signal.
    assign reset_from = testing ? 8'd0 : REFERENCE_START;

    // Drain enables are one-hot with a dead step between them, so the
    // reset-drain switches break before they make without logic of their own.
    always_comb begin
        next_low     = 1'b0;
        next_low_row = 1'b0;

        if (!linear_pass) begin
            next_rst      = active && tick >= reset_from && tick < INTEGRATE_START;
            next_off      = active && tick >= reset_from && tick <= SOFT_START;
            next_ref      = active && tick >  reset_from && tick < FLASH_START;
            next_gnd      = active && tick >  FLASH_START && tick < SOFT_START;
            // The last row of a reset pass is selected as a readout row would
            // be, so row 0's follower meets COL at an S2 level like every other.
            next_sel      = (sampling || (pass == RESET_PASS && last_row)) && tick < FLASH_START;
            next_sel_next = active && next_read && tick >= SELECT_NEXT;

        end else if (testing) begin
            next_rst      = tick >= TEST_START && tick < TEST_RST_END;
            next_off      = tick >= TEST_START && tick <= RELEASE;
            next_ref      = tick >  TEST_START && tick < RELEASE;
            next_gnd      = 1'b0;
            next_sel      = (row != '0 || tick >= TEST_START) && tick < RELEASE;
            next_sel_next = next_read && tick >= LINEAR_NEXT;

        end else begin
            // Every row of a linear pass holds RST at VSS while it integrates.
            // The rows take it a step into the pass and let go on the last
            // tick of the last frame, so RST_LOW never moves with PHIC or PHIR.
            next_low      = active && !(pass == RESET_PASS && row == '0 && tick == '0)
                                   && !(frame_end && !read_next);
            next_low_row  = tick < HOLD_START || tick >= HOLD_END;
            next_rst      = active && tick >= RESET_START && tick < SOFT_END;
            next_off      = active && tick >= RESET_START && tick < LINEAR_SOFT_START;
            next_ref      = 1'b0;
            next_gnd      = active && tick >= LINEAR_FLASH && tick < LINEAR_FLASH_END;
            next_sel      = (sampling || (pass == RESET_PASS && last_row)) && tick < RELEASE;
            next_sel_next = active && next_read && tick >= LINEAR_NEXT;
        end

        // The column samples only in readout and test rows and rests in its
        // reset phase otherwise. PHIC closes only once PHIA is open, so C2
        // never ties VCM to OUT, also when a pass ends.
        next_phir = !sampling || tick < SAMPLE_SIGNAL;
        next_phic = (!sampling && !phia) || (tick >= 8'd1 && tick < SAMPLE_SIGNAL);

        // In linear rows PHIK closes only once PHIX is open, so C2X never ties
        // VCML to OUT. It stays closed through HG and opens for LG.
        if (!linear_pass) begin
            next_phin  = !sampling || tick < SAMPLE_REFERENCE;
            next_phik  = next_phic;
            next_gain  = 1'b0;
            next_valid = sampling && tick >= FLASH_START && tick < VALID_END;
        end else begin
            next_phin  = !sampling || tick < LINEAR_REFERENCE;
            next_phik  = !phix && (!sampling || tick < HIGH_GAIN_END);
            next_gain  = sampling && tick >= RELEASE && tick < HIGH_GAIN_END;
            next_valid = next_gain || (sampling && tick >= LOW_GAIN_START && tick < LOW_GAIN_END);
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rst_high  <= '0;
            rst_low   <= '0;
            sel       <= '0;
            drain_off <= '0;
            drain_ref <= '0;
            drain_gnd <= '0;
            phin      <= 1'b1;
            phir      <= 1'b1;
            phic      <= 1'b1;
            phik      <= 1'b1;
            valid     <= 1'b0;
            gain      <= 1'b0;
            ten       <= 1'b0;
            linear    <= 1'b0;
        end else if (step) begin
            rst_high        <= '0;
            rst_low         <= {ROWS{next_low}};
            sel             <= '0;
            drain_off       <= '0;
            drain_ref       <= '0;
            drain_gnd       <= '0;
            rst_high[row]   <= next_rst;
            rst_low[row]    <= next_low && next_low_row;
            sel[row]        <= next_sel;
            sel[row + 1'b1] <= next_sel_next;
            drain_off[row]  <= next_off;
            drain_ref[row]  <= next_ref;
            drain_gnd[row]  <= next_gnd;
            phin            <= next_phin;
            phir            <= next_phir;
            phic            <= next_phic;
            phik            <= next_phik;
            valid           <= next_valid;
            gain            <= next_gain;
            ten             <= testing;
            linear          <= active && linear_pass;
        end

    // -----------------------------------------------------------------------
    // Amplify switches on the half step
    // -----------------------------------------------------------------------
    // PHIA closes half a step after PHIR and PHIC open (2.45 us), and opens
    // half a step after PHIR closes again, so C2 is never tied to VCM and
    // OUT at once. PHIX follows PHIK in the same way. In lin-log rows PHIK is
    // PHIC, so PHIX is PHIA there.

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phia <= 1'b0;
            phix <= 1'b0;
        end else if (half_step) begin
            phia <= !phir && !phic;
            phix <= !phir && !phik;
        end

    // -----------------------------------------------------------------------
    // Test levels
    // -----------------------------------------------------------------------
    // The ladder is on for the whole test pass. In a lin-log pass REFBUS
    // carries Tk (k = row + 1) until PHIA closes and VREF after it, so S2
    // reads VREF as in a readout row. A linear pass swaps the order (VREF,
    // then Tk with k = row), because its stage expects S1 below S2. The row
    // counter runs a step ahead of the lines, so that k is taken from the
    // row that the lines show.

    logic [1:0] level, shown_level, next_level;

    assign level = 2'(row) + 2'd1;

    always_comb
        if (ten && !linear && (phir || phic))     next_level = level;
        else if (ten && linear && !phir && !phic) next_level = shown_level;
        else                                      next_level = 2'd0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)    shown_level <= 2'd0;
        else if (step) shown_level <= 2'(row);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)         {tsel1, tsel0} <= 2'd0;
        else if (half_step) {tsel1, tsel0} <= next_level;

    // -----------------------------------------------------------------------
    // Conversion windows
    // -----------------------------------------------------------------------
    // A window opens with VALID at tick W of a sampling row (lin-log 50, HG 76,
    // LG 132). It is requested on the half step before W, once the tick
    // counter reads W, because ADC_ON rises two clocks ahead of the window.

    logic open_window, high_gain_window;

    assign high_gain_window = linear_pass && tick == RELEASE;
    assign open_window      = half_step && sampling
                           && (linear_pass ? tick == RELEASE || tick == LOW_GAIN_START : tick == FLASH_START);

    sar #(.COLUMNS(COLUMNS), .BITS(10)) sar (
        .clk, .rst_n, .open_window, .high_gain(high_gain_window), .comp,
        .colsel, .bus_even, .bus_odd, .adc_on, .samp, .park, .bits, .compclk, .dout, .dvalid, .colidx
    );

endmodule

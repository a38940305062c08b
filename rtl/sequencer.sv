// ---------------------------------------------------------------------------
// sequencer.sv    row and sampling sequencer of the dumrdr column
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter int ROWS  = 16,
    parameter int TICKS = 100
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            mode,
    input  logic            start,
    output logic [ROWS-1:0] rst_high,
    output logic [ROWS-1:0] sel,
    output logic [ROWS-1:0] drain_off,
    output logic [ROWS-1:0] drain_ref,
    output logic [ROWS-1:0] drain_gnd,
    output logic            phin,
    output logic            phir,
    output logic            phic,
    output logic            phia,
    output logic            tsel0,
    output logic            tsel1,
    output logic            ten,
    output logic            valid
);

    // -----------------------------------------------------------------------
    // Row timing in clocks of 100 ns
    // -----------------------------------------------------------------------
    // Every sample is taken one clock before the row lines move.

    localparam logic [6:0] SAMPLE_SIGNAL    = 24;   // PHIR, PHIC open (S1)
    localparam logic [6:0] REFERENCE_START  = 25;   // RST to VDD, RDR leaves VDD
    localparam logic [6:0] SAMPLE_REFERENCE = 49;   // PHIN opens (S2)
    localparam logic [6:0] FLASH_START      = 50;   // RDR leaves REFBUS, SEL low
    localparam logic [6:0] SOFT_START       = 55;   // RDR leaves GND
    localparam logic [6:0] INTEGRATE_START  = 95;   // RST to VLOG
    localparam logic [6:0] VALID_END        = 99;   // VALID low, a clock before PHIR closes

    // The next row is selected a clock after this one is released, so its
    // follower's channel charge has 7 us to leave the sense node before S1.
    localparam logic [6:0] SELECT_NEXT      = 51;

    // A test pass runs the first three rows with test levels T1, T2, T3
    localparam int TEST_ROWS = 3;

    typedef enum logic [1:0] {IDLE, RESET_PASS, READ_PASS, TEST_PASS} pass_t;

    // -----------------------------------------------------------------------
    // Input synchronisers
    // -----------------------------------------------------------------------

    logic start_meta, start_sync, mode_meta, mode_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {start_sync, start_meta, mode_sync, mode_meta} <= '0;
        else        {start_sync, start_meta, mode_sync, mode_meta} <= {start_meta, start, mode_meta, mode};

    // -----------------------------------------------------------------------
    // Pass, row and tick counters
    // -----------------------------------------------------------------------

    localparam int ROW_BITS  = $clog2(ROWS);
    localparam int TICK_BITS = $clog2(TICKS);

    pass_t                 pass;
    logic [ROW_BITS-1:0]   row;
    logic [TICK_BITS-1:0]  tick;
    logic                  row_end, last_row, frame_end, read_next;
    logic                  testing;

    // MODE is read only when a pass starts from idle
    assign testing   = pass == TEST_PASS;
    assign row_end   = tick == TICK_BITS'(TICKS - 1);
    assign last_row  = row == ROW_BITS'(testing ? TEST_ROWS - 1 : ROWS - 1);
    assign frame_end = row_end && last_row;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pass      <= IDLE;
            row       <= '0;
            tick      <= '0;
            read_next <= 1'b0;
        end else if (pass == IDLE) begin
            row       <= '0;
            tick      <= '0;
            read_next <= 1'b0;
            if (start_sync && mode_sync) pass <= TEST_PASS;
            else if (start_sync)         pass <= RESET_PASS;
        end else begin
            tick <= row_end ? '0 : tick + 1'b1;
            if (row_end) row <= row + 1'b1;

            // Back-to-back frames while START is held, so integration stays
            // one frame. The choice is made before row 0 is selected.
            if (last_row && tick == TICK_BITS'(FLASH_START)) read_next <= pass == RESET_PASS || (pass == READ_PASS && start_sync);
            if (frame_end && read_next) pass <= READ_PASS;
            else if (frame_end)         pass <= IDLE;
        end

    // -----------------------------------------------------------------------
    // Next state of the lines
    // -----------------------------------------------------------------------
    // Each output is registered, so all move on the same edge. A row line and
    // a sampling edge never share a clock.

    logic active, sampling, next_read;
    logic [6:0] reset_from;
    logic next_rst, next_sel, next_sel_next, next_off, next_ref, next_gnd;
    logic next_phin, next_phir, next_phic, next_valid;

    assign active    = pass != IDLE;
    assign sampling  = pass == READ_PASS || pass == TEST_PASS;
    assign next_read = last_row ? read_next : sampling;

    // A test row holds RST at VDD and RDR on REFBUS from its start, so S1
    // reads the test level instead of the light signal.
    assign reset_from = testing ? 7'd0 : REFERENCE_START;

    // Drain enables are one-hot with a dead clock between them, so the
    // reset-drain switches break before they make without logic of their own.
    always_comb begin
        next_rst      = active && tick >= reset_from && tick < INTEGRATE_START;
        next_off      = active && tick >= reset_from && tick <= SOFT_START;
        next_ref      = active && tick >  reset_from && tick < FLASH_START;
        next_gnd      = active && tick >  FLASH_START && tick < SOFT_START;
        // The last row of a reset pass is selected as a readout row would
        // be, so row 0's follower meets COL at an S2 level like every other.
        next_sel      = (sampling || (pass == RESET_PASS && last_row)) && tick < FLASH_START;
        next_sel_next = active && next_read && tick >= SELECT_NEXT;

        // The column samples only in readout and test rows and rests in its
        // reset phase otherwise. PHIC closes only once PHIA is open, so C2
        // never ties VCM to OUT, also when a pass ends.
        next_phin  = !sampling || tick < SAMPLE_REFERENCE;
        next_phir  = !sampling || tick < SAMPLE_SIGNAL;
        next_phic  = (!sampling && !phia) || (tick >= 7'd1 && tick < SAMPLE_SIGNAL);
        next_valid = sampling && tick >= FLASH_START && tick < VALID_END;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rst_high  <= '0;
            sel       <= '0;
            drain_off <= '0;
            drain_ref <= '0;
            drain_gnd <= '0;
            phin      <= 1'b1;
            phir      <= 1'b1;
            phic      <= 1'b1;
            valid     <= 1'b0;
            ten       <= 1'b0;
        end else begin
            rst_high       <= '0;
            sel            <= '0;
            drain_off      <= '0;
            drain_ref      <= '0;
            drain_gnd      <= '0;
            rst_high[row]  <= next_rst;
            sel[row]       <= next_sel;
            sel[row + 1'b1] <= next_sel_next;
            drain_off[row] <= next_off;
            drain_ref[row] <= next_ref;
            drain_gnd[row] <= next_gnd;
            phin           <= next_phin;
            phir           <= next_phir;
            phic           <= next_phic;
            valid          <= next_valid;
            ten            <= testing;
        end

    // -----------------------------------------------------------------------
    // Amplify switch on the falling edge
    // -----------------------------------------------------------------------
    // PHIA closes half a clock after PHIR and PHIC open (2.45 us), and opens
    // half a clock after PHIR closes again, so C2 is never tied to VCM and
    // OUT at once.

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) phia <= 1'b0;
        else        phia <= !phir && !phic;

    // -----------------------------------------------------------------------
    // Test levels
    // -----------------------------------------------------------------------
    // The ladder is on for the whole test pass. REFBUS carries Tk (k = row
    // + 1) until PHIA closes and VREF after it, so the select moves on the
    // falling edge with PHIA and S2 reads VREF as in a readout row.

    logic [1:0] level;

    assign level = 2'(row) + 2'd1;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)                     {tsel1, tsel0} <= 2'd0;
        else if (ten && (phir || phic)) {tsel1, tsel0} <= level;
        else                            {tsel1, tsel0} <= 2'd0;

endmodule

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

    typedef enum logic [1:0] {IDLE, RESET_PASS, READ_PASS} pass_t;

    // -----------------------------------------------------------------------
    // Start synchroniser
    // -----------------------------------------------------------------------

    logic start_meta, start_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {start_sync, start_meta} <= '0;
        else        {start_sync, start_meta} <= {start_meta, start};

    // -----------------------------------------------------------------------
    // Pass, row and tick counters
    // -----------------------------------------------------------------------

    localparam int ROW_BITS  = $clog2(ROWS);
    localparam int TICK_BITS = $clog2(TICKS);

    pass_t                 pass;
    logic [ROW_BITS-1:0]   row;
    logic [TICK_BITS-1:0]  tick;
    logic                  row_end, last_row, frame_end, read_next;

    assign row_end   = tick == TICK_BITS'(TICKS - 1);
    assign last_row  = row == ROW_BITS'(ROWS - 1);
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
            if (start_sync) pass <= RESET_PASS;
        end else begin
            tick <= row_end ? '0 : tick + 1'b1;
            if (row_end) row <= row + 1'b1;

            // Back-to-back frames while START is held, so integration stays
            // one frame. The choice is made before row 0 is selected.
            if (last_row && tick == TICK_BITS'(FLASH_START)) read_next <= pass == RESET_PASS || start_sync;
            if (frame_end && read_next) pass <= READ_PASS;
            else if (frame_end)         pass <= IDLE;
        end

    // -----------------------------------------------------------------------
    // Next state of the lines
    // -----------------------------------------------------------------------
    // Each output is registered, so all move on the same edge. A row line and
    // a sampling edge never share a clock.

    logic active, reading, next_read;
    logic next_rst, next_sel, next_sel_next, next_off, next_ref, next_gnd;
    logic next_phin, next_phir, next_phic, next_valid;

    assign active    = pass != IDLE;
    assign reading   = pass == READ_PASS;
    assign next_read = last_row ? read_next : reading;

    // Drain enables are one-hot with a dead clock between them, so the
    // reset-drain switches break before they make without logic of their own.
    always_comb begin
        next_rst      = active && tick >= REFERENCE_START && tick < INTEGRATE_START;
        next_off      = active && tick >= REFERENCE_START && tick <= SOFT_START;
        next_ref      = active && tick >  REFERENCE_START && tick < FLASH_START;
        next_gnd      = active && tick >  FLASH_START     && tick < SOFT_START;
        // The last row of a reset pass is selected as a readout row would
        // be, so row 0's follower meets COL at an S2 level like every other.
        next_sel      = (reading || (pass == RESET_PASS && last_row)) && tick < FLASH_START;
        next_sel_next = active && next_read && tick >= SELECT_NEXT;

        // The column samples only in readout rows and rests in its reset
        // phase otherwise. PHIC closes only once PHIA is open, so C2 never
        // ties VCM to OUT, also when a readout pass ends.
        next_phin  = !reading || tick < SAMPLE_REFERENCE;
        next_phir  = !reading || tick < SAMPLE_SIGNAL;
        next_phic  = (!reading && !phia) || (tick >= 7'd1 && tick < SAMPLE_SIGNAL);
        next_valid = reading && tick >= FLASH_START && tick < VALID_END;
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
    // Only normal mode is sequenced, so MODE is not read yet and the ladder
    // stays off.

    assign tsel0 = 1'b0;
    assign tsel1 = 1'b0;
    assign ten   = 1'b0;

endmodule

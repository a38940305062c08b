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
    output logic [ROWS-1:0] code0,
    output logic [ROWS-1:0] code1,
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
    localparam logic [6:0] REFERENCE_START  = 25;   // RST to VDD, RDR on REFBUS
    localparam logic [6:0] SAMPLE_REFERENCE = 49;   // PHIN opens (S2)
    localparam logic [6:0] FLASH_START      = 50;   // RDR to GND
    localparam logic [6:0] SOFT_START       = 55;   // RDR back to VDD
    localparam logic [6:0] INTEGRATE_START  = 95;   // RST to VLOG
    localparam logic [6:0] SELECT_END       = 98;   // SEL low

    localparam logic [1:0] DRAIN_VDD = 2'b00;
    localparam logic [1:0] DRAIN_REF = 2'b01;
    localparam logic [1:0] DRAIN_GND = 2'b10;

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
    logic                  row_end, frame_end;

    assign row_end   = tick == TICK_BITS'(TICKS - 1);
    assign frame_end = row_end && row == ROW_BITS'(ROWS - 1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pass <= IDLE;
            row  <= '0;
            tick <= '0;
        end else if (pass == IDLE) begin
            row  <= '0;
            tick <= '0;
            if (start_sync) pass <= RESET_PASS;
        end else begin
            tick <= row_end ? '0 : tick + 1'b1;
            if (row_end) row <= row + 1'b1;

            // Back-to-back frames while START is held, so integration stays one frame
            if (frame_end && (pass == RESET_PASS || start_sync)) pass <= READ_PASS;
            else if (frame_end)                                 pass <= IDLE;
        end

    // -----------------------------------------------------------------------
    // Next state of the lines
    // -----------------------------------------------------------------------
    // Each output is registered, so all move on the same edge. A row line and
    // a sampling edge never share a clock.

    logic       active, reading;
    logic       next_rst, next_sel, next_phin, next_phir, next_phic;
    logic [1:0] next_drain;

    assign active  = pass != IDLE;
    assign reading = pass == READ_PASS;

    always_comb begin
        next_rst   = active && tick >= REFERENCE_START && tick < INTEGRATE_START;
        next_sel   = reading && tick < SELECT_END;
        next_drain = DRAIN_VDD;
        if (active && tick >= REFERENCE_START && tick < FLASH_START) next_drain = DRAIN_REF;
        if (active && tick >= FLASH_START && tick < SOFT_START)      next_drain = DRAIN_GND;

        // Reset phase closes PHIC one clock after PHIA opened
        next_phin = !active || tick < SAMPLE_REFERENCE;
        next_phir = !active || tick < SAMPLE_SIGNAL;
        next_phic = !active || (tick >= 7'd1 && tick < SAMPLE_SIGNAL);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rst_high     <= '0;
            sel          <= '0;
            code0        <= '0;
            code1        <= '0;
            phin         <= 1'b1;
            phir         <= 1'b1;
            phic         <= 1'b1;
            valid        <= 1'b0;
        end else begin
            rst_high          <= '0;
            sel               <= '0;
            code0             <= '0;
            code1             <= '0;
            rst_high[row]     <= next_rst;
            sel[row]          <= next_sel;
            code0[row]        <= next_drain[0];
            code1[row]        <= next_drain[1];
            phin              <= next_phin;
            phir              <= next_phir;
            phic              <= next_phic;
            valid             <= reading && tick >= FLASH_START;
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

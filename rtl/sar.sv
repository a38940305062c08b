// ---------------------------------------------------------------------------
// sar.sv    SAR register and column scan of the shared ADC
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar #(
    parameter int COLUMNS = 16,
    parameter int BITS    = 10
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic                       open_window,
    input  logic                       high_gain,
    input  logic                       comp,
    output logic [COLUMNS-1:0]         colsel,
    output logic                       bus_even,
    output logic                       bus_odd,
    output logic                       adc_on,
    output logic                       samp,
    output logic                       park,
    output logic [BITS-1:0]            bits,
    output logic                       compclk,
    output logic [BITS-1:0]            dout,
    output logic                       dvalid,
    output logic [$clog2(COLUMNS)-1:0] colidx
);

    // -----------------------------------------------------------------------
    // Conversion slots
    // -----------------------------------------------------------------------
    // A conversion takes one slot of 12 clocks: sample, ten bits, hand-over.
    // Slot 1 is the MSB edge E. A window opens two clocks before its tick W,
    // in the hand-over clock of a slot with no conversion, so that W is slot 1
    // of conversion -1 (300 ns lead) or -2 (600 ns lead). The slots before
    // conversion 0 convert nothing and only place the first column selects.

    localparam int SLOTS      = BITS + 2;
    localparam int SLOT_BITS  = $clog2(SLOTS);
    localparam int INDEX_BITS = $clog2(COLUMNS) + 2;

    localparam logic [SLOT_BITS-1:0]  SAMPLE_SLOT   = 0;
    localparam logic [SLOT_BITS-1:0]  MSB_SLOT      = 1;
    localparam logic [SLOT_BITS-1:0]  LSB_SLOT      = SLOTS - 2;
    localparam logic [SLOT_BITS-1:0]  HANDOVER_SLOT = SLOTS - 1;

    localparam logic signed [INDEX_BITS-1:0] HIGH_GAIN_FIRST = -3;
    localparam logic signed [INDEX_BITS-1:0] NORMAL_FIRST    = -2;
    localparam logic signed [INDEX_BITS-1:0] LAST            = COLUMNS - 1;

    logic                          running, opened;
    logic signed [INDEX_BITS-1:0]  conversion, next_conversion;
    logic [SLOT_BITS-1:0]          slot, next_slot;
    logic                          converting, finishing, starting;

    assign starting        = open_window && !running;
    assign next_slot       = slot == HANDOVER_SLOT ? '0 : slot + 1'b1;
    assign next_conversion = slot == HANDOVER_SLOT ? conversion + 2'sd1 : conversion;
    assign converting      = running && next_conversion >= 0;
    assign finishing       = running && conversion == LAST && slot == LSB_SLOT;

    // -----------------------------------------------------------------------
    // Window and slot counters
    // -----------------------------------------------------------------------
    // A window that has started always runs to its last code, whatever the
    // row logic does meanwhile. A request while one runs is ignored.

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running    <= 1'b0;
            opened     <= 1'b0;
            conversion <= '0;
            slot       <= '0;
        end else if (starting) begin
            running    <= 1'b1;
            opened     <= 1'b0;
            conversion <= high_gain ? HIGH_GAIN_FIRST : NORMAL_FIRST;
            slot       <= HANDOVER_SLOT;
        end else if (running) begin
            running    <= !finishing;
            opened     <= !finishing && (opened || next_slot == MSB_SLOT);
            conversion <= next_conversion;
            slot       <= next_slot;
        end

    // -----------------------------------------------------------------------
    // Successive approximation
    // -----------------------------------------------------------------------
    // COMP high means the trial code is above the input, so the bit under
    // trial is cleared. COMP is taken straight into the register, because the
    // comparator resolves within the half clock that COMPCLK gives it.

    logic [SLOT_BITS-1:0] decided;

    assign decided = HANDOVER_SLOT - next_slot;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            adc_on <= 1'b0;
            samp   <= 1'b0;
            park   <= 1'b1;
            bits   <= '0;
            dout   <= '0;
            dvalid <= 1'b0;
            colidx <= '0;
        end else begin
            adc_on <= starting || (running && !finishing);
            samp   <= converting && next_slot == SAMPLE_SLOT;
            park   <= !(converting && next_slot != HANDOVER_SLOT);
            dvalid <= converting && next_slot == HANDOVER_SLOT;

            if (converting && next_slot == MSB_SLOT) begin
                bits <= '0;
                bits[BITS-1] <= 1'b1;
            end else if (converting && next_slot > MSB_SLOT && next_slot < HANDOVER_SLOT) begin
                bits[decided]        <= !comp;
                bits[decided - 1'b1] <= 1'b1;
            end else if (converting && next_slot == HANDOVER_SLOT) begin
                bits   <= '0;
                dout   <= {bits[BITS-1:1], !comp};
                colidx <= next_conversion[$clog2(COLUMNS)-1:0];
            end else begin
                bits <= '0;
            end
        end

    // -----------------------------------------------------------------------
    // Comparator clock
    // -----------------------------------------------------------------------
    // COMPCLK is high for the second half of each bit clock. It is the XOR
    // of a falling-edge toggle and its rising-edge copy, so each of its edges
    // comes from exactly one flop and it cannot glitch.

    logic comparing, toggle_fall, toggle_rise;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            comparing   <= 1'b0;
            toggle_rise <= 1'b0;
        end else begin
            comparing   <= converting && next_slot >= MSB_SLOT && next_slot <= LSB_SLOT;
            toggle_rise <= toggle_fall;
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)         toggle_fall <= 1'b0;
        else if (comparing) toggle_fall <= !toggle_fall;

    assign compclk = toggle_fall ^ toggle_rise;

    // -----------------------------------------------------------------------
    // Column scan on the falling edge
    // -----------------------------------------------------------------------
    // Column k is on its bus from the clock after conversion k-2 sampled
    // until the edge after its own sample, and the bus pair hands the buffer
    // the bus of the next conversion to sample. Both move half a clock after
    // the rising edge, so they never share an edge with SAMP or a phase.

    logic signed [INDEX_BITS:0] lower, fed;
    logic                       both;

    always_comb begin
        lower = slot == SAMPLE_SLOT ? conversion : conversion + 2'sd1;
        both  = slot != MSB_SLOT;
        if (conversion < 0)        fed = '0;
        else if (slot == MSB_SLOT) fed = -1;
        else                       fed = lower;
    end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            colsel   <= '0;
            bus_even <= 1'b0;
            bus_odd  <= 1'b0;
        end else begin
            colsel   <= '0;
            bus_even <= 1'b0;
            bus_odd  <= 1'b0;
            if (opened) begin
                for (int column = 0; column < COLUMNS; column++)
                    colsel[column] <= column == lower || (both && column == lower + 1);
                if (fed >= 0 && fed < COLUMNS) begin
                    bus_even <= !fed[0];
                    bus_odd  <= fed[0];
                end
            end
        end

endmodule

// ---------------------------------------------------------------------------
// row_timing.sv    reference model of the sequencer's row and ADC timing
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module row_timing #(
    parameter int ROWS         = 16,
    parameter int TICKS        = 100,
    parameter int LINEAR_TICKS = 200,
    parameter int COLUMNS      = 16,
    parameter int SEED         = 1
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               mode,
    input  logic               lin,
    input  logic               start,
    output logic [ROWS-1:0]    rst_high,
    output logic [ROWS-1:0]    rst_low,
    output logic [ROWS-1:0]    sel,
    output logic [ROWS-1:0]    drain_off,
    output logic [ROWS-1:0]    drain_ref,
    output logic [ROWS-1:0]    drain_gnd,
    output logic               phin,
    output logic               phir,
    output logic               phic,
    output logic               phik,
    output logic               phia,
    output logic               phix,
    output logic               linear,
    output logic               tsel0,
    output logic               tsel1,
    output logic               ten,
    output logic               valid,
    output logic               gain,
    output logic [COLUMNS-1:0] colsel,
    output logic               bus_even,
    output logic               bus_odd,
    output logic               adc_on,
    output logic               samp,
    output logic               park,
    output logic [9:0]         bits,
    output logic               compclk,
    output logic [9:0]         dout,
    output logic               dvalid,
    output logic [3:0]         colidx
);

    localparam int TEST_ROWS        = 3;
    localparam int LINEAR_TEST_ROWS = 4;

    typedef enum {NO_PASS, RESET_PASS, READOUT_PASS, TEST_PASS} pass_kind_t;

    // -----------------------------------------------------------------------
    // Sampled inputs and pass schedule
    // -----------------------------------------------------------------------
    // Rising edges are numbered from 1 after each reset release, and the
    // inputs sampled at every edge are kept by number (entry 0 is unused).
    // Every fourth edge is a step, numbered from 1 in the same way, and the
    // second edge after a step is its half step. A pass is placed by the
    // number of its start step P, so the row and tick of any later step
    // follow by division.

    int          edge_number;
    int          step_number;
    bit          start_at [$];
    bit          mode_at  [$];
    bit          lin_at   [$];

    pass_kind_t  pass_kind;
    bit          pass_linear;
    int          pass_step;
    bit          readout_follows;
    bit          after_readout;
    int          first_idle_step;

    logic        phia_due, phix_due;
    logic [1:0]  level_due;

    // Inputs as the two-flop synchroniser hands them over at a step, two
    // edges after it sampled them
    function automatic bit start_synced(int number);
        return start_at[4 * number - 2];
    endfunction

    function automatic bit mode_synced(int number);
        return mode_at[4 * number - 2];
    endfunction

    function automatic bit lin_synced(int number);
        return lin_at[4 * number - 2];
    endfunction

    function automatic int rows_in(pass_kind_t kind, bit linear_kind);
        if (kind != TEST_PASS) return ROWS;
        return linear_kind ? LINEAR_TEST_ROWS : TEST_ROWS;
    endfunction

    function automatic int ticks_in(bit linear_kind);
        return linear_kind ? LINEAR_TICKS : TICKS;
    endfunction

    function automatic bit high_after(int e, int first, int last);
        return e >= first && e <= last;
    endfunction

    // Closes a pass that ended on the step before, then starts the pass that
    // follows it directly or the one that START asks for from idle.
    task automatic place(input int number);
        if (pass_kind != NO_PASS
                && number > pass_step + ticks_in(pass_linear) * rows_in(pass_kind, pass_linear)) begin
            if (pass_kind == RESET_PASS || (pass_kind == READOUT_PASS && readout_follows)) begin
                after_readout   = pass_kind == READOUT_PASS;
                pass_step       = number - 1;
                pass_kind       = READOUT_PASS;
                readout_follows = 1'b0;
            end else begin
                pass_kind       = NO_PASS;
                first_idle_step = number;
            end
        end

        if (pass_kind == NO_PASS && start_synced(number)) begin
            pass_kind       = mode_synced(number) ? TEST_PASS : RESET_PASS;
            pass_linear     = lin_synced(number);
            pass_step       = number;
            readout_follows = 1'b0;
            after_readout   = 1'b0;
        end
    endtask

    // -----------------------------------------------------------------------
    // Conversion windows
    // -----------------------------------------------------------------------
    // A window opens at step W of a sampling row, the step with e = W + 1.
    // Its clocks are counted from that step, so conversion k has its MSB edge
    // at clock E_k = LEAD + 12 k, with a LEAD of 12 clocks (300 ns) or, in
    // high gain, 24 clocks (600 ns). Each window gets its own number, which
    // picks the codes that the columns present to it.

    localparam int SLOT_CLOCKS = 12;

    int  window_number  = -1;
    bit  window_running = 1'b0;
    int  window_zero, window_lead;
    bit  scan_due = 1'b0;
    int  scan_clock;

    function automatic logic [9:0] column_code(int window, int column);
        int unsigned mixed;
        if (column == window % COLUMNS)                   return 10'd0;
        if (column == (window + COLUMNS / 2) % COLUMNS)   return 10'd1023;
        mixed  = SEED * 32'h9E3779B9 ^ window * 32'h85EBCA6B ^ column * 32'hC2B2AE35;
        mixed ^= mixed >> 16;
        mixed *= 32'h7FEB352D;
        mixed ^= mixed >> 15;
        mixed *= 32'h846CA68B;
        mixed ^= mixed >> 16;
        return mixed[9:0];
    endfunction

    function automatic int msb_clock(int column);
        return window_lead + SLOT_CLOCKS * column;
    endfunction

    // Called at the step before W. A window that still runs is left alone.
    task automatic open_window(input int number, input bit high_gain);
        if (window_running) return;
        window_number++;
        window_running = 1'b1;
        window_zero    = 4 * (number + 1);
        window_lead    = high_gain ? 24 : 12;
    endtask

    // Clock 0 to 11 of conversion k starts at E_k - 1: sample, ten trials
    // from bit 9 down, hand-over
    task automatic convert(input int clock);
        int         k, slot, trial;
        logic [9:0] code;

        adc_on <= clock >= -2 && clock < msb_clock(COLUMNS - 1) + 10;
        if (clock < window_lead - 1) return;

        k     = (clock - window_lead + 1) / SLOT_CLOCKS;
        slot  = (clock - window_lead + 1) % SLOT_CLOCKS;
        code  = column_code(window_number, k);
        samp <= slot == 0;
        park <= slot == SLOT_CLOCKS - 1;
        if (slot >= 1 && slot <= 10) begin
            trial = 10 - slot;
            bits <= ((code >> (trial + 1)) << (trial + 1)) | (10'd1 << trial);
        end
        if (slot == SLOT_CLOCKS - 1) begin
            dout   <= code;
            colidx <= 4'(k);
            dvalid <= 1'b1;
        end
    endtask

    // -----------------------------------------------------------------------
    // Rising-edge outputs
    // -----------------------------------------------------------------------

    always @(posedge clk or negedge rst_n) begin : rising
        logic [ROWS-1:0] line_rst, line_low, line_sel, line_off, line_ref, line_gnd;
        int              r, e, next_row, ticks;
        bit              in_pass, sampling, last;

        if (!rst_n) begin
            edge_number     = 0;
            step_number     = 0;
            start_at        = '{1'b0};
            mode_at         = '{1'b0};
            lin_at          = '{1'b0};
            pass_kind       = NO_PASS;
            pass_linear     = 1'b0;
            pass_step       = 0;
            readout_follows = 1'b0;
            after_readout   = 1'b0;
            first_idle_step = -1;
            phia_due        = 1'b0;
            phix_due        = 1'b0;
            level_due       = 2'd0;
            window_running  = 1'b0;
            scan_due        = 1'b0;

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
            phia      <= 1'b0;
            phix      <= 1'b0;
            tsel0     <= 1'b0;
            tsel1     <= 1'b0;
            valid     <= 1'b0;
            gain      <= 1'b0;
            ten       <= 1'b0;
            linear    <= 1'b0;
            adc_on    <= 1'b0;
            samp      <= 1'b0;
            park      <= 1'b1;
            bits      <= '0;
            compclk   <= 1'b0;
            dout      <= '0;
            dvalid    <= 1'b0;
            colidx    <= '0;
        end else begin
            edge_number++;
            start_at.push_back(start);
            mode_at.push_back(mode);
            lin_at.push_back(lin);

            // Half-step outputs, from the step before
            if (edge_number % 4 == 2) begin
                phia           <= phia_due;
                phix           <= phix_due;
                {tsel1, tsel0} <= level_due;
            end

            if (edge_number % 4 == 0) begin
                step_number++;
                place(step_number);

                ticks   = ticks_in(pass_linear);
                in_pass = pass_kind != NO_PASS && step_number > pass_step;
                r       = (step_number - pass_step - 1) / ticks;
                e       = (step_number - pass_step - 1) % ticks + 1;

                line_rst = '0;
                line_low = '0;
                line_sel = '0;
                line_off = '0;
                line_ref = '0;
                line_gnd = '0;

                // PHIC and PHIK stay open on the first idle step after a sampling
                // pass and close on the next, once PHIA and PHIX have opened in
                // between.
                if (!in_pass) begin
                    phin      <= 1'b1;
                    phir      <= 1'b1;
                    phic      <= step_number != first_idle_step;
                    phik      <= step_number != first_idle_step;
                    valid     <= 1'b0;
                    gain      <= 1'b0;
                    ten       <= 1'b0;
                    linear    <= 1'b0;
                    phia_due   = 1'b0;
                    phix_due   = 1'b0;
                    level_due  = 2'd0;

                end else if (!pass_linear) begin
                    sampling = pass_kind != RESET_PASS;
                    next_row = (r + 1) % ROWS;

                    // Another readout pass follows if START is seen at step 51
                    if (pass_kind == READOUT_PASS && r == ROWS - 1 && e == 51)
                        readout_follows = start_synced(step_number);

                    // Row lines
                    if (pass_kind == TEST_PASS) begin
                        line_rst[r] = high_after(e, 1, 95);
                        line_off[r] = high_after(e, 1, 56);
                        line_ref[r] = high_after(e, 2, 50);
                    end else begin
                        line_rst[r] = high_after(e, 26, 95);
                        line_off[r] = high_after(e, 26, 56);
                        line_ref[r] = high_after(e, 27, 50);
                    end
                    line_gnd[r] = high_after(e, 52, 55);

                    case (pass_kind)
                        RESET_PASS: begin
                            line_sel[r]        = r == ROWS - 1 && high_after(e, 1, 50);
                            line_sel[next_row] = r == ROWS - 1 && high_after(e, 52, 100);
                        end
                        READOUT_PASS: begin
                            line_sel[r]        = high_after(e, 1, 50);
                            line_sel[next_row] = (r < ROWS - 1 || readout_follows) && high_after(e, 52, 100);
                        end
                        default: begin
                            line_sel[r]        = high_after(e, 1, 50);
                            line_sel[next_row] = r < TEST_ROWS - 1 && high_after(e, 52, 100);
                        end
                    endcase

                    // Sampling stage, C2X always beside C2H
                    phir      <= !sampling || high_after(e, 1, 24);
                    phic      <= !sampling || high_after(e, 2, 24);
                    phik      <= !sampling || high_after(e, 2, 24);
                    phin      <= !sampling || high_after(e, 1, 49);
                    valid     <= sampling && high_after(e, 51, 99);
                    gain      <= 1'b0;
                    ten       <= pass_kind == TEST_PASS;
                    linear    <= 1'b0;
                    phia_due   = sampling && e >= 25;
                    phix_due   = phia_due;
                    level_due  = pass_kind == TEST_PASS && e <= 24 ? 2'(r + 1) : 2'd0;
                    if (sampling && e == 50) open_window(step_number, 1'b0);

                end else begin
                    sampling = pass_kind != RESET_PASS;
                    last     = r == rows_in(pass_kind, 1'b1) - 1;
                    next_row = (r + 1) % ROWS;

                    // Another readout pass follows if START is seen at step 77
                    if (pass_kind == READOUT_PASS && last && e == 77)
                        readout_follows = start_synced(step_number);

                    // Row lines. Test rows start at step 3, after PHIC has closed.
                    if (pass_kind == TEST_PASS) begin
                        line_rst[r]        = high_after(e, 3, 78);
                        line_off[r]        = high_after(e, 3, 77);
                        line_ref[r]        = high_after(e, 4, 76);
                        line_sel[r]        = high_after(e, r == 0 ? 3 : 1, 76);
                        line_sel[next_row] = !last && high_after(e, 78, 200);
                    end else begin
                        // RST at VSS on every row of the pass but the one in reset
                        if (!(pass_kind == RESET_PASS && r == 0 && e == 1)
                                && !(last && e == LINEAR_TICKS && pass_kind == READOUT_PASS && !readout_follows))
                            line_low = '1;
                        line_low[r] = line_low[r] && !high_after(e, 26, 72);
                        line_rst[r] = high_after(e, 27, 71);
                        line_off[r] = high_after(e, 27, 32);
                        line_gnd[r] = high_after(e, 28, 31);
                        if (pass_kind == RESET_PASS) begin
                            line_sel[r]        = last && high_after(e, 1, 76);
                            line_sel[next_row] = last && high_after(e, 78, 200);
                        end else begin
                            line_sel[r]        = high_after(e, 1, 76);
                            line_sel[next_row] = (!last || readout_follows) && high_after(e, 78, 200);
                        end
                    end

                    // Sampling stage. PHIK closes at step 2, when PHIX has been
                    // closed through the row before, and is already closed at the
                    // start of a pass otherwise.
                    phir      <= !sampling || high_after(e, 1, 24);
                    phic      <= !sampling || high_after(e, 2, 24);
                    phik      <= !sampling || high_after(e, 2, 130) || (e == 1 && r == 0 && !after_readout);
                    phin      <= !sampling || high_after(e, 1, 75);
                    valid     <= sampling && (high_after(e, 77, 130) || high_after(e, 133, 181));
                    gain      <= sampling && high_after(e, 77, 130);
                    ten       <= pass_kind == TEST_PASS;
                    linear    <= 1'b1;
                    phia_due   = sampling && e >= 25;
                    phix_due   = sampling && e >= 131;
                    level_due  = pass_kind == TEST_PASS && e >= 25 ? 2'(r) : 2'd0;
                    if (sampling && e == 76)  open_window(step_number, 1'b1);
                    if (sampling && e == 132) open_window(step_number, 1'b0);
                end


                rst_high  <= line_rst;
                rst_low   <= line_low;
                sel       <= line_sel;
                drain_off <= line_off;
                drain_ref <= line_ref;
                drain_gnd <= line_gnd;
            end

            // ADC outputs idle unless the window's schedule sets them
            adc_on  <= 1'b0;
            samp    <= 1'b0;
            park    <= 1'b1;
            bits    <= '0;
            dvalid  <= 1'b0;
            compclk <= 1'b0;
            scan_due = window_running && edge_number >= window_zero - 2;
            if (scan_due) begin
                scan_clock = edge_number - window_zero;
                convert(scan_clock);
                if (scan_clock >= msb_clock(COLUMNS - 1) + 10) window_running = 1'b0;
            end
        end
    end

    // -----------------------------------------------------------------------
    // Falling-edge outputs
    // -----------------------------------------------------------------------
    // Column k is on its bus from max(W + 12.5 ns, E_k - 562.5 ns) to
    // E_k + 12.5 ns. The bus pair of conversion k rises at E_(k-1) + 37.5 ns
    // (W + 12.5 ns for k = 0) and falls with column k. COMPCLK is high for the
    // second half of each clock that holds a trial.

    // Only the conversions next to the current clock can be due, so the
    // search starts a slot before the one that holds the clock.
    always @(negedge clk or negedge rst_n) begin : falling
        logic [COLUMNS-1:0] connected;
        logic               even, odd, pulse;
        int                 msb, first, nearest;

        connected = '0;
        even      = 1'b0;
        odd       = 1'b0;
        pulse     = 1'b0;
        nearest   = (scan_clock - window_lead + 3 * SLOT_CLOCKS) / SLOT_CLOCKS - 3;
        if (rst_n && scan_due)
            for (int k = nearest > 0 ? nearest - 1 : 0; k < COLUMNS && k <= nearest + 2; k++) begin
                msb   = msb_clock(k);
                first = k == 0 ? 0 : msb_clock(k - 1) + 1;
                if (scan_clock >= (msb - 23 > 0 ? msb - 23 : 0) && scan_clock <= msb - 1) connected[k] = 1'b1;
                if (scan_clock >= first && scan_clock <= msb - 1) begin
                    even |= k % 2 == 0;
                    odd  |= k % 2 == 1;
                end
                if (scan_clock >= msb && scan_clock <= msb + 9) pulse = 1'b1;
            end
        colsel   <= connected;
        bus_even <= even;
        bus_odd  <= odd;
        compclk  <= pulse;
    end

endmodule

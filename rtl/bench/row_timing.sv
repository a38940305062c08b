// ---------------------------------------------------------------------------
// row_timing.sv    reference model of the sequencer's row timing
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module row_timing #(
    parameter int ROWS         = 16,
    parameter int TICKS        = 100,
    parameter int LINEAR_TICKS = 200
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            mode,
    input  logic            lin,
    input  logic            start,
    output logic [ROWS-1:0] rst_high,
    output logic [ROWS-1:0] rst_low,
    output logic [ROWS-1:0] sel,
    output logic [ROWS-1:0] drain_off,
    output logic [ROWS-1:0] drain_ref,
    output logic [ROWS-1:0] drain_gnd,
    output logic            phin,
    output logic            phir,
    output logic            phic,
    output logic            phik,
    output logic            phia,
    output logic            phix,
    output logic            linear,
    output logic            tsel0,
    output logic            tsel1,
    output logic            ten,
    output logic            valid,
    output logic            gain
);

    localparam int TEST_ROWS        = 3;
    localparam int LINEAR_TEST_ROWS = 4;

    typedef enum {NO_PASS, RESET_PASS, READOUT_PASS, TEST_PASS} pass_kind_t;

    // -----------------------------------------------------------------------
    // Sampled inputs and pass schedule
    // -----------------------------------------------------------------------
    // Rising edges are numbered from 1 after each reset release, and the
    // inputs sampled at every edge are kept by number (entry 0 is unused).
    // A pass is placed by the number of its start edge P, so the row and
    // edge of any later rising edge follow by division.

    int          edge_number;
    bit          start_at [$];
    bit          mode_at  [$];
    bit          lin_at   [$];

    pass_kind_t  pass_kind;
    bit          pass_linear;
    int          pass_edge;
    bit          readout_follows;
    bit          after_readout;
    int          first_idle_edge;

    logic        phia_due, phix_due;
    logic [1:0]  level_due;

    // Inputs as the two-flop synchroniser hands them over at an edge
    function automatic bit start_synced(int number);
        return number > 2 ? start_at[number - 2] : 1'b0;
    endfunction

    function automatic bit mode_synced(int number);
        return number > 2 ? mode_at[number - 2] : 1'b0;
    endfunction

    function automatic bit lin_synced(int number);
        return number > 2 ? lin_at[number - 2] : 1'b0;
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

    // Closes a pass that ended on the edge before, then starts the pass that
    // follows it directly or the one that START asks for from idle.
    task automatic place(input int number);
        if (pass_kind != NO_PASS
                && number > pass_edge + ticks_in(pass_linear) * rows_in(pass_kind, pass_linear)) begin
            if (pass_kind == RESET_PASS || (pass_kind == READOUT_PASS && readout_follows)) begin
                after_readout   = pass_kind == READOUT_PASS;
                pass_edge       = number - 1;
                pass_kind       = READOUT_PASS;
                readout_follows = 1'b0;
            end else begin
                pass_kind       = NO_PASS;
                first_idle_edge = number;
            end
        end

        if (pass_kind == NO_PASS && start_synced(number)) begin
            pass_kind       = mode_synced(number) ? TEST_PASS : RESET_PASS;
            pass_linear     = lin_synced(number);
            pass_edge       = number;
            readout_follows = 1'b0;
            after_readout   = 1'b0;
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
            start_at        = '{1'b0};
            mode_at         = '{1'b0};
            lin_at          = '{1'b0};
            pass_kind       = NO_PASS;
            pass_linear     = 1'b0;
            pass_edge       = 0;
            readout_follows = 1'b0;
            after_readout   = 1'b0;
            first_idle_edge = -1;
            phia_due        = 1'b0;
            phix_due        = 1'b0;
            level_due       = 2'd0;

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
        end else begin
            edge_number++;
            start_at.push_back(start);
            mode_at.push_back(mode);
            lin_at.push_back(lin);
            place(edge_number);

            ticks   = ticks_in(pass_linear);
            in_pass = pass_kind != NO_PASS && edge_number > pass_edge;
            r       = (edge_number - pass_edge - 1) / ticks;
            e       = (edge_number - pass_edge - 1) % ticks + 1;

            line_rst = '0;
            line_low = '0;
            line_sel = '0;
            line_off = '0;
            line_ref = '0;
            line_gnd = '0;

            // PHIC and PHIK stay open on the first idle edge after a sampling
            // pass and close on the next, once PHIA and PHIX have opened in
            // between.
            if (!in_pass) begin
                phin      <= 1'b1;
                phir      <= 1'b1;
                phic      <= edge_number != first_idle_edge;
                phik      <= edge_number != first_idle_edge;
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

                // Another readout pass follows if START is seen at edge 51
                if (pass_kind == READOUT_PASS && r == ROWS - 1 && e == 51)
                    readout_follows = start_synced(edge_number);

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

            end else begin
                sampling = pass_kind != RESET_PASS;
                last     = r == rows_in(pass_kind, 1'b1) - 1;
                next_row = (r + 1) % ROWS;

                // Another readout pass follows if START is seen at edge 77
                if (pass_kind == READOUT_PASS && last && e == 77)
                    readout_follows = start_synced(edge_number);

                // Row lines. Test rows start at edge 3, after PHIC has closed.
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

                // Sampling stage. PHIK closes at edge 2, when PHIX has been
                // closed through the row before, and is already closed at the
                // start of a pass otherwise.
                phir      <= !sampling || high_after(e, 1, 24);
                phic      <= !sampling || high_after(e, 2, 24);
                phik      <= !sampling || high_after(e, 2, 125) || (e == 1 && r == 0 && !after_readout);
                phin      <= !sampling || high_after(e, 1, 75);
                valid     <= sampling && (high_after(e, 77, 125) || high_after(e, 128, 177));
                gain      <= sampling && high_after(e, 77, 125);
                ten       <= pass_kind == TEST_PASS;
                linear    <= 1'b1;
                phia_due   = sampling && e >= 25;
                phix_due   = sampling && e >= 126;
                level_due  = pass_kind == TEST_PASS && e >= 25 ? 2'(r) : 2'd0;
            end

            rst_high  <= line_rst;
            rst_low   <= line_low;
            sel       <= line_sel;
            drain_off <= line_off;
            drain_ref <= line_ref;
            drain_gnd <= line_gnd;
        end
    end

    // -----------------------------------------------------------------------
    // Falling-edge outputs
    // -----------------------------------------------------------------------

    always @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            phia           <= 1'b0;
            phix           <= 1'b0;
            {tsel1, tsel0} <= 2'd0;
        end else begin
            phia           <= phia_due;
            phix           <= phix_due;
            {tsel1, tsel0} <= level_due;
        end

endmodule

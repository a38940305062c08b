// ---------------------------------------------------------------------------
// row_timing.sv    reference model of the sequencer's row timing
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module row_timing #(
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

    localparam int TEST_ROWS = 3;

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

    pass_kind_t  pass_kind;
    int          pass_edge;
    bit          readout_follows;
    int          first_idle_edge;

    logic        phia_due;
    logic [1:0]  level_due;

    // Inputs as the two-flop synchroniser hands them over at an edge
    function automatic bit start_synced(int number);
        return number > 2 ? start_at[number - 2] : 1'b0;
    endfunction

    function automatic bit mode_synced(int number);
        return number > 2 ? mode_at[number - 2] : 1'b0;
    endfunction

    function automatic int rows_in(pass_kind_t kind);
        return kind == TEST_PASS ? TEST_ROWS : ROWS;
    endfunction

    function automatic bit high_after(int e, int first, int last);
        return e >= first && e <= last;
    endfunction

    // Closes a pass that ended on the edge before, then starts the pass that
    // follows it directly or the one that START asks for from idle.
    task automatic place(input int number);
        if (pass_kind != NO_PASS && number > pass_edge + TICKS * rows_in(pass_kind)) begin
            if (pass_kind == RESET_PASS || (pass_kind == READOUT_PASS && readout_follows)) begin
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
            pass_edge       = number;
            readout_follows = 1'b0;
        end
    endtask

    // -----------------------------------------------------------------------
    // Rising-edge outputs
    // -----------------------------------------------------------------------

    always @(posedge clk or negedge rst_n) begin : rising
        logic [ROWS-1:0] line_rst, line_sel, line_off, line_ref, line_gnd;
        int              r, e, next_row;
        bit              in_pass, sampling;

        if (!rst_n) begin
            edge_number     = 0;
            start_at        = '{1'b0};
            mode_at         = '{1'b0};
            pass_kind       = NO_PASS;
            pass_edge       = 0;
            readout_follows = 1'b0;
            first_idle_edge = -1;
            phia_due        = 1'b0;
            level_due       = 2'd0;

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
            edge_number++;
            start_at.push_back(start);
            mode_at.push_back(mode);
            place(edge_number);

            in_pass = pass_kind != NO_PASS && edge_number > pass_edge;
            r       = (edge_number - pass_edge - 1) / TICKS;
            e       = (edge_number - pass_edge - 1) % TICKS + 1;

            line_rst = '0;
            line_sel = '0;
            line_off = '0;
            line_ref = '0;
            line_gnd = '0;

            // PHIC stays open on the first idle edge after a sampling pass
            // and closes on the next, once PHIA has opened in between.
            if (!in_pass) begin
                phin      <= 1'b1;
                phir      <= 1'b1;
                phic      <= edge_number != first_idle_edge;
                valid     <= 1'b0;
                ten       <= 1'b0;
                phia_due   = 1'b0;
                level_due  = 2'd0;
            end else begin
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

                // Sampling stage
                phir      <= !sampling || high_after(e, 1, 24);
                phic      <= !sampling || high_after(e, 2, 24);
                phin      <= !sampling || high_after(e, 1, 49);
                valid     <= sampling && high_after(e, 51, 99);
                ten       <= pass_kind == TEST_PASS;
                phia_due   = sampling && e >= 25;
                level_due  = pass_kind == TEST_PASS && e <= 24 ? 2'(r + 1) : 2'd0;
            end

            rst_high  <= line_rst;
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
            {tsel1, tsel0} <= 2'd0;
        end else begin
            phia           <= phia_due;
            {tsel1, tsel0} <= level_due;
        end

endmodule

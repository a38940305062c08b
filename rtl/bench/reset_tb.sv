// ---------------------------------------------------------------------------
// reset_tb.sv    reset test of the sequencer from unknown inputs
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam int      ROWS     = 16;
    localparam int      TICKS    = 100;
    localparam int      PHASES   = 12;
    localparam int      BITS     = 6 * ROWS + PHASES;
    localparam realtime SETTLE   = 5;
    localparam realtime WATCHDOG = 2_000_000;

    logic clk = 1'b0, rst_n = 1'bx, mode = 1'bx, lin = 1'bx, start = 1'bx;

    logic [ROWS-1:0] rst_high, rst_low, sel, drain_off, drain_ref, drain_gnd;
    logic            phin, phir, phic, phik, phia, phix, linear, tsel0, tsel1, ten, valid, gain;

    sequencer #(.ROWS(ROWS), .TICKS(TICKS)) dut (
        .clk, .rst_n, .mode, .lin, .start, .rst_high, .rst_low, .sel, .drain_off, .drain_ref, .drain_gnd,
        .phin, .phir, .phic, .phik, .phia, .phix, .linear, .tsel0, .tsel1, .ten, .valid, .gain
    );

    initial begin
        #50;
        forever #50 clk = ~clk;
    end

    // -----------------------------------------------------------------------
    // Unknown output bits
    // -----------------------------------------------------------------------

    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown = '0;
    bit              armed    = 1'b0;
    bit              finished = 1'b0;
    int              checks   = 0;

    assign outputs = {rst_high, rst_low, sel, drain_off, drain_ref, drain_gnd,
                      phin, phir, phic, phik, phia, phix, linear, tsel0, tsel1, ten, valid, gain};

    function automatic string bit_name(int i);
        case (i)
            0:       return "gain";
            1:       return "valid";
            2:       return "ten";
            3:       return "tsel1";
            4:       return "tsel0";
            5:       return "linear";
            6:       return "phix";
            7:       return "phia";
            8:       return "phik";
            9:       return "phic";
            10:      return "phir";
            11:      return "phin";
            default: case ((i - PHASES) / ROWS)
                0:       return $sformatf("drain_gnd[%0d]", (i - PHASES) % ROWS);
                1:       return $sformatf("drain_ref[%0d]", (i - PHASES) % ROWS);
                2:       return $sformatf("drain_off[%0d]", (i - PHASES) % ROWS);
                3:       return $sformatf("sel[%0d]", (i - PHASES) % ROWS);
                4:       return $sformatf("rst_low[%0d]", (i - PHASES) % ROWS);
                default: return $sformatf("rst_high[%0d]", (i - PHASES) % ROWS);
            endcase
        endcase
    endfunction

    task automatic check();
        checks++;
        for (int i = 0; i < BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown[i]) $display("%12.1f ns  %s is %b", $realtime, bit_name(i), outputs[i]);
                unknown[i] = 1'b1;
            end
    endtask

    // Checks begin at the first clock edge that finds the reset asserted
    always @(clk) if (rst_n === 1'b0) armed = 1'b1;

    always @(clk) begin
        #(SETTLE);
        if (armed) check();
    end

    // -----------------------------------------------------------------------
    // Scenario
    // -----------------------------------------------------------------------

    task automatic at(realtime when);
        #(when - $realtime);
    endtask

    initial begin
        // Reset from unknown, with the inputs unknown and then toggling
        at(30);          rst_n = 1'b0;
        at(1_240);       start = 1'b0;
        at(1_350);       lin   = 1'b1;
        at(1_470);       mode  = 1'b1;
        at(1_690);       start = 1'b1;
        at(1_810);       lin   = 1'b0;
        at(1_930);       mode  = 1'b0;
        at(2_160);       start = 1'b0;
        at(2_380);       start = 1'b1;
        at(2_510);       lin   = 1'b1;
        at(2_620);       mode  = 1'b1;
        at(2_840);       start = 1'b0;
        at(2_950);       lin   = 1'b0;
        at(3_070);       mode  = 1'b0;

        // Reset pass and two readout frames
        at(4_030);       rst_n = 1'b1;
        at(5_037);       start = 1'b1;
        at(6_012);       start = 1'b0;
        at(250_043);     start = 1'b1;
        at(400_071);     start = 1'b0;

        // Two test passes
        at(500_023);     mode  = 1'b1;
        at(510_061);     start = 1'b1;
        at(545_083);     start = 1'b0;
        at(580_019);     mode  = 1'b0;

        // Linear reset pass and two frames, then two linear test passes
        at(600_019);     lin   = 1'b1;
        at(610_041);     start = 1'b1;
        at(611_013);     start = 1'b0;
        at(1_100_043);   start = 1'b1;
        at(1_300_071);   start = 1'b0;
        at(1_580_019);   mode  = 1'b1;
        at(1_590_041);   start = 1'b1;
        at(1_680_077);   start = 1'b0;
        at(1_760_019);   mode  = 1'b0;
                         lin   = 1'b0;
        at(1_770_000);

        finished = 1'b1;
        $finish;
    end

    initial begin
        #(WATCHDOG);
        $display("watchdog: the scenario did not end by %0.1f ns", $realtime);
        $finish;
    end

    // A run that stops early has not shown any bit known to its end
    final begin
        if (!finished || checks == 0) begin
            $display("the run stopped before the end of its scenario, after %0d checks", checks);
            unknown = '1;
        end
        $display("unknown_outputs = %0d", $countones(unknown));
    end

endmodule

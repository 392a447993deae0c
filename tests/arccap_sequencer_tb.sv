// =============================================================================
// arccap_sequencer_tb.sv  --  sequencer around a behavioural converter
// =============================================================================

`timescale 1ns/1ps

module arccap_sequencer_tb;

    parameter int SETTLE_CYCLES = 0;

    localparam int  CYCLES = 18 + 4 * SETTLE_CYCLES;
    localparam real PERIOD = 1000.0;
    localparam real VDD    = 1.8;
    localparam real VREF   = 0.9;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, cal = 1'b0, cmp = 1'b0;
    logic        rst, mil, exc, half, calup, caldn, smp, cmpclk, done, over;
    logic [6:0]  t;
    logic [2:0]  b;
    logic [7:0]  f, span;
    logic [12:0] code;

    arccap_sequencer #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .CLK(clk), .RST_N(rst_n), .START(start), .CAL(cal), .CMP(cmp),
        .RST(rst), .MIL(mil), .EXC(exc), .T(t), .B(b), .HALF(half),
        .CALUP(calup), .CALDN(caldn), .SMP(smp), .F(f), .CMPCLK(cmpclk),
        .CODE(code), .SPAN(span), .DONE(done), .OVER(over)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Behavioural converter
    // -------------------------------------------------------------------------

    real sensor       = 0.0;   // Cs in Cu
    real coarse_shift = 0.0;   // Cu added to the coarse charge alone
    real res_held     = VREF;

    function automatic int plate_code();
        int d = 0;
        for (int j = 0; j < 7; j++)
            if (!t[j]) d += 8;
        for (int i = 0; i < 3; i++)
            if (!b[i]) d += 1 << i;
        return d;
    endfunction

    // residue amplifier output, clipped to its swing
    function automatic real residue();
        real charge, v;
        charge = (exc ? sensor + 1.0 : 0.0) - plate_code() - 0.5 * (1 - half);
        if (half)
            charge += coarse_shift;
        v = rst ? VREF : VREF - VDD * charge / 4.0;
        if (v < 0.3)  v = 0.3;
        if (v > 1.45) v = 1.45;
        return v;
    endfunction

    function automatic real top_plate();
        if (smp)
            return residue();
        return res_held + (int'(f) - 128) * VDD / 512.0;
    endfunction

    always @(negedge smp) res_held = residue();

    always @(posedge cmpclk) cmp <= #5 (top_plate() > VREF);

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    int passed = 0, failed = 0;

    // A DONE that never rises would stall the bench, so it is bounded by cycles.
    initial begin
        repeat (5000) @(posedge clk);
        $display("FAIL watchdog: the bench did not finish within 5000 cycles");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

    int clocks_seen = 0;
    int coarse_fires = 0, fine_fires = 0, bad_fires = 0;

    task automatic check(input string what, input logic ok);
        if (ok === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    always @(posedge clk) clocks_seen++;

    // fine code must rest at 128 while the top plate tracks
    always @(posedge cmpclk) begin
        if (smp && half && f == 8'd128 && exc && !rst)
            coarse_fires++;
        else if (!smp && !half && exc && !rst)
            fine_fires++;
        else
            bad_fires++;
    end

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------

    task automatic check_reset_state(input string where);
        check({where, " reset outputs known"},
              (^{rst, mil, exc, t, b, half, calup, caldn, smp, f,
                 cmpclk, code, span, done, over}) !== 1'bx);
        check({where, " reset state"},
              rst && mil && !exc && t == 7'h7f && b == 3'h7 && half &&
              !calup && caldn && !smp && f == 8'd128 && !cmpclk && span == 8'd128);
    endtask

    // raise START for one cycle, return the time of the rising edge that takes it
    task automatic pulse_start(output realtime taken);
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        taken = $realtime;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic convert(input string name, input real cs, input real shift,
                           input int expect_code, input logic expect_over);
        realtime started, finished;
        sensor       = cs;
        coarse_shift = shift;
        coarse_fires = 0;
        fine_fires   = 0;
        bad_fires    = 0;
        pulse_start(started);
        check({name, " DONE low after START"}, !done);
        @(posedge done);
        finished = $realtime;
        check({name, " DONE timing"}, finished - started == CYCLES * PERIOD);
        check({name, " comparator fires"},
              coarse_fires == 6 && fine_fires == 8 && bad_fires == 0);
        if (code !== expect_code[12:0] || over !== expect_over) begin
            failed++;
            $display("FAIL %s: code %0d over %b, expected %0d over %b",
                     name, code, over, expect_code, expect_over);
        end else begin
            passed++;
        end
        @(negedge clk);
        #1;
        check_reset_state({name, " after DONE"});
        check({name, " DONE held"}, done);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        realtime started, finished;
        int      starts;

        #(PERIOD * 2.3);
        check_reset_state("power-up");
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check_reset_state("idle");
        check("idle DONE low", !done);

        // codes: floor(128 Cs/Cu + 192), clipped
        convert("0 fF",               0.01,    0.0,  193, 1'b0);
        convert("500 fF",             49.505,  0.0, 6528, 1'b0);
        convert("250 fF",             24.7531, 0.0, 3360, 1'b0);
        convert("coarse 8",           7.1234,  0.0, 1103, 1'b0);
        convert("code range low end", -1.45,   0.0,    6, 1'b0);
        convert("code range high end", 62.45,  0.0, 8185, 1'b0);
        convert("below range",        -2.0,    0.0,    0, 1'b1);
        convert("above range",        65.0,    0.0, 8191, 1'b1);
        convert("above range, fine",  62.99,   0.0, 8191, 1'b1);
        convert("coarse low, F 255",  20.3,   -2.0, 2687, 1'b1);
        convert("coarse high, F 0",   20.3,    2.0, 2944, 1'b1);

        // START mid-conversion is ignored
        sensor       = 33.3;
        coarse_shift = 0.0;
        pulse_start(started);
        repeat (4) @(posedge clk);
        pulse_start(finished);
        repeat (6) @(posedge clk);
        pulse_start(finished);
        @(posedge done);
        finished = $realtime;
        check("START mid-conversion, DONE timing", finished - started == CYCLES * PERIOD);
        check("START mid-conversion, code", code == 13'd4454 && !over);
        repeat (5) @(posedge clk);
        #1;
        check("no conversion after ignored START", rst && !exc && done);

        // asynchronous reset mid-conversion
        sensor = 12.6;
        pulse_start(started);
        repeat (8) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check_reset_state("asynchronous reset");
        check("asynchronous reset DONE low", !done && code == 13'd0 && !over);
        #(PERIOD);
        rst_n = 1'b1;
        convert("after reset", 12.6, 0.0, 1804, 1'b0);

        // START held high converts back to back
        sensor = 40.2;
        @(negedge clk);
        start  = 1'b1;
        starts = 0;
        repeat (2 * CYCLES + 4) begin
            @(posedge clk);
            #1;
            if (done && code == 13'd5337)
                starts++;
        end
        start = 1'b0;
        check("START held, back-to-back conversions", starts == 2);

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule

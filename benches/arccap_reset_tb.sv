// =============================================================================
// arccap_reset_tb.sv  --  unknown outputs of the sequencer after reset
// =============================================================================

`timescale 1ns/1ps

module arccap_reset_tb;

    localparam real PERIOD            = 1000.0;
    localparam int  OUTPUTS           = 53;
    localparam int  TIMEOUT           = 60;
    localparam int  PAIRS             = 64;
    localparam int  CALIBRATION_EDGES = 2 * (PAIRS * 24 + 24);
    localparam int  SEED              = 1717;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    logic        clk = 1'b0, rst_n, start, cal, cmp;
    logic        span_load = 1'b0;
    logic [10:0] span_in   = 11'd0;
    logic        rst, mil, exc, half, calup, caldn, smp, cmpclk, calerr, done, over;
    logic [6:0]  t;
    logic [2:0]  b;
    logic [7:0]  f;
    logic [10:0] span;
    logic [12:0] code;

    arccap_sequencer dut (
        .CLK(clk), .RST_N(rst_n), .START(start), .CAL(cal),
        .SPAN_LOAD(span_load), .SPAN_IN(span_in), .CMP(cmp),
        .RST(rst), .MIL(mil), .EXC(exc), .T(t), .B(b), .HALF(half),
        .CALUP(calup), .CALDN(caldn), .SMP(smp), .F(f), .CMPCLK(cmpclk),
        .CODE(code), .SPAN(span), .CALERR(calerr), .DONE(done), .OVER(over)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Comparator with a latched output. Its decisions are seeded, or else
    // those of a fine search that ends at F = 191 while CALUP is high and
    // CALDN and B[0] are not low, and at 62 otherwise, which a calibration
    // accepts.
    int decisions = SEED;
    bit searching = 1'b0;

    always @(posedge cmpclk)
        if (searching)
            cmp <= #5 (f > ((calup && caldn && b[0]) ? 8'd191 : 8'd62));
        else
            cmp <= #5 $random(decisions);

    // -------------------------------------------------------------------------
    // Output check
    // -------------------------------------------------------------------------

    logic [OUTPUTS-1:0] outputs;
    string              names [OUTPUTS];
    bit                 seen  [OUTPUTS];
    int                 unknown = 0, checks = 0;

    assign outputs = {rst, mil, exc, t, b, half, calup, caldn, smp, f,
                      cmpclk, code, span, calerr, done, over};

    int name_index = OUTPUTS - 1;

    task automatic name_bus(input string bus, input int width);
        for (int j = width - 1; j >= 0; j--) begin
            // Icarus loses a string that comes out of ?:, so this stays an if
            if (width == 1)
                names[name_index] = bus;
            else
                names[name_index] = $sformatf("%s[%0d]", bus, j);
            name_index--;
        end
    endtask

    initial begin
        name_bus("RST", 1);    name_bus("MIL", 1);   name_bus("EXC", 1);
        name_bus("T", 7);      name_bus("B", 3);     name_bus("HALF", 1);
        name_bus("CALUP", 1);  name_bus("CALDN", 1); name_bus("SMP", 1);
        name_bus("F", 8);      name_bus("CMPCLK", 1);
        name_bus("CODE", 13);  name_bus("SPAN", 11);  name_bus("CALERR", 1);
        name_bus("DONE", 1);   name_bus("OVER", 1);
        if (name_index != -1)
            $fatal(1, "output names cover %0d of %0d bits", OUTPUTS - 1 - name_index, OUTPUTS);
    end

    task automatic inspect(input string phase);
        checks++;
        for (int j = 0; j < OUTPUTS; j++)
            if ((outputs[j] === 1'bx || outputs[j] === 1'bz) && !seen[j]) begin
                seen[j] = 1'b1;
                unknown++;
                $display("unknown: %s is %b at %0.1f ns (%s)", names[j], outputs[j],
                         $realtime, phase);
            end
    endtask

    // check 1 ns after each of the next edges
    task automatic inspect_edges(input int edges, input string phase);
        repeat (edges) begin
            @(clk);
            #1;
            inspect(phase);
        end
    endtask

    // -------------------------------------------------------------------------
    // Reset, release, one conversion
    // -------------------------------------------------------------------------

    // START rises after a falling edge and is taken at the next rising edge,
    // or held over a calibration that runs when it arrives
    task automatic convert(input string phase, input int limit);
        int edges = 2;
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        #1;
        inspect(phase);
        @(negedge clk);
        start = 1'b0;
        #1;
        inspect(phase);
        while (!done) begin
            if (edges++ == limit)
                $fatal(1, "%s: no DONE within %0d clock edges", phase, limit);
            inspect_edges(1, phase);
        end
        $display("%s: DONE %0d edges after START, code %0d, SPAN %0d, CALERR %0d",
                 phase, edges, code, span, calerr);
        inspect_edges(4, phase);
    endtask

    // CAL for one cycle, then every edge of the calibration
    task automatic calibrate(input string phase);
        @(negedge clk);
        cal = 1'b1;
        @(negedge clk);
        cal = 1'b0;
        inspect_edges(CALIBRATION_EDGES, phase);
    endtask

    initial begin
        start = 1'b0;
        cal   = 1'b0;
        cmp   = 1'b0;

        // RST_N starts unknown, so its step to 0 is the falling edge of a
        // power-up reset, and the asynchronous reset takes it at once
        #1;
        rst_n = 1'b0;
        inspect_edges(4, "reset, known inputs");

        // reset held with START, CAL and the comparator unknown
        start = 1'bx;
        cal   = 1'bx;
        cmp   = 1'bx;
        inspect_edges(4, "reset, START, CAL and CMP unknown");

        // release while CLK is low, the comparator still unknown; the
        // calibration after reset holds the START of the first conversion
        @(negedge clk);
        start = 1'b0;
        cal   = 1'b0;
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1;
        inspect("release, CLK low");
        inspect_edges(8, "calibration after release, CLK low");
        convert("conversion after the calibration", CALIBRATION_EDGES + TIMEOUT);

        // an accepted calibration, its division and a conversion with the span
        searching = 1'b1;
        calibrate("accepted calibration");
        searching = 1'b0;
        convert("conversion after the accepted calibration", TIMEOUT);

        // reset in the division of a second accepted calibration
        searching = 1'b1;
        @(negedge clk);
        cal = 1'b1;
        @(negedge clk);
        cal = 1'b0;
        repeat (PAIRS * 24 + 6) @(posedge clk);
        searching = 1'b0;
        #(PERIOD / 4);
        rst_n = 1'b0;
        cal   = 1'bx;
        cmp   = 1'bx;
        #1;
        inspect("reset in the division");
        inspect_edges(4, "reset in the division");
        @(negedge clk);
        cal = 1'b0;
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1;
        inspect("release after the division");
        inspect_edges(CALIBRATION_EDGES, "calibration after the division reset");

        // reset mid-conversion, release while CLK is high
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        @(negedge clk);
        start = 1'b0;
        repeat (6) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        start = 1'bx;
        cmp   = 1'bx;
        #1;
        inspect("reset mid-conversion");
        inspect_edges(4, "reset mid-conversion");
        @(negedge clk);
        start = 1'b0;
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1;
        inspect("release, CLK high");
        inspect_edges(8, "calibration after release, CLK high");
        convert("conversion after release, CLK high", CALIBRATION_EDGES + TIMEOUT);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule

// =============================================================================
// sequencer_tb.sv  --  self-checking sequencer testbench on the model
// =============================================================================

`timescale 1ns/1ps

module sequencer_tb;

    parameter int SETTLE_CYCLES = 0;

    localparam real PERIOD      = 1000.0;
    localparam real UNIT_FF     = 10.125;
    localparam real FULL_FF     = 500.0;
    localparam int  DONE_CYCLE  = 18 + 4 * SETTLE_CYCLES;
    localparam int  COARSE_LAST = 7 + 4 * SETTLE_CYCLES;
    localparam int  SAMPLE_OPEN = COARSE_LAST + 2;
    localparam int  FINE_FIRST  = COARSE_LAST + 3;
    localparam int  FINE_LAST   = FINE_FIRST + 7;
    localparam int  DECISIONS   = 14;
    localparam int  RAMP_POINTS = 200;

    // -------------------------------------------------------------------------
    // Converter
    // -------------------------------------------------------------------------

    logic        clk = 1'b0, rst_n, start = 1'b0;
    logic [12:0] code;
    logic [7:0]  span;
    logic        done, over;
    real         sensor = 0.0;

    arccap_model #(.SETTLE_CYCLES(SETTLE_CYCLES)) converter (
        .CLK(clk), .RST_N(rst_n), .START(start), .CAL(1'b0), .SENSOR_FF(sensor),
        .CODE(code), .SPAN(span), .DONE(done), .OVER(over)
    );

    always #(PERIOD / 2) clk = ~clk;

    // RST_N falls from unknown after time 0, so the asynchronous reset sees
    // an edge before the first clock edge
    initial #1 rst_n = 1'b0;

    // -------------------------------------------------------------------------
    // Check count
    // -------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic expect_that(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Edge logs, in half periods from the START edge
    // -------------------------------------------------------------------------

    bit    watching = 1'b0;
    int    origin   = 0;
    string rst_log, mil_log, exc_log, smp_log, half_log, cmpclk_log, done_log;

    function automatic int half_now();
        return int'($realtime / (PERIOD / 2));
    endfunction

    function automatic string mark(input logic level);
        string edge_name;
        edge_name = (level === 1'b1) ? "+" : (level === 1'b0) ? "-" : "x";
        return $sformatf(" %0d%s", half_now() - origin, edge_name);
    endfunction

    always @(converter.rst)    if (watching) rst_log    = {rst_log,    mark(converter.rst)};
    always @(converter.mil)    if (watching) mil_log    = {mil_log,    mark(converter.mil)};
    always @(converter.exc)    if (watching) exc_log    = {exc_log,    mark(converter.exc)};
    always @(converter.smp)    if (watching) smp_log    = {smp_log,    mark(converter.smp)};
    always @(converter.half)   if (watching) half_log   = {half_log,   mark(converter.half)};
    always @(converter.cmpclk) if (watching) cmpclk_log = {cmpclk_log, mark(converter.cmpclk)};
    always @(done)             if (watching) done_log   = {done_log,   mark(done)};

    // comparator pulses over the whole run, and any outside a conversion
    int pulses = 0;
    int stray  = 0;
    int done_rises = 0;

    always @(posedge converter.cmpclk) begin
        pulses++;
        if (!watching)
            stray++;
    end

    always @(posedge done)
        done_rises++;

    // -------------------------------------------------------------------------
    // Schedule of the architecture
    // -------------------------------------------------------------------------

    // rising-edge cycle of coarse decision k, with the extra settling
    // cycles ahead of decisions 2 to 5
    function automatic int coarse_cycle(input int k);
        return 2 + k + SETTLE_CYCLES * ((k < 4) ? k : 4);
    endfunction

    function automatic string at(input int half_period, input bit rising);
        return $sformatf(" %0d%s", half_period, rising ? "+" : "-");
    endfunction

    function automatic string pulses_expected();
        string text = "";
        for (int k = 0; k < 6; k++)
            text = {text, at(2 * coarse_cycle(k), 1), at(2 * coarse_cycle(k) + 1, 0)};
        for (int c = FINE_FIRST; c <= FINE_LAST; c++)
            text = {text, at(2 * c, 1), at(2 * c + 1, 0)};
        return text;
    endfunction

    // -------------------------------------------------------------------------
    // One conversion
    // -------------------------------------------------------------------------

    bit done_was_high;
    int rises_at_open;
    int conversions = 0;

    // called just after a falling edge; the next rising edge is the START edge
    task automatic open_window();
        rst_log       = "";
        mil_log       = "";
        exc_log       = "";
        smp_log       = "";
        half_log      = "";
        cmpclk_log    = "";
        done_log      = "";
        done_was_high = (done === 1'b1);
        rises_at_open = done_rises;
        origin        = half_now() + 1;
        watching      = 1'b1;
    endtask

    task automatic begin_conversion(input real value, input bit hold);
        @(negedge clk);
        sensor = value;
        start  = 1'b1;
        #1 open_window();
        if (!hold) begin
            @(negedge clk);
            start = 1'b0;
        end
    endtask

    function automatic int plate_code();
        int value = 0;
        for (int j = 0; j < 7; j++)
            if (converter.t[j] === 1'b0)
                value += 8;
        for (int i = 0; i < 3; i++)
            if (converter.b[i] === 1'b0)
                value += 1 << i;
        return value;
    endfunction

    function automatic bit thermometer(input logic [6:0] plates);
        for (int j = 1; j < 7; j++)
            if (plates[j] === 1'b0 && plates[j - 1] !== 1'b0)
                return 1'b0;
        return !$isunknown(plates);
    endfunction

    task automatic compare_edges(input string label, input string name,
                                 input string seen, input string expected);
        expect_that(seen == expected,
                    $sformatf("%s: %s edges at half periods%s, expected%s",
                              label, name, seen, expected));
    endtask

    task automatic check_schedule(input string label);
        string done_expected;
        done_expected = at(2 * DONE_CYCLE, 1);
        if (done_was_high)
            done_expected = {at(0, 0), done_expected};
        compare_edges(label, "RST",    rst_log,    {at(2, 0), at(2 * DONE_CYCLE, 1)});
        compare_edges(label, "MIL",    mil_log,    at(3, 0));
        compare_edges(label, "EXC",    exc_log,    at(3, 1));
        compare_edges(label, "SMP",    smp_log,    {at(3, 1), at(2 * SAMPLE_OPEN + 1, 0)});
        compare_edges(label, "HALF",   half_log,   at(2 * COARSE_LAST + 1, 0));
        compare_edges(label, "CMPCLK", cmpclk_log, pulses_expected());
        compare_edges(label, "DONE",   done_log,   done_expected);
    endtask

    // reset state of cycle 0, also held between conversions
    task automatic check_idle(input string label);
        expect_that(converter.rst === 1'b1 && converter.mil === 1'b1 && converter.exc === 1'b0 &&
                    converter.smp === 1'b0 && converter.half === 1'b1 &&
                    converter.t === 7'h7f && converter.b === 3'h7 && converter.f === 8'd128,
                    $sformatf("%s: idle state RST %b MIL %b EXC %b SMP %b HALF %b T %b B %b F %0d",
                              label, converter.rst, converter.mil, converter.exc, converter.smp,
                              converter.half, converter.t, converter.b, converter.f));
    endtask

    // Waits for DONE, checks the code and the schedule, and returns just
    // after the falling edge that follows DONE.
    task automatic finish_conversion(input bit against_ideal, input bit expect_over, output int result);
        string      label;
        int         coarse, fine, expected, ideal;
        logic [7:0] searched;
        real        held;

        label  = $sformatf("%.3f fF", sensor);
        result = -1;
        while (done_rises == rises_at_open) begin
            @(posedge clk);
            #1;
            if (half_now() - origin > 2 * DONE_CYCLE + 8) begin
                watching = 1'b0;
                expect_that(1'b0, $sformatf("%s: no DONE within %0d cycles", label, DONE_CYCLE + 4));
                return;
            end
        end
        watching = 1'b0;
        conversions++;
        check_schedule(label);

        // code against the plates, the fine code and the held top plate
        coarse   = plate_code();
        fine     = converter.f;
        held     = converter.top_held;
        searched = converter.fine_search(held);
        expected = 128 * coarse + fine;
        if (expected > 8191)
            expected = 8191;
        expect_that(thermometer(converter.t),
                    $sformatf("%s: T %b is not a thermometer code", label, converter.t));
        expect_that(converter.f === searched,
                    $sformatf("%s: fine code %0d, search from TOP %.6f V gives %0d",
                              label, converter.f, held, searched));
        expect_that(code === expected[12:0],
                    $sformatf("%s: CODE %0d, plates %0d and fine code %0d give %0d",
                              label, code, coarse, fine, expected));
        expect_that(over === expect_over,
                    $sformatf("%s: OVER %b, expected %b", label, over, expect_over));
        if (against_ideal && !expect_over) begin
            ideal = int'($floor(128.0 * sensor / UNIT_FF + 192.0));
            expect_that(code >= ideal - 1 && code <= ideal + 1,
                        $sformatf("%s: CODE %0d, ideal %0d", label, code, ideal));
        end
        result = code;

        @(negedge clk);
        #1 check_idle(label);
    endtask

    task automatic convert(input real value, input bit against_ideal, output int result);
        begin_conversion(value, 1'b0);
        finish_conversion(against_ideal, value < 0.0 || value > FULL_FF, result);
    endtask

    // -------------------------------------------------------------------------
    // Design values: sensor list, out of range, back to back, START ignored
    // -------------------------------------------------------------------------

    // ends, coarse decision bands of 208.6 and 258.5 fF, coarse steps at
    // whole units, thermometer carries at 8, 16, 24, 32, 40 and 48 units, and
    // the saturating trial at 46.45 units
    real listed_values [] = '{
        0.0,     0.05,    5.0,     10.1,    10.125,  10.15,   25.0,    40.0,
        60.75,   70.85,   70.875,  70.9,    100.0,   125.0,   150.0,   151.875,
        161.9,   162.0,   175.0,   200.0,   202.45,  202.5,   202.55,  208.5,
        208.6,   208.7,   225.0,   232.875, 250.0,   253.1,   253.125, 253.15,
        258.4,   258.5,   258.6,   275.0,   300.0,   313.85,  313.875, 313.9,
        325.0,   350.0,   375.0,   394.875, 400.0,   425.0,   450.0,   470.3,
        475.0,   475.875, 490.0,   496.125, 499.95,  500.0
    };

    real chain_values [] = '{125.0, 258.5, 0.0, 500.0, 208.6};

    task automatic listed_suite();
        int result;

        foreach (listed_values[n])
            convert(listed_values[n], 1'b1, result);

        convert(-40.0, 1'b1, result);
        convert(900.0, 1'b1, result);

        // START held high across DONE
        begin_conversion(chain_values[0], 1'b1);
        for (int n = 1; n < chain_values.size(); n++) begin
            finish_conversion(1'b1, 1'b0, result);
            sensor = chain_values[n];
            open_window();
            if (n == chain_values.size() - 1) begin
                @(negedge clk);
                start = 1'b0;
            end
        end
        finish_conversion(1'b1, 1'b0, result);

        // START pulses in the coarse search and in the last fine cycle
        begin_conversion(333.3, 1'b0);
        repeat (3) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (FINE_LAST - 5) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        finish_conversion(1'b1, 1'b0, result);

        // no conversion may follow from those pulses
        open_window();
        repeat (DONE_CYCLE + 4) @(negedge clk);
        watching = 1'b0;
        expect_that({rst_log, exc_log, smp_log, cmpclk_log, done_log} == "",
                    $sformatf("idle after ignored START: RST%s EXC%s SMP%s CMPCLK%s DONE%s",
                              rst_log, exc_log, smp_log, cmpclk_log, done_log));
    endtask

    // -------------------------------------------------------------------------
    // Skewed parameters: ramp
    // -------------------------------------------------------------------------

    task automatic skewed_suite();
        int result, previous;
        real value;

        previous = -1;
        for (int n = 0; n < RAMP_POINTS; n++) begin
            value = FULL_FF * n / (RAMP_POINTS - 1);
            convert(value, 1'b0, result);
            if (n > 0)
                expect_that(result > previous,
                            $sformatf("%.3f fF: CODE %0d after %0d", value, result, previous));
            previous = result;
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    string suite;

    initial begin
        if (!$value$plusargs("suite=%s", suite))
            $fatal(1, "sequencer_tb: no +suite=design or +suite=skewed");
        if (suite != "design" && suite != "skewed")
            $fatal(1, "sequencer_tb: unknown suite %s", suite);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        #1 check_idle("after reset");

        if (suite == "design")
            listed_suite();
        else
            skewed_suite();

        repeat (2) @(negedge clk);
        expect_that(pulses == DECISIONS * conversions && stray == 0,
                    $sformatf("%0d CMPCLK pulses for %0d conversions, %0d outside them",
                              pulses, conversions, stray));
        $display("conversions = %0d", conversions);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

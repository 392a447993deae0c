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

    localparam int  PAIRS              = 64;
    localparam int  PAIR_CYCLES        = 24;
    localparam int  CALIBRATION_CYCLES = PAIRS * PAIR_CYCLES + 20;
    localparam int  PAIR_DECISIONS     = 16;
    localparam int  SPAN_LOW           = 960;
    localparam int  SPAN_HIGH          = 1088;
    localparam int  DIVIDE_CYCLES      = 20;

    // units stepped in turn, starting with CALUP
    localparam int  CALUP_PAIR         = 0;
    localparam int  CALDN_PAIR         = 1;
    localparam int  B0_PAIR            = 2;

    // -------------------------------------------------------------------------
    // Converter
    // -------------------------------------------------------------------------

    logic        clk = 1'b0, rst_n, start = 1'b0, cal = 1'b0;
    logic        span_load = 1'b0;
    logic [10:0] span_in   = 11'd0;
    logic [12:0] code;
    logic [10:0] span;
    logic        calerr, done, over;
    real         sensor = 0.0;

    arccap_model #(.SETTLE_CYCLES(SETTLE_CYCLES)) converter (
        .CLK(clk), .RST_N(rst_n), .START(start), .CAL(cal),
        .SPAN_LOAD(span_load), .SPAN_IN(span_in), .SENSOR_FF(sensor),
        .CODE(code), .SPAN(span), .CALERR(calerr), .DONE(done), .OVER(over)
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
    string calup_log, caldn_log, b0_log, plate_log;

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
    always @(converter.calup)  if (watching) calup_log  = {calup_log,  mark(converter.calup)};
    always @(converter.caldn)  if (watching) caldn_log  = {caldn_log,  mark(converter.caldn)};
    always @(converter.b[0])   if (watching) b0_log     = {b0_log,     mark(converter.b[0])};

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

    // plates and fine code of the last conversion at DONE
    int last_coarse, last_fine;

    // called just after a falling edge; the next rising edge is the START edge
    task automatic open_window();
        rst_log       = "";
        mil_log       = "";
        exc_log       = "";
        smp_log       = "";
        half_log      = "";
        cmpclk_log    = "";
        done_log      = "";
        calup_log     = "";
        caldn_log     = "";
        b0_log        = "";
        plate_log     = "";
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
        compare_edges(label, "CALUP",  calup_log,  "");
        compare_edges(label, "CALDN",  caldn_log,  "");
    endtask

    // reset state of cycle 0, also held between conversions
    task automatic check_idle(input string label);
        expect_that(converter.rst === 1'b1 && converter.mil === 1'b1 && converter.exc === 1'b0 &&
                    converter.smp === 1'b0 && converter.half === 1'b1 && converter.calup === 1'b0 &&
                    converter.caldn === 1'b1 && converter.t === 7'h7f && converter.b === 3'h7 &&
                    converter.f === 8'd128,
                    $sformatf("%s: idle state RST %b MIL %b EXC %b SMP %b HALF %b CALUP %b CALDN %b T %b B %b F %0d",
                              label, converter.rst, converter.mil, converter.exc, converter.smp,
                              converter.half, converter.calup, converter.caldn, converter.t,
                              converter.b, converter.f));
    endtask

    // Waits for DONE, checks the code and the schedule, and returns just
    // after the falling edge that follows DONE.
    task automatic finish_conversion(input bit against_ideal, input bit expect_over, output int result);
        string      label;
        int         coarse, fine, expected, ideal;
        logic [7:0] searched;
        real        held;

        label  = $sformatf("%.3f fF, SPAN %0d", sensor, span);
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
        coarse      = plate_code();
        fine        = converter.f;
        held        = converter.top_held;
        last_coarse = coarse;
        last_fine   = fine;
        searched    = converter.fine_search(held);
        expect_that(thermometer(converter.t),
                    $sformatf("%s: T %b is not a thermometer code", label, converter.t));
        expect_that(converter.f === searched,
                    $sformatf("%s: fine code %0d, search from TOP %.6f V gives %0d",
                              label, converter.f, held, searched));
        expect_that(code_fits(code, coarse, fine, span),
                    $sformatf("%s: CODE %0d, plates %0d, fine code %0d and SPAN %0d give %s",
                              label, code, coarse, fine, span, code_expected(coarse, fine, span)));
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
    // Code from D, F and SPAN
    // -------------------------------------------------------------------------

    // N = 128 D + 128 + 128 (F - 128) / S with S = SPAN / 8, rounded to the
    // nearest code, and either neighbour at an exact half; clipped to 0 to 8191
    function automatic int code_bound(input int coarse, input int fine, input int span_eighths,
                                      input bit upper);
        real exact;
        int  nearest;
        exact   = 128.0 * coarse + 128.0 + 1024.0 * (fine - 128) / span_eighths;
        nearest = int'($floor(exact + 0.5));
        if (!upper && $abs(exact + 0.5 - nearest) < 1.0e-9)
            nearest = nearest - 1;
        if (nearest < 0)    nearest = 0;
        if (nearest > 8191) nearest = 8191;
        return nearest;
    endfunction

    function automatic bit code_fits(input logic [12:0] value, input int coarse, input int fine,
                                     input logic [10:0] span_eighths);
        if ($isunknown(value) || $isunknown(span_eighths) || span_eighths == 0)
            return 1'b0;
        return value >= code_bound(coarse, fine, span_eighths, 1'b0)
            && value <= code_bound(coarse, fine, span_eighths, 1'b1);
    endfunction

    function automatic string code_expected(input int coarse, input int fine, input logic [10:0] span_eighths);
        int low, high;
        if ($isunknown(span_eighths) || span_eighths == 0)
            return "no code";
        low  = code_bound(coarse, fine, span_eighths, 1'b0);
        high = code_bound(coarse, fine, span_eighths, 1'b1);
        return (low == high) ? $sformatf("%0d", low) : $sformatf("%0d or %0d", low, high);
    endfunction

    // -------------------------------------------------------------------------
    // Calibration
    // -------------------------------------------------------------------------

    // Residues held as SMP opens, and F at the rising edges that end each
    // half of a pair: F1 at pair cycle 12 and F2 at pair cycle 23, as RST
    // closes. F moves on falling edges only, so these edges see it settled.
    bit         calibrating = 1'b0;
    real        helds [$];
    int         first_seen [$];
    int         second_seen [$];
    int         calibrations = 0;

    always @(negedge converter.smp)
        if (calibrating)
            #1 helds.push_back(converter.top_held);

    always @(posedge clk)
        if (calibrating && half_now() - origin < 2 * PAIRS * PAIR_CYCLES) begin
            if ((half_now() - origin) % (2 * PAIR_CYCLES) == 24)
                first_seen.push_back(converter.f);
            if ((half_now() - origin) % (2 * PAIR_CYCLES) == 46)
                second_seen.push_back(converter.f);
        end

    // the coarse plates other than B[0] never move in a calibration
    always @(converter.t or converter.b[2:1])
        if (watching && calibrating)
            plate_log = {plate_log, $sformatf(" %0d T %b B %b", half_now() - origin,
                                              converter.t, converter.b)};

    function automatic int unit_of(input int pair);
        return pair % 3;
    endfunction

    // one edge pair in every pair of the given unit, or of every unit for -1
    function automatic string pair_edges(input int from, input int to, input bit rising,
                                         input int unit);
        string text = "";
        for (int pair = 0; pair < PAIRS; pair++)
            if (unit < 0 || unit_of(pair) == unit)
                text = {text, at(2 * PAIR_CYCLES * pair + from, rising),
                        at(2 * PAIR_CYCLES * pair + to, !rising)};
        return text;
    endfunction

    // CALUP rises after F1 in a CALUP pair and with HALF in the others
    function automatic string calup_edges();
        string text = "";
        for (int pair = 0; pair < PAIRS; pair++)
            text = {text, at(2 * PAIR_CYCLES * pair + ((unit_of(pair) == CALUP_PAIR) ? 25 : 3), 1),
                    at(2 * PAIR_CYCLES * pair + 2 * PAIR_CYCLES - 1, 0)};
        return text;
    endfunction

    function automatic string calibration_smp();
        string text = "";
        for (int pair = 0; pair < PAIRS; pair++)
            for (int half_pair = 0; half_pair < 2; half_pair++)
                text = {text, at(2 * PAIR_CYCLES * pair + 22 * half_pair + 3, 1),
                        at(2 * PAIR_CYCLES * pair + 22 * half_pair + 7, 0)};
        return text;
    endfunction

    function automatic string calibration_pulses();
        string text = "";
        for (int pair = 0; pair < PAIRS; pair++)
            for (int c = 0; c < PAIR_CYCLES; c++)
                if ((c >= 4 && c <= 11) || (c >= 15 && c <= 22))
                    text = {text, at(2 * (PAIR_CYCLES * pair + c), 1),
                            at(2 * (PAIR_CYCLES * pair + c) + 1, 0)};
        return text;
    endfunction

    // Called just after the falling edge ahead of the rising edge that starts
    // the calibration. Checks the schedule of every pair, F1 and F2 on the bus
    // against the search from each held residue, and SPAN and CALERR against
    // the pairs. Returns just after the rising edge at which the sequencer
    // falls idle, so a held START begins on the next one.
    task automatic watch_calibration(input string label, input bit expect_accept);
        logic [10:0] previous_span;
        int          first, second, total, eighths;
        bit          clipped, accept;
        string       clip_note, verdict;

        previous_span = span;
        helds.delete();
        first_seen.delete();
        second_seen.delete();
        open_window();
        calibrating = 1'b1;
        repeat (CALIBRATION_CYCLES + 1) @(posedge clk);
        #1;
        watching    = 1'b0;
        calibrating = 1'b0;
        calibrations++;

        compare_edges(label, "RST",    rst_log,    pair_edges(2, 2 * PAIR_CYCLES - 2, 0, -1));
        compare_edges(label, "MIL",    mil_log,    pair_edges(3, 2 * PAIR_CYCLES - 1, 0, -1));
        compare_edges(label, "HALF",   half_log,   pair_edges(3, 2 * PAIR_CYCLES - 1, 0, -1));
        compare_edges(label, "CALUP",  calup_log,  calup_edges());
        compare_edges(label, "CALDN",  caldn_log,  pair_edges(25, 2 * PAIR_CYCLES - 1, 0, CALDN_PAIR));
        compare_edges(label, "B[0]",   b0_log,     pair_edges(25, 2 * PAIR_CYCLES - 1, 0, B0_PAIR));
        compare_edges(label, "T and B[2:1]", plate_log, "");
        compare_edges(label, "SMP",    smp_log,    calibration_smp());
        compare_edges(label, "CMPCLK", cmpclk_log, calibration_pulses());
        compare_edges(label, "EXC",    exc_log,    "");
        compare_edges(label, "DONE",   done_log,   "");

        expect_that(helds.size() == 2 * PAIRS && first_seen.size() == PAIRS && second_seen.size() == PAIRS,
                    $sformatf("%s: %0d held residues, %0d F1 and %0d F2 for %0d pairs",
                              label, helds.size(), first_seen.size(), second_seen.size(), PAIRS));
        if (helds.size() != 2 * PAIRS || first_seen.size() != PAIRS || second_seen.size() != PAIRS)
            return;

        // F2 - F1 for a rising unit, F1 - F2 for a falling one
        total   = 0;
        clipped = 1'b0;
        for (int pair = 0; pair < PAIRS; pair++) begin
            first  = converter.fine_search(helds[2 * pair]);
            second = converter.fine_search(helds[2 * pair + 1]);
            expect_that(first_seen[pair] == first && second_seen[pair] == second,
                        $sformatf("%s: pair %0d shows F1 %0d and F2 %0d, searches give %0d and %0d",
                                  label, pair, first_seen[pair], second_seen[pair], first, second));
            if (unit_of(pair) == CALUP_PAIR)
                total += second - first;
            else
                total += first - second;
            clipped |= first == 0 || first == 255 || second == 0 || second == 255;
        end
        eighths = (total + 4) >>> 3;
        accept  = !clipped && eighths >= SPAN_LOW && eighths <= SPAN_HIGH;
        $display("%s: pairs sum to %0d, SPAN %0d, CALERR %b", label, total, span, calerr);

        // Icarus loses a string that comes out of ?:, so these stay ifs
        clip_note = "";
        if (clipped)
            clip_note = " with a clipped code";
        verdict = "reject";
        if (expect_accept)
            verdict = "accept";
        expect_that(accept == expect_accept,
                    $sformatf("%s: the pairs sum to %0d%s, which the calibration must %s",
                              label, total, clip_note, verdict));
        expect_that(span === (accept ? eighths : previous_span) && calerr === !accept,
                    $sformatf("%s: SPAN %0d CALERR %b, pairs sum to %0d%s from SPAN %0d",
                              label, span, calerr, total, clip_note, previous_span));
        check_idle(label);
    endtask

    // CAL for one cycle from a falling edge
    task automatic calibrate(input string label, input bit expect_accept);
        @(negedge clk);
        cal = 1'b1;
        #1;
        fork
            watch_calibration(label, expect_accept);
            begin
                @(negedge clk);
                cal = 1'b0;
            end
        join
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
    // Design values: spans, rejected calibrations, START and CAL while busy
    // -------------------------------------------------------------------------

    real span_values [] = '{0.0, 5.0, 40.0, 125.0, 202.5, 250.0, 313.875, 480.0, 499.95, 500.0};

    task automatic convert_span_values();
        int result;
        foreach (span_values[n])
            convert(span_values[n], 1'b0, result);
        convert(-40.0, 1'b0, result);
        convert(900.0, 1'b0, result);
    endtask

    // CALUP, CALDN and B[0] scaled from their design charges, so that the
    // calibration measures spans above and below 128 that the conversions
    // then apply, half of them without the calibration noise, so that SPAN
    // holds whole codes; then units apart, spans outside the window and
    // clipped codes. The conversions run on the design charges.
    real design_calup, design_caldn, design_b0;

    task automatic scale_units(input real up, input real down, input real lsb);
        converter.calup_charge = design_calup * up;
        converter.caldn_charge = design_caldn * down;
        converter.b_charge[0]  = design_b0 * lsb;
    endtask

    task automatic span_suite();
        real design_half;
        real accepted [] = '{0.955, 0.98, 1.025, 1.05};
        real rejected [] = '{0.92, 1.08, 1.7, -1.0};
        int  start_delays [] = '{30, PAIRS * PAIR_CYCLES + 10};
        int  result;

        design_calup = converter.calup_charge;
        design_caldn = converter.caldn_charge;
        design_b0    = converter.b_charge[0];
        foreach (accepted[n]) begin
            scale_units(accepted[n], accepted[n], accepted[n]);
            converter.calibration_noise = n % 2;
            calibrate($sformatf("calibration, units x %.3f", accepted[n]), 1'b1);
            expect_that(calerr === 1'b0 && (span > 11'd1024) == (accepted[n] > 1.0),
                        $sformatf("units x %.3f: SPAN %0d CALERR %b", accepted[n], span, calerr));
            scale_units(1.0, 1.0, 1.0);
            convert_span_values();
        end

        // each unit apart, so that SPAN depends on every kind of pair
        converter.calibration_noise = 1;
        scale_units(1.04, 0.99, 0.97);
        calibrate("calibration, units x 1.040, 0.990 and 0.970", 1'b1);
        scale_units(1.0, 1.0, 1.0);
        convert_span_values();

        foreach (rejected[n]) begin
            scale_units(rejected[n], rejected[n], rejected[n]);
            calibrate($sformatf("calibration, units x %.3f", rejected[n]), 1'b0);
            expect_that(calerr === 1'b1,
                        $sformatf("units x %.3f: CALERR %b, expected a rejection", rejected[n], calerr));
            scale_units(1.0, 1.0, 1.0);
            convert(250.0, 1'b0, result);
        end

        // A HALF unit of 1.05 Cu clips F1 of the CALUP pairs and F2 of the
        // others at 0, with a sum of pairs that the window alone would take
        design_half           = converter.half_charge;
        converter.half_charge = design_half * 2.1;
        calibrate("calibration, codes clipped at 0", 1'b0);
        expect_that(calerr === 1'b1,
                    $sformatf("codes clipped at 0: CALERR %b, expected a rejection", calerr));
        converter.half_charge = design_half;

        // a good calibration clears CALERR
        calibrate("calibration after the rejections", 1'b1);
        expect_that(calerr === 1'b0, $sformatf("CALERR %b after a good calibration", calerr));

        // A START pulse in the pairs, then one in the division, is kept, and
        // the conversion follows the calibration by one cycle
        foreach (start_delays[n]) begin
            sensor = 313.875 - 100.0 * n;
            fork
                calibrate($sformatf("calibration with START after %0d cycles", start_delays[n]), 1'b1);
                begin
                    repeat (start_delays[n]) @(negedge clk);
                    start = 1'b1;
                    @(negedge clk);
                    start = 1'b0;
                end
            join
            @(negedge clk);
            #1 open_window();
            finish_conversion(1'b1, 1'b0, result);
        end

        // CAL and START together while idle: the calibration runs first
        sensor = 125.0;
        @(negedge clk);
        start = 1'b1;
        cal   = 1'b1;
        #1;
        fork
            watch_calibration("calibration with START", 1'b1);
            begin
                @(negedge clk);
                start = 1'b0;
                cal   = 1'b0;
            end
        join
        @(negedge clk);
        #1 open_window();
        finish_conversion(1'b1, 1'b0, result);

        // CAL during a conversion is not sampled
        begin_conversion(258.5, 1'b0);
        repeat (4) @(negedge clk);
        cal = 1'b1;
        @(negedge clk);
        cal = 1'b0;
        finish_conversion(1'b1, 1'b0, result);
        open_window();
        repeat (DONE_CYCLE + 4) @(negedge clk);
        watching = 1'b0;
        expect_that({rst_log, calup_log, smp_log, cmpclk_log, done_log} == "",
                    $sformatf("idle after CAL in a conversion: RST%s CALUP%s SMP%s CMPCLK%s DONE%s",
                              rst_log, calup_log, smp_log, cmpclk_log, done_log));
    endtask

    // -------------------------------------------------------------------------
    // Span load
    // -------------------------------------------------------------------------

    int loads = 0;

    // SPAN_LOAD for one cycle from a falling edge. SPAN_IN then changes, so
    // a load served later must use the value captured at the edge.
    task automatic pulse_load(input int value);
        span_in   = 11'(value);
        span_load = 1'b1;
        @(negedge clk);
        span_load = 1'b0;
        span_in   = ~span_in;
    endtask

    // Called just after the falling edge ahead of the rising edge that serves
    // the load. Checks SPAN and CALERR at that edge, that nothing moves
    // through the division, and the reciprocal that it leaves. Returns just
    // after the rising edge at which the sequencer falls idle, so a kept
    // START or CAL begins on the next one.
    task automatic watch_load(input string label, input int value, input bit expect_accept);
        logic [10:0] previous_span;
        logic [12:0] previous_code;
        logic        previous_done;
        int          reciprocal;

        previous_span = span;
        previous_code = code;
        previous_done = done;
        open_window();
        @(posedge clk);
        #1;
        expect_that(span === (expect_accept ? value : previous_span) && calerr === !expect_accept,
                    $sformatf("%s: SPAN %0d CALERR %b after loading %0d from SPAN %0d",
                              label, span, calerr, value, previous_span));
        if (expect_accept) begin
            repeat (DIVIDE_CYCLES) @(posedge clk);
            #1;
        end
        watching = 1'b0;
        loads++;

        compare_edges(label, "RST",    rst_log,    "");
        compare_edges(label, "MIL",    mil_log,    "");
        compare_edges(label, "EXC",    exc_log,    "");
        compare_edges(label, "SMP",    smp_log,    "");
        compare_edges(label, "HALF",   half_log,   "");
        compare_edges(label, "CMPCLK", cmpclk_log, "");
        compare_edges(label, "DONE",   done_log,   "");
        compare_edges(label, "CALUP",  calup_log,  "");
        compare_edges(label, "CALDN",  caldn_log,  "");
        compare_edges(label, "B[0]",   b0_log,     "");
        expect_that(code === previous_code && done === previous_done,
                    $sformatf("%s: CODE %0d DONE %b, held %0d and %b before the load",
                              label, code, done, previous_code, previous_done));
        if (expect_accept) begin
            reciprocal = (1 << 29) / value;
            expect_that(converter.sequencer.reciprocal === 20'(reciprocal),
                        $sformatf("%s: reciprocal %0d, 2^29 / %0d gives %0d",
                                  label, converter.sequencer.reciprocal, value, reciprocal));
        end
        check_idle(label);
    endtask

    task automatic load(input string label, input int value, input bit expect_accept);
        @(negedge clk);
        #1;
        fork
            pulse_load(value);
            watch_load(label, value, expect_accept);
        join
    endtask

    // window ends, and spans above and below 128 that are not whole codes
    int accepted_loads [] = '{1003, 1061, SPAN_LOW, SPAN_HIGH};
    int rejected_loads [] = '{SPAN_LOW - 1, SPAN_HIGH + 1};
    int start_delays   [] = '{0, 8};

    task automatic load_suite();
        int          result;
        logic [10:0] kept;

        foreach (accepted_loads[n]) begin
            load($sformatf("load of %0d", accepted_loads[n]), accepted_loads[n], 1'b1);
            convert_span_values();
        end

        // A load outside the window leaves the sequencer idle, so a START on
        // the next edge converts at once with the kept span
        kept = span;
        foreach (rejected_loads[n]) begin
            load($sformatf("load of %0d", rejected_loads[n]), rejected_loads[n], 1'b0);
            convert(250.0, 1'b0, result);
            expect_that(span === kept && calerr === 1'b1,
                        $sformatf("conversion after a load of %0d: SPAN %0d CALERR %b, expected %0d and 1",
                                  rejected_loads[n], span, calerr, kept));
        end

        // START with the load's edge, then START in the division, is kept and
        // the conversion follows the division by one cycle
        foreach (start_delays[n]) begin
            sensor = 202.0 + 100.0 * n;
            @(negedge clk);
            #1;
            fork
                pulse_load(1013 + 27 * n);
                watch_load($sformatf("load with START after %0d cycles", start_delays[n]),
                           1013 + 27 * n, 1'b1);
                begin
                    repeat (start_delays[n]) @(negedge clk);
                    start = 1'b1;
                    @(negedge clk);
                    start = 1'b0;
                end
            join
            @(negedge clk);
            #1 open_window();
            finish_conversion(1'b0, 1'b0, result);
        end

        // a load in the coarse search waits for DONE and leaves that code
        // alone, on a residue where the two spans give different codes
        begin_conversion(202.0, 1'b0);
        repeat (4) @(negedge clk);
        pulse_load(1070);
        finish_conversion(1'b0, 1'b0, result);
        expect_that(code_bound(last_coarse, last_fine, 1070, 1'b1) < result,
                    $sformatf("202.000 fF: plates %0d and fine code %0d give CODE %0d at SPAN 1070 too",
                              last_coarse, last_fine, result));
        watch_load("load during a conversion", 1070, 1'b1);
        convert(202.0, 1'b0, result);

        // a load in the pairs waits for the calibration and its division
        fork
            calibrate("calibration with a span load", 1'b1);
            begin
                repeat (100) @(negedge clk);
                pulse_load(1050);
            end
        join
        @(negedge clk);
        #1 watch_load("load during a calibration", 1050, 1'b1);
        convert_span_values();

        // CAL with the load's edge: the calibration follows the division
        @(negedge clk);
        #1;
        fork
            pulse_load(1020);
            watch_load("load with CAL", 1020, 1'b1);
            begin
                cal = 1'b1;
                @(negedge clk);
                cal = 1'b0;
            end
        join
        @(negedge clk);
        #1 watch_calibration("calibration after a span load", 1'b1);

        // SPAN_LOAD held high across the release of RST_N loads once, in place
        // of the calibration after reset; a second load or a calibration
        // would hold off the conversions that follow
        @(negedge clk);
        rst_n     = 1'b0;
        span_in   = 11'd1013;
        span_load = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        #1 check_idle("release with SPAN_LOAD high");
        expect_that(span === 11'd1024 && calerr === 1'b0,
                    $sformatf("release with SPAN_LOAD high: SPAN %0d CALERR %b, expected 1024 and 0",
                              span, calerr));
        watch_load("load at release", 1013, 1'b1);
        @(negedge clk);
        #1 open_window();
        repeat (2 * PAIR_CYCLES) @(negedge clk);
        watching  = 1'b0;
        span_load = 1'b0;
        expect_that({rst_log, half_log, smp_log, cmpclk_log, calup_log, done_log} == "",
                    $sformatf("idle after a load at release: RST%s HALF%s SMP%s CMPCLK%s CALUP%s DONE%s",
                              rst_log, half_log, smp_log, cmpclk_log, calup_log, done_log));
        convert_span_values();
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

        // The design values put F1 and F2 exactly on decision levels, where
        // a noiseless search gives 127 or 129 by the rounding of reals, so the
        // calibrations run with the model's noise, as they do on the chip.
        converter.calibration_noise = 1;

        // the calibration after reset starts at the first rising edge
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        #1 check_idle("after reset");
        expect_that(span === 11'd1024 && calerr === 1'b0,
                    $sformatf("after reset: SPAN %0d CALERR %b, expected 1024 and 0", span, calerr));
        watch_calibration("calibration after reset", 1'b1);

        if (suite == "design") begin
            listed_suite();
            span_suite();
            load_suite();
        end else
            skewed_suite();

        repeat (2) @(negedge clk);
        expect_that(pulses == DECISIONS * conversions + PAIR_DECISIONS * PAIRS * calibrations && stray == 0,
                    $sformatf("%0d CMPCLK pulses for %0d conversions and %0d calibrations, %0d outside them",
                              pulses, conversions, calibrations, stray));
        $display("conversions = %0d", conversions);
        $display("calibrations = %0d", calibrations);
        $display("loads = %0d", loads);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

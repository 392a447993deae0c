// =============================================================================
// model_ramp.sv  --  conversions of a sensor list on the model
// =============================================================================

`timescale 1ns/1ps

module model_ramp #(
    parameter bit CALIBRATE_AT_RESET = 1'b1
);

    localparam real PERIOD = 1000.0;

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [12:0] code;
    logic [10:0] span;
    logic        calerr, done, over;
    real         sensor = 0.0;

    arccap_model #(.CALIBRATE_AT_RESET(CALIBRATE_AT_RESET)) converter (
        .CLK(clk), .RST_N(rst_n), .START(start), .CAL(1'b0),
        .SPAN_LOAD(1'b0), .SPAN_IN(11'd0), .SENSOR_FF(sensor),
        .CODE(code), .SPAN(span), .CALERR(calerr), .DONE(done), .OVER(over)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Calibration pairs
    // -------------------------------------------------------------------------

    // F changes on falling edges only, so the value at the rising edge before
    // the unit steps is F1, and F still holds F2 when RST closes. The unit of
    // a pair steps after a rising edge that saw HALF low: CALUP rises, or
    // CALDN or B[0] falls. CALUP also rises with HALF in CALDN and B0 pairs.
    logic [7:0] fine_at_rise = 8'd128, first_fine = 8'd128;
    logic       half_at_rise = 1'b1;
    string      unit = "";

    always @(posedge clk) begin
        fine_at_rise = converter.f;
        half_at_rise = converter.half;
    end

    task automatic unit_step(input string name);
        if (half_at_rise === 1'b0 && converter.exc === 1'b0) begin
            unit       = name;
            first_fine = fine_at_rise;
        end
    endtask

    always @(posedge converter.calup) unit_step("calup");
    always @(negedge converter.caldn) unit_step("caldn");
    always @(negedge converter.b[0])  unit_step("b0");

    always @(posedge converter.rst)
        if (unit != "") begin
            $display("model_ramp_pair = %s %0d %0d", unit, first_fine, converter.f);
            unit = "";
        end

    // -------------------------------------------------------------------------
    // Sensor list in, codes out
    // -------------------------------------------------------------------------

    string sensors_path, codes_path, line;
    int    sensors_file, codes_file, fields, count;
    real   value;

    initial begin
        if (!$value$plusargs("sensors=%s", sensors_path))
            $fatal(1, "model_ramp: no +sensors=FILE");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_ramp: no +codes=FILE");
        sensors_file = $fopen(sensors_path, "r");
        if (sensors_file == 0)
            $fatal(1, "model_ramp: cannot open %s", sensors_path);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "model_ramp: cannot write %s", codes_path);
        $fdisplay(codes_file, "# sensor_ff code over");

        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        count = 0;
        while ($fgets(line, sensors_file) > 0) begin
            if (line.len() <= 1 || line.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%f", value);
            if (fields != 1)
                $fatal(1, "model_ramp: unparsed sensor line '%s'", line);

            // START is taken on a rising edge while the sequencer is idle, and
            // one that arrives during the calibration after reset waits for it
            @(negedge clk);
            sensor = value;
            start  = 1'b1;
            @(negedge clk);
            start  = 1'b0;
            @(posedge done);
            $fdisplay(codes_file, "%.6f %0d %0d", sensor, code, over);
            count++;
        end

        $fclose(sensors_file);
        $fclose(codes_file);
        $display("model_ramp_span = %0d", span);
        $display("model_ramp_calibration_error = %0d", calerr);
        $display("model_ramp_conversions = %0d", count);
        $finish;
    end

endmodule

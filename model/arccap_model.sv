// =============================================================================
// arccap_model.sv  --  real-number model of the converter
// =============================================================================

`timescale 1ns/1ps

module arccap_model #(
    parameter int SETTLE_CYCLES      = 0,
    parameter bit CALIBRATE_AT_RESET = 1'b1
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        CAL,
    input  logic        SPAN_LOAD,
    input  logic [10:0] SPAN_IN,
    input  real         SENSOR_FF,
    output logic [12:0] CODE,
    output logic [10:0] SPAN,
    output logic        CALERR,
    output logic        DONE,
    output logic        OVER
);

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    logic       cmp = 1'b0;
    logic       rst, mil, exc, half, calup, caldn, smp, cmpclk;
    logic [6:0] t;
    logic [2:0] b;
    logic [7:0] f;

    arccap_sequencer #(
        .SETTLE_CYCLES(SETTLE_CYCLES), .CALIBRATE_AT_RESET(CALIBRATE_AT_RESET)
    ) sequencer (
        .CLK(CLK), .RST_N(RST_N), .START(START), .CAL(CAL),
        .SPAN_LOAD(SPAN_LOAD), .SPAN_IN(SPAN_IN), .CMP(cmp),
        .RST(rst), .MIL(mil), .EXC(exc), .T(t), .B(b), .HALF(half),
        .CALUP(calup), .CALDN(caldn), .SMP(smp), .F(f), .CMPCLK(cmpclk),
        .CODE(CODE), .SPAN(SPAN), .CALERR(CALERR), .DONE(DONE), .OVER(OVER)
    );

    // -------------------------------------------------------------------------
    // Parameters from the block runs
    // -------------------------------------------------------------------------

    localparam int COUNT = 37;

    // names of the parameter file, in the order of the values below
    string name_of [0:COUNT-1] = '{
        "vdd_v",            "vref_v",           "excite_charge_fc", "excite_swing_v",
        "t0_charge_fc",     "t1_charge_fc",     "t2_charge_fc",     "t3_charge_fc",
        "t4_charge_fc",     "t5_charge_fc",     "t6_charge_fc",
        "b0_charge_fc",     "b1_charge_fc",     "b2_charge_fc",     "half_charge_fc",
        "calup_charge_fc",  "caldn_charge_fc",
        "c2_empty_ff",      "c2_full_ff",       "amp_offset_v",     "reset_step_v",
        "settle_tau_ns",    "slew_v_per_us",    "res_low_v",        "res_high_v",
        "top_offset_v",
        "f0_step_v",        "f1_step_v",        "f2_step_v",        "f3_step_v",
        "f4_step_v",        "f5_step_v",        "f6_step_v",        "f7_step_v",
        "comparator_offset_v", "noise_reset_ff_rms", "noise_sample_ff_rms"
    };

    real              value_of [0:COUNT-1];
    logic [COUNT-1:0] seen = '0;

    function automatic int slot(input string name);
        for (int index = 0; index < COUNT; index++)
            if (name_of[index] == name)
                return index;
        return -1;
    endfunction

    real vdd, vref;
    real excite_charge, excite_swing;
    real t_charge [0:6];
    real b_charge [0:2];
    real half_charge;
    real calup_charge, caldn_charge;
    real c2_empty, c2_full;
    real amp_offset, reset_step;
    real tau, slew;
    real res_low, res_high;
    real top_offset;
    real f_step [0:7];
    real comparator_offset;
    real noise_reset, noise_sample;

    string path;
    int    noise_on          = 0;
    int    calibration_noise = 0;
    int    seed              = 1;

    initial begin
        int    file, fields, index, line_number;
        string line, name;
        real   value;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "arccap_model: no +parameters=FILE");
        void'($value$plusargs("noise=%d", noise_on));
        void'($value$plusargs("calibration_noise=%d", calibration_noise));
        void'($value$plusargs("seed=%d", seed));

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "arccap_model: cannot open %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (line.len() <= 1 || line.substr(0, 0) == "#")
                continue;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields != 2)
                $fatal(1, "arccap_model: %s line %0d is not 'name value'", path, line_number);
            index = slot(name);
            if (index < 0)
                $fatal(1, "arccap_model: %s line %0d has an unknown name %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "arccap_model: %s gives %s twice", path, name);
            value_of[index] = value;
            seen[index]     = 1'b1;
        end
        $fclose(file);
        for (int index = 0; index < COUNT; index++)
            if (!seen[index])
                $fatal(1, "arccap_model: %s lacks %s", path, name_of[index]);

        vdd               = value_of[0];
        vref              = value_of[1];
        excite_charge     = value_of[2];
        excite_swing      = value_of[3];
        for (int j = 0; j < 7; j++)
            t_charge[j]   = value_of[4 + j];
        for (int i = 0; i < 3; i++)
            b_charge[i]   = value_of[11 + i];
        half_charge       = value_of[14];
        calup_charge      = value_of[15];
        caldn_charge      = value_of[16];
        c2_empty          = value_of[17];
        c2_full           = value_of[18];
        amp_offset        = value_of[19];
        reset_step        = value_of[20];
        tau               = value_of[21];
        slew              = value_of[22];
        res_low           = value_of[23];
        res_high          = value_of[24];
        top_offset        = value_of[25];
        for (int k = 0; k < 8; k++)
            f_step[k]     = value_of[26 + k];
        comparator_offset = value_of[34];
        noise_reset       = value_of[35];
        noise_sample      = value_of[36];

        if (tau <= 0.0 || slew <= 0.0 || c2_empty <= 0.0 || c2_full <= 0.0 || res_high <= res_low)
            $fatal(1, "arccap_model: %s holds a time constant, slew, C2 or RES window out of range", path);
    end

    // -------------------------------------------------------------------------
    // Summing node
    // -------------------------------------------------------------------------

    // Charge into SENSE since the reset opened, in fC. Each plate adds the
    // charge that its block run measured for its edge, counted from the level
    // that it held when the reset opened.
    logic       exc_open = 1'b0, half_open = 1'b1, calup_open = 1'b0, caldn_open = 1'b1;
    logic [6:0] t_open = '1;
    logic [2:0] b_open = '1;

    // Noise is drawn in two parts, at every draw point whether or not it is
    // applied, so that runs of one seed see the same draws: the reset part is
    // frozen on SENSE as RST opens, the sample part is taken with the residue
    // as SMP opens. +calibration_noise=1 applies both to samples taken with
    // EXC low since the reset, which the calibration alone takes.
    real  reset_noise  = 0.0;
    real  sample_noise = 0.0;
    logic excited      = 1'b0;

    function automatic real draw(input real rms);
        return rms * excite_swing * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic logic noisy();
        return noise_on != 0 || (calibration_noise != 0 && !excited);
    endfunction

    // +1 for a rising plate, -1 for a falling one
    function automatic real moved(input logic now, input logic was);
        return real'(now === 1'b1) - real'(was === 1'b1);
    endfunction

    function automatic real injected();
        real charge;
        charge = noisy() ? reset_noise : 0.0;
        charge += moved(exc, exc_open) * (SENSOR_FF * excite_swing + excite_charge);
        for (int j = 0; j < 7; j++)
            charge -= moved(t[j], t_open[j]) * t_charge[j];
        for (int i = 0; i < 3; i++)
            charge -= moved(b[i], b_open[i]) * b_charge[i];
        charge -= moved(half, half_open) * half_charge;
        charge += moved(calup, calup_open) * calup_charge;
        charge -= moved(caldn, caldn_open) * caldn_charge;
        return charge;
    endfunction

    // C2 as seen through the virtual ground, which finite gain ties to the
    // load on SENSE, so it moves with the sensor
    function automatic real feedback();
        return c2_empty + (c2_full - c2_empty) * SENSOR_FF / 500.0;
    endfunction

    function automatic real residue_target();
        real level;
        if (rst)
            return vref + amp_offset;
        level = vref + amp_offset + reset_step - injected() / feedback();
        if (level < res_low)  level = res_low;
        if (level > res_high) level = res_high;
        return level;
    endfunction

    // -------------------------------------------------------------------------
    // RES settling: slew, then one pole
    // -------------------------------------------------------------------------

    real res_from   = 0.0;
    real res_to     = 0.0;
    real res_since  = 0.0;

    function automatic real settle(input real from, input real to, input real elapsed);
        real error, knee, sign, slewing, rate;
        rate  = slew / 1000.0;
        error = to - from;
        sign  = (error < 0.0) ? -1.0 : 1.0;
        knee  = rate * tau;
        if (error * sign <= knee)
            return to - error * $exp(-elapsed / tau);
        slewing = (error * sign - knee) / rate;
        if (elapsed < slewing)
            return from + sign * rate * elapsed;
        return to - sign * knee * $exp(-(elapsed - slewing) / tau);
    endfunction

    function automatic real residue();
        return settle(res_from, res_to, $realtime - res_since);
    endfunction

    task automatic retarget();
        real now_level;
        now_level = residue();
        res_from  = now_level;
        res_since = $realtime;
        res_to    = residue_target();
    endtask

    initial begin
        #0;
        res_from  = vref + amp_offset;
        res_to    = res_from;
        res_since = $realtime;
    end

    logic in_reset = 1'b1;

    always @(rst or exc or t or b or half or calup or caldn or SENSOR_FF) begin
        if (in_reset && !rst) begin
            exc_open    = exc;
            t_open      = t;
            b_open      = b;
            half_open   = half;
            calup_open  = calup;
            caldn_open  = caldn;
            excited     = 1'b0;
            reset_noise = draw(noise_reset);
        end
        if (exc)
            excited = 1'b1;
        in_reset = (rst !== 1'b0);
        retarget();
    end

    // -------------------------------------------------------------------------
    // Fine CDAC and comparator
    // -------------------------------------------------------------------------

    real top_held = 0.0;

    always @(negedge smp) begin
        sample_noise = draw(noise_sample);
        top_held     = residue() + top_offset - (noisy() ? sample_noise : 0.0) / feedback();
    end

    // TOP for a fine code, from the held residue and the measured bit steps
    function automatic real top_level(input real held, input logic [7:0] code);
        real level;
        level = held;
        for (int k = 0; k < 8; k++)
            level += f_step[k] * (real'(code[k]) - ((k == 7) ? 1.0 : 0.0));
        return level;
    endfunction

    function automatic real top_now();
        if (smp)
            return residue();
        return top_level(top_held, f);
    endfunction

    function automatic logic decide(input real top);
        return (top - vref - comparator_offset) > 0.0;
    endfunction

    // fine code that an exact SAR reaches from a held top plate
    function automatic logic [7:0] fine_search(input real held);
        logic [7:0] code;
        code = 8'd128;
        for (int position = 7; position >= 0; position--) begin
            if (decide(top_level(held, code)))
                code[position] = 1'b0;
            if (position > 0)
                code[position - 1] = 1'b1;
        end
        return code;
    endfunction

    // the comparator resolves within the half period before the plates move
    always @(posedge cmpclk)
        cmp <= #1 decide(top_now());

endmodule

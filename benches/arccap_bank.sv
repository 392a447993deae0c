// =============================================================================
// arccap_bank.sv  --  N sequencers behind one d_cosim instance
// =============================================================================

`timescale 1ns/1ps

module arccap_bank #(
    parameter int N                  = 5,
    parameter bit CALIBRATE_AT_RESET = 1'b0
) (
    input  logic [N+3:0]                            bank_in,
    output logic [41*N*1/8 - 41*N*0/8 - 1:0]        bank_out_0,
    output logic [41*N*2/8 - 41*N*1/8 - 1:0]        bank_out_1,
    output logic [41*N*3/8 - 41*N*2/8 - 1:0]        bank_out_2,
    output logic [41*N*4/8 - 41*N*3/8 - 1:0]        bank_out_3,
    output logic [41*N*5/8 - 41*N*4/8 - 1:0]        bank_out_4,
    output logic [41*N*6/8 - 41*N*5/8 - 1:0]        bank_out_5,
    output logic [41*N*7/8 - 41*N*6/8 - 1:0]        bank_out_6,
    output logic [41*N*8/8 - 41*N*7/8 - 1:0]        bank_out_7
);

    // d_cosim maps the first node of an XSPICE port list to the MSB of the
    // first port, and runs the ports on in declaration order. Its Icarus shim
    // keeps one 32-bit word a port and hangs on a wider one, so the output
    // stream is cut into eight ports of at most 32 bits, which holds up to
    // N = 6. The instance then reads
    //   inputs   CLK RST_N START CAL CMP(0) ... CMP(N-1)
    //   outputs  converter 0, then 1, ..., each as RST MIL EXC T[6:0] B[2:0]
    //            HALF CALUP CALDN SMP F[7:0] CMPCLK CODE[12:0] DONE OVER
    localparam int LINES = 41 * N;

    logic             clock, reset_n, start, calibrate;
    logic [LINES-1:0] lines;

    assign {clock, reset_n, start, calibrate} = bank_in[N+3:N];

    assign {bank_out_0, bank_out_1, bank_out_2, bank_out_3,
            bank_out_4, bank_out_5, bank_out_6, bank_out_7} = lines;

    // -------------------------------------------------------------------------
    // Span load
    // -------------------------------------------------------------------------

    // The transistor conversions cannot wait 1.56 ms for the fine-gain
    // calibration, so their sequencers skip it and keep SPAN at 128.0, which
    // gives CODE = 128 D + F. With +span=N every sequencer loads N through
    // SPAN_IN instead. SPAN_LOAD rises at the first falling clock edge after
    // RST_N rises and falls a cycle later, and the 20-cycle division that
    // follows holds off a START given in that time. The calibration pair
    // bench builds the bank with the calibration on and stops after a few
    // pairs.
    logic        span_load = 1'b0;
    logic [10:0] span_in   = 11'd0;
    string       span_text;
    int          span_given;

    initial
        if ($value$plusargs("span=%s", span_text)) begin
            if (CALIBRATE_AT_RESET)
                $fatal(1, "arccap_bank: +span needs CALIBRATE_AT_RESET = 0");
            if (span_text.len() == 0 || span_text.len() > 4)
                $fatal(1, "arccap_bank: +span=%s is not a span in eighths of a code", span_text);
            for (int j = 0; j < span_text.len(); j++)
                if (span_text[j] < "0" || span_text[j] > "9")
                    $fatal(1, "arccap_bank: +span=%s is not a span in eighths of a code", span_text);
            span_given = span_text.atoi();
            if (span_given > 2047)
                $fatal(1, "arccap_bank: +span=%0d does not fit SPAN_IN", span_given);
            span_in = 11'(span_given);

            @(posedge reset_n);
            @(negedge clock);
            span_load = 1'b1;
            @(negedge clock);
            span_load = 1'b0;
        end

    // -------------------------------------------------------------------------
    // Converters
    // -------------------------------------------------------------------------

    for (genvar k = 0; k < N; k++) begin : converter
        logic        rst, mil, exc, half, calup, caldn, smp, cmpclk, calerr, done, over;
        logic [6:0]  t;
        logic [2:0]  b;
        logic [7:0]  f;
        logic [10:0] span;
        logic [12:0] code;

        arccap_sequencer #(.CALIBRATE_AT_RESET(CALIBRATE_AT_RESET)) sequencer (
            .CLK(clock), .RST_N(reset_n), .START(start), .CAL(calibrate),
            .SPAN_LOAD(span_load), .SPAN_IN(span_in), .CMP(bank_in[N-1-k]),
            .RST(rst), .MIL(mil), .EXC(exc), .T(t), .B(b), .HALF(half),
            .CALUP(calup), .CALDN(caldn), .SMP(smp), .F(f), .CMPCLK(cmpclk),
            .CODE(code), .SPAN(span), .CALERR(calerr), .DONE(done), .OVER(over)
        );

        assign lines[41*(N-k)-1 -: 41] =
            {rst, mil, exc, t, b, half, calup, caldn, smp, f, cmpclk, code, done, over};

        // The load is served at the rising edge between the edges of
        // SPAN_LOAD, since the calibration is off. A span outside the window
        // would leave SPAN at 128.0 with nothing on the bank's outputs to
        // show it, so the run stops. $fatal ends Icarus alone, and ngspice
        // runs on with the outputs frozen, so the deck sees no DONE.
        always @(negedge span_load)
            if (span !== span_in || calerr !== 1'b0)
                $fatal(1, "arccap_bank: converter %0d holds SPAN %0d CALERR %b after loading %0d",
                       k, span, calerr, span_in);
            else
                $display("arccap_bank: converter %0d loaded SPAN %0d", k, span);
    end

endmodule

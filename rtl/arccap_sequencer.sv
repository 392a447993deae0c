// =============================================================================
// arccap_sequencer.sv  --  two-step SAR conversion sequencer
// =============================================================================

`timescale 1ns/1ps

module arccap_sequencer #(
    // extra settling cycles before coarse decisions 2 to 5
    parameter int SETTLE_CYCLES = 0
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        CAL,
    input  logic        CMP,
    output logic        RST,
    output logic        MIL,
    output logic        EXC,
    output logic [6:0]  T,
    output logic [2:0]  B,
    output logic        HALF,
    output logic        CALUP,
    output logic        CALDN,
    output logic        SMP,
    output logic [7:0]  F,
    output logic        CMPCLK,
    output logic [12:0] CODE,
    output logic [7:0]  SPAN,
    output logic        DONE,
    output logic        OVER
);

    // -------------------------------------------------------------------------
    // Schedule, in rising-edge cycles from START
    // -------------------------------------------------------------------------

    localparam int EXCITE      = 1;
    localparam int COARSE_1    = 2;
    localparam int COARSE_2    = COARSE_1 + 1 + SETTLE_CYCLES;
    localparam int COARSE_3    = COARSE_2 + 1 + SETTLE_CYCLES;
    localparam int COARSE_4    = COARSE_3 + 1 + SETTLE_CYCLES;
    localparam int COARSE_5    = COARSE_4 + 1 + SETTLE_CYCLES;
    localparam int COARSE_6    = COARSE_5 + 1;
    localparam int SAMPLE_OPEN = COARSE_6 + 2;
    localparam int FINE_FIRST  = COARSE_6 + 3;
    localparam int FINE_LAST   = FINE_FIRST + 7;
    localparam int WIDTH       = $clog2(FINE_LAST + 1);

    localparam logic [7:0]  FINE_START = 8'd128;
    localparam logic [13:0] CODE_MAX   = 14'd8191;

    // calibration not yet built
    assign CALUP = 1'b0;
    assign CALDN = 1'b1;
    assign SPAN  = 8'd128;

    // -------------------------------------------------------------------------
    // Cycle decode
    // -------------------------------------------------------------------------

    logic             busy;
    logic [WIDTH-1:0] cycle;

    // coarse bit resolved at the falling edge of this cycle, 6 for none
    function automatic int coarse_bit(input logic [WIDTH-1:0] c);
        if      (c == COARSE_1) return 5;
        else if (c == COARSE_2) return 4;
        else if (c == COARSE_3) return 3;
        else if (c == COARSE_4) return 2;
        else if (c == COARSE_5) return 1;
        else if (c == COARSE_6) return 0;
        else                    return 6;
    endfunction

    function automatic logic is_decision(input int c);
        return (c == COARSE_1) || (c == COARSE_2) || (c == COARSE_3) ||
               (c == COARSE_4) || (c == COARSE_5) || (c == COARSE_6) ||
               (c >= FINE_FIRST && c <= FINE_LAST);
    endfunction

    // -------------------------------------------------------------------------
    // Rising edge: cycle count, reset switch, result
    // -------------------------------------------------------------------------

    logic [5:0]  coarse;
    logic [13:0] sum;

    assign sum = {1'b0, coarse, 7'd0} + {6'd0, F};

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            busy  <= 1'b0;
            cycle <= '0;
            RST   <= 1'b1;
            CODE  <= '0;
            OVER  <= 1'b0;
            DONE  <= 1'b0;
        end else if (!busy) begin
            if (START) begin
                busy  <= 1'b1;
                cycle <= '0;
                DONE  <= 1'b0;
            end
        end else if (cycle == FINE_LAST) begin
            busy  <= 1'b0;
            cycle <= '0;
            RST   <= 1'b1;
            CODE  <= (sum > CODE_MAX) ? CODE_MAX[12:0] : sum[12:0];
            OVER  <= (sum > CODE_MAX) || (F == 8'd0) || (F == 8'd255);
            DONE  <= 1'b1;
        end else begin
            cycle <= cycle + 1'b1;
            if (cycle == EXCITE - 1)
                RST <= 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Falling edge: plates, sampling switch, comparator enable
    // -------------------------------------------------------------------------

    // next coarse code after the falling edge of cycle c
    function automatic logic [5:0] coarse_step(input logic [5:0] value,
                                               input logic [WIDTH-1:0] c,
                                               input logic running, input logic drop);
        logic [5:0] next;
        int         position;
        next     = value;
        position = coarse_bit(c);
        if (!running)
            next = '0;
        else if (c == EXCITE)
            next = 6'd32;
        else if (position < 6) begin
            if (drop)
                next[position] = 1'b0;
            if (position > 0)
                next[position - 1] = 1'b1;
        end
        return next;
    endfunction

    // next fine code after the falling edge of cycle c
    function automatic logic [7:0] fine_step(input logic [7:0] value,
                                             input logic [WIDTH-1:0] c,
                                             input logic drop);
        logic [7:0] next;
        int         position;
        next = value;
        if (c >= FINE_FIRST && c <= FINE_LAST) begin
            position = 7 - (int'(c) - FINE_FIRST);
            if (drop)
                next[position] = 1'b0;
            if (position > 0)
                next[position - 1] = 1'b1;
        end
        return next;
    endfunction

    logic [5:0] coarse_next;
    logic       enable;

    assign coarse_next = coarse_step(coarse, cycle, busy, CMP);

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            MIL    <= 1'b1;
            EXC    <= 1'b0;
            SMP    <= 1'b0;
            HALF   <= 1'b1;
            coarse <= '0;
            T      <= '1;
            B      <= '1;
            F      <= FINE_START;
            enable <= 1'b0;
        end else begin
            coarse <= coarse_next;
            for (int j = 0; j < 7; j++)
                T[j] <= (coarse_next[5:3] <= j);
            B      <= ~coarse_next[2:0];
            enable <= busy && is_decision(int'(cycle) + 1);

            if (!busy) begin
                MIL  <= 1'b1;
                EXC  <= 1'b0;
                SMP  <= 1'b0;
                HALF <= 1'b1;
                F    <= FINE_START;
            end else begin
                // MIL should fall 100 ns after RST, but only the clock edges
                // exist, so it falls with the excitation. This is harmless
                // because the Miller switch sits on internal op-amp nodes.
                if (cycle == EXCITE) begin
                    MIL <= 1'b0;
                    EXC <= 1'b1;
                    SMP <= 1'b1;
                end

                if (cycle == COARSE_6)
                    HALF <= 1'b0;

                if (cycle == SAMPLE_OPEN)
                    SMP <= 1'b0;

                F <= fine_step(F, cycle, CMP);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Comparator clock
    // -------------------------------------------------------------------------

    // The enable changes only at the falling edge, so the gated clock cannot
    // glitch. Synthesis takes the kit's latch clock gate, whose enable checks
    // STA times against CLK, and simulation models the same latch.
    logic gated_clock;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 comparator_gate (.CLK(CLK), .GATE(enable), .GCLK(gated_clock));
`else
    logic enable_held;

    always_latch
        if (!CLK)
            enable_held = enable;

    assign gated_clock = CLK & enable_held;
`endif

    // The latch holds through a reset while CLK is high, so the enable ends
    // the pulse. It cannot glitch here, because the enable rises only after a
    // cycle in which the gated clock stayed low.
    assign CMPCLK = gated_clock & enable;

endmodule

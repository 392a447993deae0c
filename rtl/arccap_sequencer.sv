// =============================================================================
// arccap_sequencer.sv  --  two-step SAR sequencer with fine-gain calibration
// =============================================================================

`timescale 1ns/1ps

module arccap_sequencer #(
    // extra settling cycles before coarse decisions 2 to 5
    parameter int SETTLE_CYCLES      = 0,
    // measure the fine span once RST_N is released (1557 cycles, 1.56 ms at 1 MHz)
    parameter bit CALIBRATE_AT_RESET = 1'b1
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        CAL,
    input  logic        SPAN_LOAD,
    input  logic [10:0] SPAN_IN,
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
    output logic [10:0] SPAN,
    output logic        CALERR,
    output logic        DONE,
    output logic        OVER
);

    // -------------------------------------------------------------------------
    // Conversion schedule, in rising-edge cycles from START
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

    // -------------------------------------------------------------------------
    // Calibration pair, in rising-edge cycles from the start of the pair
    // -------------------------------------------------------------------------

    // Both halves of a pair follow one reset, so the op-amp noise frozen on
    // SENSE when RST opens cancels in the difference of F1 and F2. The pairs
    // step the three single coarse units that can move with EXC low, in turn:
    // CALUP rises after F1, or CALUP rises with HALF and then CALDN or B[0]
    // falls after F1.
    localparam int HALF_STEP   = 1;
    localparam int FIRST_OPEN  = HALF_STEP + 2;
    localparam int FIRST_FINE  = FIRST_OPEN + 1;
    localparam int FIRST_LAST  = FIRST_FINE + 7;
    localparam int UNIT_STEP   = FIRST_LAST + 1;
    localparam int SECOND_OPEN = UNIT_STEP + 2;
    localparam int SECOND_FINE = SECOND_OPEN + 1;
    localparam int SECOND_LAST = SECOND_FINE + 7;
    localparam int PAIR_LAST   = SECOND_LAST + 1;
    localparam int PAIRS       = 64;
    localparam int DIVIDE_LAST = 19;

    localparam int LONGEST = (FINE_LAST > PAIR_LAST) ? FINE_LAST : PAIR_LAST;
    localparam int WIDTH   = $clog2(LONGEST + 1);

    localparam logic [7:0]  FINE_START = 8'd128;
    localparam logic [13:0] CODE_MAX   = 14'd8191;

    // SPAN is S in eighths of a code, the sum of the 64 pair differences
    // shifted down by 3 and rounded. 128.0 makes CODE equal 128 D + F
    // exactly. With 64 pairs in turns of three, CALUP has 22 of them and
    // CALDN and B[0] 21 each, so S weights CALUP by 22/64; an even weighting
    // would need a count that is not a power of two, and a divider. A
    // calibration with F1 or F2 at 0 or 255, or with S outside 120 to 136
    // codes, keeps the old SPAN and raises CALERR, which holds until a
    // calibration or a span load is accepted or RST_N falls. A span loaded
    // through SPAN_IN is judged against the same window.
    localparam logic [10:0] SPAN_UNITY = 11'd1024;
    localparam logic [11:0] SPAN_LOW   = 12'd960;
    localparam logic [11:0] SPAN_HIGH  = 12'd1088;

    // RECIPROCAL is floor(2^29 / SPAN), so 128 (F - 128) / S is
    // (F - 128) RECIPROCAL / 2^19. Its error stays under 1/2176 of a code,
    // below the least distance of 1024 (F - 128) / SPAN from a half code.
    localparam logic [19:0] RECIPROCAL_UNITY = 20'd524288;
    localparam logic [10:0] DIVIDEND_TOP     = 11'd512;

    // -------------------------------------------------------------------------
    // Cycle decode
    // -------------------------------------------------------------------------

    typedef enum logic [1:0] {IDLE, CONVERT, CALIBRATE, DIVIDE} mode_t;

    // unit stepped once F1 is resolved
    typedef enum logic [1:0] {CALUP_UNIT, CALDN_UNIT, B0_UNIT} unit_t;

    mode_t            mode;
    unit_t            unit;
    logic [WIDTH-1:0] cycle;

    // coarse bit resolved at the falling edge of this cycle, 6 for none
    function automatic int coarse_bit(input int c);
        if      (c == COARSE_1) return 5;
        else if (c == COARSE_2) return 4;
        else if (c == COARSE_3) return 3;
        else if (c == COARSE_4) return 2;
        else if (c == COARSE_5) return 1;
        else if (c == COARSE_6) return 0;
        else                    return 6;
    endfunction

    // fine bit resolved at the falling edge of this cycle, 8 for none
    function automatic int fine_bit(input mode_t m, input int c);
        if (m == CONVERT && c >= FINE_FIRST && c <= FINE_LAST)
            return FINE_LAST - c;
        if (m == CALIBRATE && c >= FIRST_FINE && c <= FIRST_LAST)
            return FIRST_LAST - c;
        if (m == CALIBRATE && c >= SECOND_FINE && c <= SECOND_LAST)
            return SECOND_LAST - c;
        return 8;
    endfunction

    function automatic logic is_decision(input mode_t m, input int c);
        if (m == CONVERT && coarse_bit(c) < 6)
            return 1'b1;
        return fine_bit(m, c) < 8;
    endfunction

    // -------------------------------------------------------------------------
    // Code from D, F and the measured span
    // -------------------------------------------------------------------------

    logic [5:0]         coarse;
    logic [19:0]        reciprocal;
    logic signed [7:0]  fine_offset;
    logic signed [28:0] fine_scaled;
    logic signed [9:0]  fine_codes;
    logic signed [14:0] result;
    logic               result_low, result_high;

    assign fine_offset = {~F[7], F[6:0]};
    assign fine_scaled = fine_offset * $signed({1'b0, reciprocal});
    assign fine_codes  = 10'((fine_scaled + 29'sd262144) >>> 19);
    assign result      = $signed({2'b00, coarse, 7'd0}) + 15'sd128
                         + $signed({{5{fine_codes[9]}}, fine_codes});
    assign result_low  = result < 0;
    assign result_high = result > $signed({1'b0, CODE_MAX});

    // -------------------------------------------------------------------------
    // Calibration arithmetic
    // -------------------------------------------------------------------------

    logic [7:0]         first_fine;
    logic signed [8:0]  rise, difference;
    logic signed [14:0] total, total_next;
    logic signed [11:0] eighths;
    logic               clipped, clipped_next;
    logic [5:0]         pair;
    logic [10:0]        remainder;
    logic [11:0]        remainder_shifted;

    // a falling unit gives F1 - F2
    assign rise         = $signed({1'b0, F}) - $signed({1'b0, first_fine});
    assign difference   = (unit == CALUP_UNIT) ? rise : -rise;
    assign total_next   = total + $signed({{6{difference[8]}}, difference});
    assign eighths      = 12'((total + 15'sd4) >>> 3);
    assign clipped_next = clipped || F == 8'd0 || F == 8'd255
                                  || first_fine == 8'd0 || first_fine == 8'd255;

    // Restoring division of 2^29 by SPAN, one quotient bit a cycle. It starts
    // from a remainder of 2^9, which the window keeps below SPAN.
    assign remainder_shifted = {remainder, 1'b0};

    // -------------------------------------------------------------------------
    // Span load
    // -------------------------------------------------------------------------

    // SPAN_LOAD acts on its rising edge, so a level held high loads once. The
    // level before the edge reads low through a reset, so SPAN_LOAD held high
    // across the release of RST_N is a load at the first rising edge, which
    // then takes the place of the calibration after reset.
    logic        load_seen, load_pending;
    logic [10:0] load_request;
    logic        load_edge, load_wanted, load_inside;
    logic [10:0] load_value;

    assign load_edge   = SPAN_LOAD && !load_seen;
    assign load_wanted = load_edge || load_pending;
    assign load_value  = load_edge ? SPAN_IN : load_request;
    assign load_inside = {1'b0, load_value} >= SPAN_LOW && {1'b0, load_value} <= SPAN_HIGH;

    // -------------------------------------------------------------------------
    // Rising edge: mode, cycle count, reset switch, results
    // -------------------------------------------------------------------------

    // A START seen while calibrating is kept and served when the calibration
    // ends. START and CAL are otherwise sampled only while idle, and a
    // calibration requested together with START runs first. A span load waits
    // for the idle state and is then served ahead of both, keeping a START
    // or CAL of its own edge for after its division.
    logic start_pending, calibrate_pending;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            mode              <= IDLE;
            cycle             <= '0;
            RST               <= 1'b1;
            CODE              <= '0;
            OVER              <= 1'b0;
            DONE              <= 1'b0;
            SPAN              <= SPAN_UNITY;
            reciprocal        <= RECIPROCAL_UNITY;
            CALERR            <= 1'b0;
            first_fine        <= FINE_START;
            total             <= '0;
            clipped           <= 1'b0;
            pair              <= '0;
            unit              <= CALUP_UNIT;
            remainder         <= '0;
            start_pending     <= 1'b0;
            calibrate_pending <= CALIBRATE_AT_RESET;
            load_seen         <= 1'b0;
            load_pending      <= 1'b0;
            load_request      <= SPAN_UNITY;
        end else begin
            load_seen <= SPAN_LOAD;
            if (load_edge) begin
                load_pending <= 1'b1;
                load_request <= SPAN_IN;
            end

            case (mode)
                IDLE: begin
                    if (load_wanted) begin
                        load_pending      <= 1'b0;
                        start_pending     <= start_pending || START;
                        calibrate_pending <= CAL;
                        if (load_inside) begin
                            mode       <= DIVIDE;
                            cycle      <= '0;
                            SPAN       <= load_value;
                            reciprocal <= '0;
                            remainder  <= DIVIDEND_TOP;
                            CALERR     <= 1'b0;
                        end else
                            CALERR <= 1'b1;
                    end else if ((start_pending || (START && !CAL)) && !calibrate_pending) begin
                        mode          <= CONVERT;
                        cycle         <= '0;
                        DONE          <= 1'b0;
                        start_pending <= 1'b0;
                    end else if (CAL || calibrate_pending) begin
                        mode              <= CALIBRATE;
                        cycle             <= '0;
                        pair              <= '0;
                        unit              <= CALUP_UNIT;
                        total             <= '0;
                        clipped           <= 1'b0;
                        start_pending     <= start_pending || START;
                        calibrate_pending <= 1'b0;
                    end
                end

                CONVERT: begin
                    if (cycle == FINE_LAST) begin
                        mode  <= IDLE;
                        cycle <= '0;
                        RST   <= 1'b1;
                        CODE  <= result_low ? 13'd0 : result_high ? CODE_MAX[12:0] : result[12:0];
                        OVER  <= result_low || result_high || F == 8'd0 || F == 8'd255;
                        DONE  <= 1'b1;
                    end else begin
                        cycle <= cycle + 1'b1;
                        if (cycle == EXCITE - 1)
                            RST <= 1'b0;
                    end
                end

                CALIBRATE: begin
                    if (START)
                        start_pending <= 1'b1;
                    cycle <= cycle + 1'b1;
                    if (cycle == 0)
                        RST <= 1'b0;
                    if (cycle == FIRST_LAST)
                        first_fine <= F;
                    if (cycle == SECOND_LAST) begin
                        RST     <= 1'b1;
                        total   <= total_next;
                        clipped <= clipped_next;
                    end
                    if (cycle == PAIR_LAST) begin
                        cycle <= '0;
                        pair  <= pair + 1'b1;
                        case (unit)
                            CALUP_UNIT: unit <= CALDN_UNIT;
                            CALDN_UNIT: unit <= B0_UNIT;
                            default:    unit <= CALUP_UNIT;
                        endcase
                        if (pair == PAIRS - 1) begin
                            if (!clipped && eighths >= $signed(SPAN_LOW) && eighths <= $signed(SPAN_HIGH)) begin
                                mode       <= DIVIDE;
                                SPAN       <= eighths[10:0];
                                reciprocal <= '0;
                                remainder  <= DIVIDEND_TOP;
                                CALERR     <= 1'b0;
                            end else begin
                                mode   <= IDLE;
                                CALERR <= 1'b1;
                            end
                        end
                    end
                end

                DIVIDE: begin
                    if (START)
                        start_pending <= 1'b1;
                    if (remainder_shifted >= {1'b0, SPAN}) begin
                        remainder  <= 11'(remainder_shifted - {1'b0, SPAN});
                        reciprocal <= {reciprocal[18:0], 1'b1};
                    end else begin
                        remainder  <= remainder_shifted[10:0];
                        reciprocal <= {reciprocal[18:0], 1'b0};
                    end
                    cycle <= cycle + 1'b1;
                    if (cycle == DIVIDE_LAST) begin
                        mode  <= IDLE;
                        cycle <= '0;
                    end
                end

                default: mode <= IDLE;
            endcase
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
        position = coarse_bit(int'(c));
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

    // next fine code after the falling edge that resolves bit position
    function automatic logic [7:0] fine_step(input logic [7:0] value,
                                             input int position, input logic drop);
        logic [7:0] next;
        next = value;
        if (position < 8) begin
            if (drop)
                next[position] = 1'b0;
            if (position > 0)
                next[position - 1] = 1'b1;
        end
        return next;
    endfunction

    logic [5:0] coarse_next;
    logic       enable;
    logic       lsb_low;

    assign coarse_next = coarse_step(coarse, cycle, mode == CONVERT, CMP);

    // B[0] of a B0 pair, low from the unit step to the end of the pair
    assign lsb_low = mode == CALIBRATE && unit == B0_UNIT
                     && cycle >= UNIT_STEP && cycle != PAIR_LAST;

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            MIL    <= 1'b1;
            EXC    <= 1'b0;
            SMP    <= 1'b0;
            HALF   <= 1'b1;
            CALUP  <= 1'b0;
            CALDN  <= 1'b1;
            coarse <= '0;
            T      <= '1;
            B      <= '1;
            F      <= FINE_START;
            enable <= 1'b0;
        end else begin
            coarse <= coarse_next;
            for (int j = 0; j < 7; j++)
                T[j] <= (coarse_next[5:3] <= j);
            B      <= ~coarse_next[2:0] & ~{2'b00, lsb_low};
            enable <= is_decision(mode, int'(cycle) + 1);

            case (mode)
                CONVERT: begin
                    // MIL should fall 100 ns after RST, but only the clock
                    // edges exist, so it falls with the excitation. This is
                    // harmless because the Miller switch sits on internal
                    // op-amp nodes.
                    if (cycle == EXCITE) begin
                        MIL <= 1'b0;
                        EXC <= 1'b1;
                        SMP <= 1'b1;
                    end

                    if (cycle == COARSE_6)
                        HALF <= 1'b0;

                    if (cycle == SAMPLE_OPEN)
                        SMP <= 1'b0;

                    F <= fine_step(F, fine_bit(mode, int'(cycle)), CMP);
                end

                // EXC, and with it OFS, stays low and D stays 0, so F1 and F2
                // sit near 64 and 192 (CALUP pair) or 192 and 64 (CALDN and
                // B0 pairs) whatever the sensor
                CALIBRATE: begin
                    if (cycle == HALF_STEP) begin
                        MIL  <= 1'b0;
                        SMP  <= 1'b1;
                        HALF <= 1'b0;
                        if (unit != CALUP_UNIT)
                            CALUP <= 1'b1;
                    end

                    if (cycle == FIRST_OPEN || cycle == SECOND_OPEN)
                        SMP <= 1'b0;

                    if (cycle == UNIT_STEP) begin
                        SMP <= 1'b1;
                        F   <= FINE_START;
                        if (unit == CALUP_UNIT)
                            CALUP <= 1'b1;
                        if (unit == CALDN_UNIT)
                            CALDN <= 1'b0;
                    end else if (cycle == PAIR_LAST) begin
                        MIL   <= 1'b1;
                        HALF  <= 1'b1;
                        CALUP <= 1'b0;
                        CALDN <= 1'b1;
                        F     <= FINE_START;
                    end else
                        F <= fine_step(F, fine_bit(mode, int'(cycle)), CMP);
                end

                default: begin
                    MIL   <= 1'b1;
                    EXC   <= 1'b0;
                    SMP   <= 1'b0;
                    HALF  <= 1'b1;
                    CALUP <= 1'b0;
                    CALDN <= 1'b1;
                    F     <= FINE_START;
                end
            endcase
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

// dactrim_digital: the DAC's digital block. Calibration FSM (walking cell select, the
// comparator's phases, SAR on each cell's 4-bit trim code with repeat-and-majority), the
// 15 x 4-bit trim registers with a serial scan port, and in normal mode the DAC code
// decoded to 15 thermometer lines plus 4 binary bits, registered on the clock.
//
// Calibration, one cell at a time (cell i = 0 .. 14, sel[i] high):
//   for bit b = 3 .. 0: trial = code | (1 << b) goes out on t<i> (the cell's mux), then
//   SETTLE: SETTLE_CYC cycles for the p-well to follow the mux;
//   REPEAT comparisons, each PHI1 (PHASE_CYC cycles: cell -> OUTP, reference -> OUTN),
//     GAP (1 cycle, both phases low, the steering swaps), PHI2 (PHASE_CYC: cell -> OUTN,
//     reference -> OUTP), GAP, LATCH (1 cycle), DECIDE (cmp_out sampled);
//   the bit stays set when the majority says the cell is weaker than the reference.
// The phases are generated here, from the one clock: non-overlapping by construction (a
// gap cycle between any two), the comparator's latch after both. The reference is the
// binary segment all on plus the calibration unit (cal_on). Cells not under test stay
// parked on one output through both phases (even cells OUTN, odd cells OUTP): the
// two-phase difference cancels their current and the outputs stay balanced.
// cmp_out: 1 when the cell under test carries less current than the reference (go up).
`timescale 1ns / 1ps
module dactrim_digital #(
    parameter integer SETTLE_CYC = 2,   // trim code to the p-well (mux settling)
    parameter integer PHASE_CYC = 2,    // each comparator phase
    parameter integer REPEAT = 1        // decisions per bit, majority (odd)
) (
    input  wire       clk,
    input  wire       rst_n,     // asynchronous reset, active low
    input  wire       start,     // starts a calibration (sampled when idle)
    input  wire [7:0] din,       // DAC code (normal mode)
    input  wire       cmp_out,   // comparator decision (see above)
    input  wire       scan_en,   // serial access to the trim registers (when idle)
    input  wire       scan_in,
    output wire       scan_out,
    output reg        busy,
    output reg        done,      // calibration finished (cleared by start)
    output reg [14:0] sel,       // the cell under trim (one-hot), 0 in normal mode
    output reg [14:0] sw,        // unary steering: 1 = cell to OUTP
    output reg [3:0]  bsw,       // binary steering: 1 = bit to OUTP
    output reg        cal_on,    // calibration unit on (calibration only)
    output reg        cal_sw,    // its steering: 1 = to OUTP
    output reg        phi1,      // comparator phase 1 (sample)
    output reg        phi2,      // comparator phase 2 (swapped)
    output reg        latch,     // comparator latch strobe
    output wire [3:0] t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14
);
    localparam [2:0] S_IDLE = 3'd0, S_SETTLE = 3'd1, S_PHI1 = 3'd2, S_GAP1 = 3'd3,
                     S_PHI2 = 3'd4, S_GAP2 = 3'd5, S_LATCH = 3'd6, S_DECIDE = 3'd7;
    localparam integer TW = (SETTLE_CYC > PHASE_CYC ? SETTLE_CYC : PHASE_CYC);

    reg [59:0] tr;                 // trim codes: cell i in tr[4i+3:4i]
    reg [2:0]  st;
    reg [3:0]  cur;                // the cell under trim
    reg [1:0]  bitn;               // the bit under decision (3 .. 0)
    reg [7:0]  rep;                // comparisons done for this bit
    reg [7:0]  votes;              // of them, "weaker"
    reg [7:0]  tmr;

    assign {t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1, t0} = tr;
    assign scan_out = tr[59];

    wire [3:0]  code = tr[cur * 4 +: 4];
    wire [14:0] parked = 15'b010101010101010;     // odd cells to OUTP
    wire [14:0] one = 15'd1 << cur;
    // thermometer: cells 0 .. m-1 on for an MSB nibble m
    function [14:0] therm(input [3:0] m);
        integer k;
        begin
            for (k = 0; k < 15; k = k + 1)
                therm[k] = (k < m);
        end
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tr <= 60'd0; st <= S_IDLE; cur <= 4'd0; bitn <= 2'd3; rep <= 8'd0; votes <= 8'd0;
            tmr <= 8'd0; busy <= 1'b0; done <= 1'b0; sel <= 15'd0; sw <= 15'd0; bsw <= 4'd0;
            cal_on <= 1'b0; cal_sw <= 1'b0; phi1 <= 1'b0; phi2 <= 1'b0; latch <= 1'b0;
        end else begin
            case (st)
            S_IDLE: begin
                phi1 <= 1'b0; phi2 <= 1'b0; latch <= 1'b0; cal_on <= 1'b0; cal_sw <= 1'b0;
                sel <= 15'd0;
                sw <= therm(din[7:4]);            // normal mode: the DAC code, registered
                bsw <= din[3:0];
                if (start) begin
                    busy <= 1'b1; done <= 1'b0; cur <= 4'd0; bitn <= 2'd3;
                    tr[3:0] <= 4'b1000;            // cell 0's first trial
                    rep <= 8'd0; votes <= 8'd0; tmr <= 8'd0;
                    sel <= 15'd1; cal_on <= 1'b1;
                    sw <= parked; bsw <= 4'd0; cal_sw <= 1'b0;
                    st <= S_SETTLE;
                end else if (scan_en) begin
                    tr <= {tr[58:0], scan_in};
                end
            end
            S_SETTLE: begin
                if (tmr + 1 >= SETTLE_CYC) begin tmr <= 8'd0; st <= S_PHI1;
                    sw <= parked | one; bsw <= 4'd0; cal_sw <= 1'b0; phi1 <= 1'b1; end
                else tmr <= tmr + 1;
            end
            S_PHI1: begin                           // cell to OUTP, reference to OUTN
                if (tmr + 1 >= PHASE_CYC) begin tmr <= 8'd0; phi1 <= 1'b0; st <= S_GAP1; end
                else tmr <= tmr + 1;
            end
            S_GAP1: begin                           // both phases low: swap the steering
                sw <= parked & ~one; bsw <= 4'b1111; cal_sw <= 1'b1;
                phi2 <= 1'b1; st <= S_PHI2;
            end
            S_PHI2: begin                           // cell to OUTN, reference to OUTP
                if (tmr + 1 >= PHASE_CYC) begin tmr <= 8'd0; phi2 <= 1'b0; st <= S_GAP2; end
                else tmr <= tmr + 1;
            end
            S_GAP2: begin latch <= 1'b1; st <= S_LATCH; end
            S_LATCH: begin latch <= 1'b0; st <= S_DECIDE; end
            S_DECIDE: begin
                if (rep + 1 < REPEAT) begin         // another comparison of the same trial
                    rep <= rep + 1; votes <= votes + cmp_out;
                    sw <= parked | one; bsw <= 4'd0; cal_sw <= 1'b0; phi1 <= 1'b1;
                    st <= S_PHI1;
                end else begin
                    rep <= 8'd0; votes <= 8'd0;
                    // majority: keep the bit when more than half said "weaker"
                    if (2 * (votes + cmp_out) <= REPEAT)
                        tr[cur * 4 + bitn] <= 1'b0;
                    if (bitn != 2'd0) begin         // next bit of this cell
                        bitn <= bitn - 1;
                        tr[cur * 4 + bitn - 1] <= 1'b1;
                        st <= S_SETTLE;
                        sw <= parked; bsw <= 4'd0; cal_sw <= 1'b0;
                    end else if (cur != 4'd14) begin   // next cell
                        cur <= cur + 1; bitn <= 2'd3;
                        tr[(cur + 1) * 4 +: 4] <= 4'b1000;
                        sel <= one << 1;
                        st <= S_SETTLE;
                        sw <= parked; bsw <= 4'd0; cal_sw <= 1'b0;
                    end else begin                  // all 15 trimmed
                        busy <= 1'b0; done <= 1'b1; sel <= 15'd0; cal_on <= 1'b0;
                        st <= S_IDLE;
                    end
                end
            end
            default: st <= S_IDLE;
            endcase
        end
    end
endmodule

// The decoder of dactrim_digital alone, exhaustively (blocks/digital/decoder.py, row
// dig_decoder): in normal mode (idle, no calibration, no scan) every 8-bit din, in a fixed
// order (i * 167 + 13 mod 256, an odd step: every code once, each thermometer line both
// rises and falls). Each code is applied on a falling edge and its outputs printed twice:
// PRE just before the rising edge that registers it (the previous code's, as a registered
// decoder holds them) and POST half a period after that edge. Nothing is judged here: the
// printed outputs are held against a reference computed in Python, not against the RTL.
`timescale 1ns / 1ps
module tb_decoder;
    parameter integer SETTLE_CYC = 2;
    parameter integer PHASE_CYC = 2;
    parameter integer REPEAT = 1;
    parameter real PERIOD = 1000.0;          // ns

    reg clk = 0, rst_n = 0;
    reg [7:0] din = 0;
    wire scan_out, busy, done, cal_on, cal_sw, phi1, phi2, latch;
    wire [14:0] sel, sw;
    wire [3:0] bsw;
    wire [3:0] t [0:14];
    integer i, k;

    dactrim_digital #(.SETTLE_CYC(SETTLE_CYC), .PHASE_CYC(PHASE_CYC), .REPEAT(REPEAT)) dut (
        .clk(clk), .rst_n(rst_n), .start(1'b0), .din(din), .cmp_out(1'b0), .scan_en(1'b0),
        .scan_in(1'b0), .scan_out(scan_out), .busy(busy), .done(done), .sel(sel), .sw(sw), .bsw(bsw),
        .cal_on(cal_on), .cal_sw(cal_sw), .phi1(phi1), .phi2(phi2), .latch(latch),
        .t0(t[0]), .t1(t[1]), .t2(t[2]), .t3(t[3]), .t4(t[4]), .t5(t[5]), .t6(t[6]), .t7(t[7]),
        .t8(t[8]), .t9(t[9]), .t10(t[10]), .t11(t[11]), .t12(t[12]), .t13(t[13]), .t14(t[14]));

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        #(3 * PERIOD) rst_n = 1;             // on a falling edge; din = 0 meanwhile
        @(negedge clk);
        for (i = 0; i < 256; i = i + 1) begin
            k = (i * 167 + 13) % 256;
            din = k;
            #(0.4 * PERIOD) $display("PRE %0d %b %b %b %b", k, sw, bsw, sel, cal_on);
            @(negedge clk) $display("POST %0d %b %b %b %b", k, sw, bsw, sel, cal_on);
        end
        $display("END 256");
        $finish;
    end
endmodule

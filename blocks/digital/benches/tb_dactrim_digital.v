// Testbench of dactrim_digital (Icarus, run from pytest: blocks/digital/bench.py).
//  1. the decoder, exhaustively: every din -> 15 thermometer lines + 4 binary bits, registered;
//  2. a calibration against a behavioural analog side read from +case=<folder>: table.hex
//     (cell currents at every code, 1e-6 LSB), params.hex (reference R, comparator offset),
//     noise.hex (the comparator's noise per decision, in decision order);
//  3. the trim registers read back through the scan port (rotated, so they stay).
// Prints DECODER_ERRORS, CYCLES, CODES (direct), SCAN_CODES (through the scan port).
`timescale 1ns / 1ps
module tb;
    parameter integer REPEAT = 1;
    parameter integer SETTLE_CYC = 2;
    parameter integer PHASE_CYC = 2;
    parameter real PERIOD = 1000.0;          // ns
    localparam integer CELLS = 15, TAPS = 16;

    reg clk = 0, rst_n = 0, start = 0, cmp_out = 0, scan_en = 0, scan_in = 0;
    reg [7:0] din = 0;
    wire scan_out, busy, done, cal_on, cal_sw, phi1, phi2, latch;
    wire [14:0] sel, sw;
    wire [3:0] bsw;
    wire [3:0] t [0:14];

    dactrim_digital #(.SETTLE_CYC(SETTLE_CYC), .PHASE_CYC(PHASE_CYC), .REPEAT(REPEAT)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .din(din), .cmp_out(cmp_out), .scan_en(scan_en),
        .scan_in(scan_in), .scan_out(scan_out), .busy(busy), .done(done), .sel(sel), .sw(sw), .bsw(bsw),
        .cal_on(cal_on), .cal_sw(cal_sw), .phi1(phi1), .phi2(phi2), .latch(latch),
        .t0(t[0]), .t1(t[1]), .t2(t[2]), .t3(t[3]), .t4(t[4]), .t5(t[5]), .t6(t[6]), .t7(t[7]),
        .t8(t[8]), .t9(t[9]), .t10(t[10]), .t11(t[11]), .t12(t[12]), .t13(t[13]), .t14(t[14]));

    always #(PERIOD / 2) clk = ~clk;

    reg signed [31:0] table_ [0:CELLS * TAPS - 1];
    reg signed [31:0] noise [0:CELLS * 4 * REPEAT - 1];
    reg signed [31:0] params [0:1];
    reg [1023:0] folder;
    integer k, i, errs, cycles, dec, idx, cur;
    reg [14:0] therm;
    reg [59:0] scanned;
    reg weaker;

    // the comparator stand-in: decides at the latch strobe, holds until the next
    always @(posedge clk) begin
        if (latch) begin
            idx = -1;
            for (i = 0; i < CELLS; i = i + 1)
                if (sel[i]) idx = i;
            if (idx < 0) begin
                $display("ERROR latch with no cell selected");
                $finish;
            end
            cur = table_[idx * TAPS + t[idx]];
            weaker = (cur + params[1] + noise[dec] < params[0]);
            cmp_out <= weaker;
            dec = dec + 1;
        end
    end

    // the steering and the phases never overlap
    always @(posedge clk) begin
        if (phi1 && phi2) begin
            $display("ERROR phases overlap");
            $finish;
        end
        if (busy && (phi1 || phi2) && !(sw[idx_of(sel)] == phi1)) begin
            $display("ERROR cell under test steered to the wrong output");
            $finish;
        end
    end
    function integer idx_of(input [14:0] s);
        integer j;
        begin
            idx_of = 0;
            for (j = 0; j < CELLS; j = j + 1)
                if (s[j]) idx_of = j;
        end
    endfunction

    initial begin
        if (!$value$plusargs("case=%s", folder)) begin
            $display("ERROR no +case=<folder>");
            $finish;
        end
        $readmemh({folder, "/table.hex"}, table_);
        $readmemh({folder, "/noise.hex"}, noise);
        $readmemh({folder, "/params.hex"}, params);
        dec = 0;
        #(3 * PERIOD) rst_n = 1;
        // 1. decoder
        errs = 0;
        for (k = 0; k < 256; k = k + 1) begin
            @(negedge clk) din = k;
            @(negedge clk);
            for (i = 0; i < 15; i = i + 1)
                therm[i] = (i < k[7:4]);
            if (sw !== therm || bsw !== k[3:0] || sel !== 0 || cal_on !== 0) errs = errs + 1;
        end
        $display("DECODER_ERRORS %0d", errs);
        // 2. calibration
        @(negedge clk) start = 1;
        @(negedge clk) start = 0;
        cycles = 1;
        while (!done) begin
            @(negedge clk) cycles = cycles + 1;
            if (cycles > 100000) begin
                $display("ERROR calibration did not finish");
                $finish;
            end
        end
        $display("CYCLES %0d", cycles);
        $display("DECISIONS %0d", dec);
        $write("CODES");
        for (i = 0; i < CELLS; i = i + 1) $write(" %0d", t[i]);
        $write("\n");
        // 3. scan read, rotated back in
        scanned = 0;
        @(negedge clk) scan_en = 1;
        for (k = 0; k < 60; k = k + 1) begin
            scan_in = scan_out;
            scanned = {scanned[58:0], scan_out};
            @(negedge clk);
        end
        scan_en = 0;
        $write("SCAN_CODES");
        for (i = 0; i < CELLS; i = i + 1) $write(" %0d", scanned[4 * i +: 4]);
        $write("\n");
        $write("AFTER_SCAN");
        for (i = 0; i < CELLS; i = i + 1) $write(" %0d", t[i]);
        $write("\n");
        $finish;
    end
endmodule

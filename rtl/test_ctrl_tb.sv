// Self-checking testbench of the serial test register.
`timescale 1ns / 1ps

module test_ctrl_tb;

    localparam real HalfPeriod = 50.0;

    logic rstn;  // unknown until the tester drives it
    logic csn  = 1'b1;
    logic sck  = 1'b0;
    logic sdi  = 1'b0;

    logic test_en, inject_en, discharge;
    logic force3, force4, force5, force6, force7;
    logic tap3, tap4, tap5, tap6, tap7;

    int failures = 0;
    int checks   = 0;

    test_ctrl dut (
        .test_rstn(rstn), .test_csn(csn), .test_sck(sck), .test_sdi(sdi),
        .test_en(test_en), .inject_en(inject_en),
        .force3(force3), .force4(force4), .force5(force5), .force6(force6), .force7(force7),
        .tap3(tap3), .tap4(tap4), .tap5(tap5), .tap6(tap6), .tap7(tap7),
        .discharge(discharge)
    );

    function automatic logic [12:0] outputs();
        return {test_en, inject_en, force3, force4, force5, force6, force7,
                tap3, tap4, tap5, tap6, tap7, discharge};
    endfunction

    // REFERENCE DECODE
    function automatic logic [12:0] expected(input logic [7:0] word);
        logic       enable;
        logic [4:0] forces;
        logic [4:0] taps;
        enable = word[7];
        forces = '0;
        taps   = '0;
        for (int k = 3; k <= 7; k++) begin
            if (enable && word[5:3] >= 3 && word[5:3] <= k) forces[7 - k] = 1'b1;
            if (enable && word[2:0] == k) taps[7 - k]   = 1'b1;
        end
        return {enable, word[6], forces, taps, enable && word[2:0] == 3'd1};
    endfunction

    task automatic check(input logic [12:0] want, input string what);
        logic [12:0] seen;
        seen = outputs();
        checks++;
        if ($isunknown(seen)) begin
            failures++;
            $display("FAIL %s: unknown output %b", what, seen);
        end else if (seen !== want) begin
            failures++;
            $display("FAIL %s: outputs %b, expected %b", what, seen, want);
        end
    endtask

    // SERIAL ACCESS
    task automatic clock_bits(input logic [15:0] data, input int count);
        for (int i = count - 1; i >= 0; i--) begin
            sdi = data[i];
            #(HalfPeriod) sck = 1'b1;
            #(HalfPeriod) sck = 1'b0;
        end
    endtask

    task automatic frame(input logic [15:0] data, input int count);
        #(HalfPeriod) csn = 1'b0;
        #(HalfPeriod);
        clock_bits(data, count);
        #(HalfPeriod) csn = 1'b1;
        #(HalfPeriod);
    endtask

    task automatic write_word(input logic [7:0] word);
        frame({8'd0, word}, 8);
    endtask

    logic [7:0] current;

    initial begin
        // RESET
        #(HalfPeriod) rstn = 1'b0;
        #(2 * HalfPeriod);
        check(13'd0, "reset asserted");
        rstn = 1'b1;
        #(HalfPeriod);
        check(13'd0, "reset released");

        // EVERY WORD
        for (int value = 0; value < 256; value++) begin
            write_word(8'(value));
            check(expected(8'(value)), $sformatf("word %02h", value));
        end

        // PARTIAL AND LONG FRAMES
        current = 8'b1100_1101;
        write_word(current);
        for (int count = 0; count < 8; count++) begin
            frame(16'h5a5a, count);
            check(expected(current), $sformatf("%0d-bit frame", count));
        end
        frame(16'h01b4, 9);
        check(expected(current), "9-bit frame");
        frame(16'h3cb4, 16);
        check(expected(current), "16-bit frame");

        // CLOCK WITH THE FRAME CLOSED
        clock_bits(16'h00ff, 8);
        #(HalfPeriod) csn = 1'b0;
        #(HalfPeriod) csn = 1'b1;
        #(HalfPeriod);
        check(expected(current), "clocks outside a frame");

        // RESET IN MID-WORD
        #(HalfPeriod) csn = 1'b0;
        #(HalfPeriod);
        clock_bits(16'h00bc, 4);
        rstn = 1'b0;
        #(HalfPeriod);
        check(13'd0, "reset in mid-word");
        rstn = 1'b1;
        clock_bits(16'h000f, 4);
        #(HalfPeriod) csn = 1'b1;
        #(HalfPeriod);
        check(13'd0, "word completed across a reset");
        write_word(8'b1000_1011);
        check(expected(8'b1000_1011), "first word after reset");

        // DISCHARGE DECODE
        write_word(8'b1011_1001);
        check(13'b1_0_00001_00000_1, "discharge with count 7");
        write_word(8'b1110_0001);
        check(13'b1_1_01111_00000_1, "discharge with inject_en");
        write_word(8'b0011_1001);
        check(13'b0_0_00000_00000_0, "discharge code outside test mode");
        write_word(8'b1001_1011);
        check(13'b1_0_11111_10000_0, "count 3, tap 3");

        // ASYNCHRONOUS CLEAR OF A LIVE WORD
        write_word(8'b1111_1111);
        #(HalfPeriod / 5) rstn = 1'b0;
        #1;
        check(13'd0, "reset of a live word");
        rstn = 1'b1;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

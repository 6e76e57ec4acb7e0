// Write-only serial test register of the lomtap harvester, supplied from the tester rail.
`timescale 1ns / 1ns

module test_ctrl (
    input  logic       test_rstn,
    input  logic       test_csn,
    input  logic       test_sck,
    input  logic       test_sdi,
    output logic       test_en,
    output logic       inject_en,
    output logic       force3,
    output logic       force4,
    output logic       force5,
    output logic       force6,
    output logic       force7,
    output logic       tap3,
    output logic       tap4,
    output logic       tap5,
    output logic       tap6,
    output logic       tap7,
    output logic       discharge
);

    localparam logic [2:0] DischargeCode = 3'd1;

    logic [7:0] shift;
    logic [3:0] bits;   // edges seen in this frame, saturating at 8
    logic       full;   // exactly eight edges so far
    logic       clear;
    logic [7:0] word;

    // SHIFT REGISTER
    // The bit counter is cleared while test_csn is high. shift and full are not,
    // so the word register never samples a net that test_csn itself is clearing.
    assign clear = test_csn | ~test_rstn;

    always_ff @(posedge test_sck or posedge clear) begin
        if (clear)
            bits <= 4'd0;
        else if (bits != 4'd8)
            bits <= bits + 4'd1;
    end

    always_ff @(posedge test_sck or negedge test_rstn) begin
        if (!test_rstn) begin
            shift <= 8'd0;
            full  <= 1'b0;
        end else if (!test_csn) begin
            shift <= {shift[6:0], test_sdi};
            full  <= (bits == 4'd7);
        end
    end

    // WORD REGISTER
    always_ff @(posedge test_csn or negedge test_rstn) begin
        if (!test_rstn)
            word <= 8'd0;
        else if (full)
            word <= shift;
    end

    // DECODE
    logic [2:0] count_field;
    logic [2:0] tap_field;
    assign count_field = word[5:3];
    assign tap_field   = word[2:0];

    assign test_en   = word[7];
    assign inject_en = word[6];
    assign discharge = test_en && (tap_field == DischargeCode);

    // A forced count k raises force_k up to force7, which holds every bypass above tap k on.
    logic forced;
    assign forced = test_en && (count_field >= 3'd3);

    assign force3 = forced && (count_field <= 3'd3);
    assign force4 = forced && (count_field <= 3'd4);
    assign force5 = forced && (count_field <= 3'd5);
    assign force6 = forced && (count_field <= 3'd6);
    assign force7 = forced;

    assign tap3 = test_en && (tap_field == 3'd3);
    assign tap4 = test_en && (tap_field == 3'd4);
    assign tap5 = test_en && (tap_field == 3'd5);
    assign tap6 = test_en && (tap_field == 3'd6);
    assign tap7 = test_en && (tap_field == 3'd7);

endmodule

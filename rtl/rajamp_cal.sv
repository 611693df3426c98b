// rajamp calibration logic

`timescale 1ns / 1ns

module rajamp_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp_n,
    input  logic       lp,
    output logic       cal,
    output logic [5:0] trim,
    output logic       done,
    output logic       lp_on
);

    localparam logic [5:0] MIDSCALE = 6'b100000;

    logic       search_rst_n;
    logic       armed;
    logic [5:0] trial;
    logic [5:0] probe;
    logic [5:0] decided;
    logic [5:0] code;

    // Power-down clears an unfinished search at once
    assign search_rst_n = rst_n & ~pd;

    // Synchronise reset and power-down release
    // Only armed sees the asynchronous release. The search flops read it a
    // full clock period later, which serves as the second synchroniser stage.
    always_ff @(posedge clk or negedge search_rst_n)
        if (!search_rst_n) armed <= 1'b0;
        else               armed <= 1'b1;

    // Decide the bit under test
    // The bit is kept while the output stays high (cmp_n low). An unknown
    // cmp_n takes the else branch and keeps the bit, as a flop would resolve
    // a mid-rail input to one value or the other.
    always_comb
        if (cmp_n) decided = trial & ~probe;
        else       decided = trial;

    // Successive approximation
    always_ff @(posedge clk or negedge search_rst_n)
        if (!search_rst_n) begin
            cal   <= 1'b0;
            trial <= MIDSCALE;
            probe <= MIDSCALE;
        end else if (cal) begin
            trial <= decided | (probe >> 1);
            probe <= probe >> 1;
            if (probe[0]) cal <= 1'b0;
        end else if (armed && !done) begin
            cal   <= 1'b1;
            trial <= MIDSCALE;
            probe <= MIDSCALE;
        end

    // Hold the code through power-down
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code <= MIDSCALE;
            done <= 1'b0;
        end else if (cal && probe[0]) begin
            code <= decided;
            done <= 1'b1;
        end

    assign trim = cal ? trial : code;

    // Low power after a finished search, never in power-down
    // The search and any search after a reset run at full power, because the
    // o1 preset and the decision strobe are timed by the bias current.
    assign lp_on = lp & done & ~pd;

endmodule

// rajamp calibration logic testbench

`timescale 1ns / 1ps

module rajamp_cal_tb;

    localparam real STEP_MV   = 0.54;
    localparam real PERIOD_NS = 1000.0;
    localparam int  MIDSCALE  = 32;

    logic       clk;
    logic       clk_phase = 1'b0;
    logic       clk_run   = 1'b1;
    logic       rst_n     = 1'b1;
    logic       pd        = 1'b0;
    logic       lp        = 1'b0;
    logic       cmp_n;
    logic       cal;
    logic [5:0] trim;
    logic       done;
    logic       lp_on;

    real        offset_mv      = 0.0;
    logic       force_unknown  = 1'b0;
    logic       out_high;
    realtime    done_rise      = 0;
    int         failures       = 0;
    int         unknowns       = 0;
    int         checks         = 0;
    int         searches       = 0;
    int         messages       = 0;
    int         section_start  = 0;
    string      section_name   = "";

    rajamp_cal dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .cmp_n (cmp_n),
        .lp    (lp),
        .cal   (cal),
        .trim  (trim),
        .done  (done),
        .lp_on (lp_on)
    );

    // 1 MHz clock, rising edges on the half microsecond
    always #(PERIOD_NS / 2) clk_phase = ~clk_phase;
    assign clk = clk_phase & clk_run;

    // Comparator model
    // A higher code pulls the output down. The kit NAND passes the output
    // only while cal is high.
    function automatic bit comparator_high(input real offset, input int code);
        return offset - (code - MIDSCALE) * STEP_MV > 0.0;
    endfunction

    always_comb begin
        out_high = comparator_high(offset_mv, trim);
        if (force_unknown) cmp_n = 1'bx;
        else               cmp_n = ~(out_high & cal);
    end

    always @(posedge done) done_rise = $realtime;

    // Report helpers
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (messages < 10) $display("  FAIL at %0t: %s", $time, what);
            messages++;
        end
    endtask

    task automatic check_known(input string where);
        // Reduce with XOR, because Icarus reads $isunknown of a concatenation wrongly
        if ((^{cal, trim, done, lp_on}) === 1'bx) begin
            unknowns++;
            $display("  UNKNOWN at %0t (%s): cal=%b trim=%b done=%b lp_on=%b",
                     $time, where, cal, trim, done, lp_on);
        end
    endtask

    // Report progress by section
    task automatic section(input string name);
        if (section_name != "")
            $display("  %0d failures, %0d searches so far", failures - section_start, searches);
        if (name != "") $display("%s", name);
        section_name  = name;
        section_start = failures;
        messages      = 0;
    endtask

    // Watch cal while powered down
    // Sampling runs off the clock edges so that a power-down handled only at
    // the next edge is caught between edges.
    initial begin
        #25;
        forever begin
            if (pd === 1'b1 && cal !== 1'b0)
                check(0, $sformatf("cal=%b while pd is high", cal));
            if ((pd !== 1'b0 || done !== 1'b1) && lp_on !== 1'b0)
                check(0, $sformatf("lp_on=%b with pd=%b and done=%b", lp_on, pd, done));
            #50;
        end
    end

    // Expected code, by brute force over every code
    function automatic logic [5:0] best_code(input real offset);
        best_code = 6'd0;
        for (int code = 0; code < 64; code++)
            if (comparator_high(offset, code)) best_code = code;
    endfunction

    // Wait for a whole microsecond, half a period before a rising edge
    task automatic whole_us();
        @(negedge clk_phase);
    endtask

    task automatic check_reset_state(input string where);
        check_known({where, ", in reset"});
        check(cal === 1'b0,  {where, ": cal not 0 in reset"});
        check(done === 1'b0, {where, ": done not 0 in reset"});
        check(trim === 6'd32, $sformatf("%s: trim=%b in reset", where, trim));
        check(lp_on === 1'b0, $sformatf("%s: lp_on=%b in reset", where, lp_on));
    endtask

    task automatic apply_reset(input logic pd_level, input string where);
        whole_us();
        #100 rst_n = 1'b0;
        pd = pd_level;
        #1 check_reset_state(where);
    endtask

    task automatic release_reset();
        whole_us();
        rst_n = 1'b1;
    endtask

    // Follow a search edge by edge
    // Starts between edges, after rst_n or pd has been released. The trial
    // code after edge k carries the decided bits above bit 7-k.
    task automatic follow_search(input logic [5:0] expected, input logic [5:0] held,
                                 input bit unknown_last, input string where);
        realtime    first_edge;
        logic [5:0] upper;
        logic [5:0] trial;
        logic [5:0] final_code;

        for (int k = 1; k <= 8; k++) begin
            if (unknown_last && k == 8) force_unknown = 1'b1;
            @(posedge clk);
            if (k == 1) first_edge = $realtime;
            #1;
            force_unknown = 1'b0;
            if (k == 1) begin
                check(cal === 1'b0, $sformatf("%s: cal=%b after edge 1", where, cal));
                check(trim === held, $sformatf("%s: trim=%b after edge 1", where, trim));
            end else if (k < 8) begin
                upper = 6'h3f << (8 - k);
                trial = (expected & upper) | (6'd1 << (7 - k));
                check(cal === 1'b1, $sformatf("%s: cal=%b after edge %0d", where, cal, k));
                check(trim === trial,
                      $sformatf("%s: trial %b after edge %0d, expected %b", where, trim, k, trial));
            end else begin
                check(cal === 1'b0, $sformatf("%s: cal=%b after edge 8", where, cal));
            end
            check(done === (k == 8),
                  $sformatf("%s: done=%b after edge %0d", where, done, k));
            if (k < 8) #(PERIOD_NS - 101);
        end

        check(done_rise == first_edge + 7 * PERIOD_NS,
              $sformatf("%s: done rose at %0t, expected %0t",
                        where, done_rise, first_edge + 7 * PERIOD_NS));
        check_known({where, ", after the search"});
        if (unknown_last) begin
            check(!$isunknown(trim), $sformatf("%s: code %b not defined", where, trim));
            check(trim[5:1] === expected[5:1],
                  $sformatf("%s: code %b, expected %b in bits 5 to 1", where, trim, expected));
        end else begin
            check(trim === expected,
                  $sformatf("%s: code %0d, expected %0d", where, trim, expected));
        end
        searches++;

        // Hold afterwards
        final_code = trim;
        repeat (2) begin
            @(posedge clk);
            #1;
        end
        check(cal === 1'b0 && done === 1'b1 && trim === final_code,
              $sformatf("%s: state moved after done (cal=%b done=%b trim=%b)",
                        where, cal, done, trim));
    endtask

    task automatic full_search(input real offset, input string where);
        offset_mv = offset;
        apply_reset(1'b0, where);
        release_reset();
        follow_search(best_code(offset), 6'd32, 1'b0, where);
    endtask

    initial begin
        real        offset;
        logic [5:0] code;
        real        residual;

        $timeformat(-9, 0, " ns", 0);
        $display("rajamp_cal_tb: start");

        // Comparator sign
        check(comparator_high(0.0, 0) && !comparator_high(0.0, 63),
              "comparator model: a higher code must pull the output down");
        check(best_code(0.3) == 6'd32 && best_code(-0.3) == 6'd31,
              "comparator model: codes around zero offset");

        // Reset from power-on and first search on the nominal timing
        section("reset and nominal timing");
        offset_mv = 3.1;
        #100 rst_n = 1'b0;
        #1 check_reset_state("power-on");
        #(PERIOD_NS - $realtime);
        rst_n = 1'b1;
        follow_search(best_code(3.1), 6'd32, 1'b0, "nominal");
        check(done_rise == 8500.0,
              $sformatf("nominal: done rose at %0t, expected 8500 ns", done_rise));
        $display("  done at %0t, code %0d for 3.1 mV", done_rise, trim);

        // Asynchronous reset mid-search
        apply_reset(1'b0, "mid-search reset, first");
        release_reset();
        repeat (4) @(posedge clk);
        #300 rst_n = 1'b0;
        #1 check_reset_state("mid-search reset");
        release_reset();
        follow_search(best_code(3.1), 6'd32, 1'b0, "after mid-search reset");

        // Offset sweep across code boundaries
        section("offset sweep from -15 mV to +15 mV");
        full_search(-15.0, "offset -15 mV");
        full_search(15.0, "offset +15 mV");
        full_search(0.0, "offset 0 mV");
        for (int boundary = 5; boundary <= 59; boundary++) begin
            for (int side = -1; side <= 1; side += 2) begin
                offset = (boundary - MIDSCALE) * STEP_MV + side * 0.02;
                full_search(offset, $sformatf("offset %.3f mV", offset));
                code = trim;
                residual = offset - (int'(code) - MIDSCALE) * STEP_MV;
                check(residual > 0.0 && residual <= STEP_MV + 1e-9,
                      $sformatf("offset %.3f mV: residual %.3f mV outside one step",
                                offset, residual));
            end
        end

        // Power-down mid-search with the clock stopped
        section("power-down mid-search, clock stopped");
        offset_mv = -6.4;
        apply_reset(1'b0, "pd with clock stopped");
        release_reset();
        repeat (4) @(posedge clk);
        #300 pd = 1'b1;
        #1 check(cal === 1'b0 && done === 1'b0 && trim === 6'd32,
                 $sformatf("pd mid-search: cal=%b done=%b trim=%b", cal, done, trim));
        check_known("pd mid-search");
        whole_us();
        clk_run = 1'b0;
        #5000;
        check(cal === 1'b0 && done === 1'b0 && trim === 6'd32,
              $sformatf("clock stopped in pd: cal=%b done=%b trim=%b", cal, done, trim));
        whole_us();
        clk_run = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1 check(cal === 1'b0, "clock back in pd: search started");
        end
        whole_us();
        #200 pd = 1'b0;
        follow_search(best_code(-6.4), 6'd32, 1'b0, "after pd with clock stopped");

        // Short power-down pulse between two edges
        section("0.6 us power-down pulse between edges");
        offset_mv = 9.7;
        apply_reset(1'b0, "pd pulse");
        release_reset();
        repeat (5) @(posedge clk);
        #200 pd = 1'b1;
        #1 check(cal === 1'b0 && trim === 6'd32,
                 $sformatf("pd pulse: cal=%b trim=%b", cal, trim));
        #599 pd = 1'b0;
        follow_search(best_code(9.7), 6'd32, 1'b0, "after pd pulse");

        // Power-down held through the release of rst_n
        section("power-down at reset release");
        offset_mv = -11.2;
        apply_reset(1'b1, "pd at release");
        release_reset();
        repeat (6) begin
            @(posedge clk);
            #1 check(cal === 1'b0 && done === 1'b0 && trim === 6'd32,
                     $sformatf("pd at release: cal=%b done=%b trim=%b", cal, done, trim));
        end
        check_known("pd at release");
        whole_us();
        #300 pd = 1'b0;
        follow_search(best_code(-11.2), 6'd32, 1'b0, "after pd at release");

        // Power-down after done
        section("power-down after done");
        full_search(7.3, "before pd after done");
        code = best_code(7.3);
        offset_mv = -7.3;
        #300 pd = 1'b1;
        #1 check(cal === 1'b0 && done === 1'b1 && trim === code,
                 $sformatf("pd after done: cal=%b done=%b trim=%b", cal, done, trim));
        repeat (3) @(posedge clk);
        whole_us();
        clk_run = 1'b0;
        #4000;
        whole_us();
        clk_run = 1'b1;
        #200 pd = 1'b0;
        repeat (12) begin
            @(posedge clk);
            #1 check(cal === 1'b0 && done === 1'b1 && trim === code,
                     $sformatf("after pd after done: cal=%b done=%b trim=%b", cal, done, trim));
        end
        #200 pd = 1'b1;
        #600 pd = 1'b0;
        repeat (10) begin
            @(posedge clk);
            #1 check(cal === 1'b0 && done === 1'b1 && trim === code,
                     $sformatf("after pd pulse after done: cal=%b done=%b trim=%b",
                               cal, done, trim));
        end
        check_known("pd after done");

        // Low power only after done and out of power-down
        section("low-power request");
        lp = 1'b1;
        full_search(-4.2, "search with lp high");
        #1 check(lp_on === 1'b1, $sformatf("lp high after done: lp_on=%b", lp_on));
        #300 pd = 1'b1;
        #1 check(lp_on === 1'b0, $sformatf("pd with lp high: lp_on=%b", lp_on));
        #600 pd = 1'b0;
        #1 check(lp_on === 1'b1, $sformatf("pd released with lp high: lp_on=%b", lp_on));
        #100 lp = 1'b0;
        #1 check(lp_on === 1'b0, $sformatf("lp low after done: lp_on=%b", lp_on));
        #100 lp = 1'b1;
        apply_reset(1'b0, "reset with lp high");
        lp = 1'bx;
        #1 check(lp_on === 1'b0, $sformatf("reset with lp unknown: lp_on=%b", lp_on));
        check_known("reset with lp unknown");
        lp = 1'b1;
        release_reset();
        follow_search(best_code(-4.2), 6'd32, 1'b0, "search after reset with lp high");
        #1 check(lp_on === 1'b1, $sformatf("lp high after the second search: lp_on=%b", lp_on));
        lp = 1'b0;

        // Unknown comparator output at the last decision
        section("unknown cmp_n at the last decision");
        offset_mv = 2.71;
        apply_reset(1'b0, "unknown cmp_n");
        release_reset();
        follow_search(best_code(2.71), 6'd32, 1'b1, "unknown cmp_n");

        // Reset state after every sequence
        section("final reset");
        apply_reset(1'b0, "final");
        apply_reset(1'b1, "final with pd");

        section("");
        $display("rajamp_cal_tb: %0d checks, %0d searches", checks, searches);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    // Stop a hung run as a failure
    initial begin
        #20ms;
        $display("rajamp_cal_tb: time-out");
        $display("failures = %0d", failures + 1);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule

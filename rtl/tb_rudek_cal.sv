`timescale 1ns/1ps
// ============================================================================
// tb_rudek_cal.sv    Self-checking bench of the trim search
// ============================================================================

module tb_rudek_cal;

    // the design's own cycle counts, which the channel co-simulates
    localparam int START_CYCLES  = 64;
    localparam int BIT_CYCLES    = 44;
    localparam int SETTLE_CYCLES = 56;
    localparam int CAL_CYCLES    = START_CYCLES + 5 * (BIT_CYCLES + 2);
    localparam int DONE_CYCLES   = CAL_CYCLES + SETTLE_CYCLES;
    localparam real PERIOD       = 4000.0;
    localparam real SEARCH_LIMIT = 1.5e6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp;
    logic       cal;
    logic [4:0] trim;
    logic       half;
    logic       done;
    logic       err;
    logic       sel1;
    logic       sel2;

    int failures = 0;
    int threshold = 16;
    int cycles;

    rudek_cal dut (
        .clk(clk), .rst_n(rst_n), .comp(comp),
        .cal(cal), .trim(trim), .half(half), .done(done), .err(err),
        .sel1(sel1), .sel2(sel2)
    );

    always #(PERIOD / 2) clk = ~clk;

    // comparator model, late against the clock
    always @(trim or threshold) comp <= #1300 (trim < threshold);

    task automatic fail(input string what);
        failures++;
        $display("FAIL t=%0t threshold=%0d: %s", $time, threshold, what);
    endtask

    // no unknown output out of reset
    always @(negedge clk) begin
        #1;
        if ((^{cal, trim, half, done, err, sel1, sel2}) === 1'bx)
            fail($sformatf("unknown output cal=%b trim=%b half=%b done=%b err=%b sel=%b%b",
                           cal, trim, half, done, err, sel1, sel2));
    end

    // select lines: apart after a rising edge, paired after a falling edge
    always @(posedge clk) begin
        #1;
        if (rst_n && sel1 === sel2)
            fail("sel2 did not toggle on the rising edge");
    end
    always @(negedge clk) begin
        #1;
        if (rst_n && sel1 !== sel2)
            fail("sel1 did not copy sel2 on the falling edge");
    end

    task automatic reset_pulse();
        @(negedge clk);
        #700 rst_n = 1'b0;
        #1500;
        if (cal !== 1'b0 || trim !== 5'b10000 || half !== 1'b0 || done !== 1'b0 || err !== 1'b0
            || sel1 !== 1'b1 || sel2 !== 1'b1)
            fail("reset state");
        #1100 rst_n = 1'b1;
    endtask

    task automatic search(input int thr, input int reset_at = 0);
        int expected;
        realtime released;
        threshold = thr;
        expected  = (thr <= 0) ? 0 : (thr > 31 ? 31 : thr - 1);
        reset_pulse();
        released = $realtime;

        @(posedge clk);
        #1;
        if (cal !== 1'b1)
            fail("cal not raised at the first edge");

        // search: CAL high, half-unit off, no result
        cycles = 1;
        while (cal === 1'b1 && cycles <= CAL_CYCLES) begin
            if (half !== 1'b0 || done !== 1'b0 || err !== 1'b0)
                fail("outputs during the search");
            if (cycles == reset_at)
                return;
            @(posedge clk);
            #1;
            cycles++;
        end
        if (cycles != CAL_CYCLES + 1)
            fail($sformatf("cal fell after %0d edges, expected %0d", cycles, CAL_CYCLES + 1));
        if (trim !== expected[4:0])
            fail($sformatf("code %0d, expected %0d", trim, expected));

        // settling: CAL low, half-unit on, code held, DONE and ERR low
        while (done !== 1'b1 && cycles <= DONE_CYCLES) begin
            if (cal !== 1'b0 || half !== 1'b1 || err !== 1'b0 || trim !== expected[4:0])
                fail("outputs while F settles");
            if (cycles == reset_at)
                return;
            @(posedge clk);
            #1;
            cycles++;
        end
        if (cycles != DONE_CYCLES + 1)
            fail($sformatf("done after %0d edges, expected %0d", cycles, DONE_CYCLES + 1));
        if ($realtime - released > SEARCH_LIMIT)
            fail($sformatf("done %0.0f ns after reset release", $realtime - released));
        if (trim !== expected[4:0] || cal !== 1'b0 || half !== 1'b1)
            fail("code, cal or half at done");
        if (err !== (expected == 0 || expected == 31))
            fail($sformatf("err %b at code %0d", err, trim));

        repeat (20) @(posedge clk);
        #1;
        if (trim !== expected[4:0] || done !== 1'b1 || cal !== 1'b0 || half !== 1'b1
            || err !== (expected == 0 || expected == 31))
            fail("result not held");
    endtask

    initial begin
        // every threshold, both ends included
        for (int thr = 0; thr <= 32; thr++)
            search(thr);

        // reset in the middle of a search, then in the settling, at an end of the range
        search(5, START_CYCLES + 2 * BIT_CYCLES);
        search(23);
        search(0, CAL_CYCLES + SETTLE_CYCLES / 2);
        search(32, DONE_CYCLES);
        search(9);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

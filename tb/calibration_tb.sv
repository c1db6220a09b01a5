// Self-checking testbench of the calibration logic around a behavioural load and comparator

`timescale 1ns / 1ps

module calibration_tb;

    localparam real CLOCK_PERIOD = 50.0;
    localparam real TEST_CURRENT = 100e-6;
    localparam real LATCH_DELAY  = 3.0;
    localparam int  CYCLE_LIMIT  = 64;
    localparam int  TIMEOUT      = 200;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] trim;
    logic       test, az, strobe, cal, park, done;

    calibration dut (.*);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    int failures = 0;
    int runs = 0;
    int longest = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0d ns: %s", $time, message);
    endtask

    // load model
    real imbalance_percent = 0.0;
    real offset_mv = 0.0;

    function automatic real top_segment(input int code);
        real shunt;
        if (code == 0) return 400.0;
        shunt = 19.2e3 / code;
        return 400.0 * shunt / (400.0 + shunt);
    endfunction

    function automatic real load_p(input int code);
        return (top_segment(code) + 1260.0) * (1.0 + imbalance_percent / 100.0);
    endfunction

    function automatic real load_n();
        return 240.0 + 1260.0;
    endfunction

    // The search can only balance what the comparator sees, so its offset is part of the target.
    function automatic int best_code();
        real error, smallest;
        best_code = 0;
        smallest = 1e9;
        for (int code = 0; code < 64; code++) begin
            error = load_p(code) - load_n() + offset_mv * 1e-3 / TEST_CURRENT;
            if (error < 0) error = -error;
            if (error < smallest) begin
                smallest = error;
                best_code = code;
            end
        end
    endfunction

    // Comparator with an SR output: the old decision holds until the latch has regenerated.
    // The legs pull BBP further down when the P load is the larger, which reads as cmp = 1.
    real  step_mv;
    logic decision;

    always @(posedge strobe) begin
        step_mv = TEST_CURRENT * (load_p(trim) - load_n()) * 1e3;
        decision = (step_mv + offset_mv) > 0.0;
        #(LATCH_DELAY) cmp = decision;
    end

    // sequence checks, sampled mid-cycle
    int test_cycles = 0;
    int zero_cycles = 0;
    int code_cycles = 0;
    int strobes = 0;
    logic [5:0] trim_previous = 6'd32;
    logic test_previous = 1'b0;
    logic az_previous = 1'b0;

    always @(negedge clk) if (rst_n) begin
        test_cycles = test ? test_cycles + 1 : 0;
        code_cycles = (trim == trim_previous) ? code_cycles + 1 : 1;

        if (az) zero_cycles++;
        if (test && !test_previous && zero_cycles < 4)
            fail($sformatf("TEST rose after %0d cycles of AZ", zero_cycles));
        if (!az && az_previous && !test) fail("AZ fell without TEST rising");
        if (!az) zero_cycles = 0;

        if (az && test) fail("AZ and TEST both high");
        if (strobe && !test) fail("STROBE without TEST");
        if (strobe && az) fail("STROBE during AZ");
        if (strobe && test_cycles < 4)
            fail($sformatf("STROBE after %0d cycles of TEST", test_cycles - 1));
        if (strobe && code_cycles < 8)
            fail($sformatf("STROBE with the code held only %0d cycles", code_cycles));
        if (test && trim != trim_previous) fail("code changed under TEST");
        if ((test || az || strobe) && !(cal && park)) fail("AZ, TEST or STROBE outside CAL and PARK");
        if (done && (cal || park || test || az || strobe)) fail("DONE while calibrating");
        if (strobe) strobes++;

        trim_previous = trim;
        test_previous = test;
        az_previous = az;
    end

    // one calibration from a rising start
    task automatic calibrate(input real imbalance, input real offset);
        int cycles;
        int expected;
        int code;

        imbalance_percent = imbalance;
        offset_mv = offset;
        expected = best_code();
        strobes = 0;

        @(negedge clk) start = 1'b1;
        @(posedge clk);
        cycles = 0;
        do begin
            @(posedge clk);
            cycles++;
            @(negedge clk);
            if (cycles == 1 && !(cal && park)) fail("CAL and PARK not raised after start");
            if (cycles > 1 && !done && !cal && cycles < 52) fail("CAL fell before the LSB");
        end while (!done && cycles < TIMEOUT);
        start = 1'b0;

        runs++;
        if (cycles > longest) longest = cycles;
        if (!done) fail($sformatf("no DONE within %0d cycles", TIMEOUT));
        else if (cycles > CYCLE_LIMIT) fail($sformatf("DONE after %0d cycles", cycles));
        if (strobes != 6) fail($sformatf("%0d strobes in one run", strobes));

        code = trim;
        if (code - expected > 1 || expected - code > 1)
            fail($sformatf("imbalance %0.3f %%, offset %0.2f mV: code %0d against best %0d",
                           imbalance, offset, code, expected));

        repeat (5) @(negedge clk);
        if (trim != code || !done) fail("code or DONE not held after the run");
    endtask

    real range_ends[2];
    real offsets[3] = '{-0.1, 0.0, 0.1};

    initial begin
        #(2.2 * CLOCK_PERIOD) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        if (trim != 6'd32 || test || az || strobe || cal || park || done)
            fail("outputs not at their reset values while idle");

        // sweep both signs and beyond both range ends
        for (int step = -150; step <= 80; step++)
            foreach (offsets[k]) calibrate(step / 10.0, offsets[k]);

        // imbalances that code 0 and code 63 exactly balance
        range_ends[0] = (load_n() / (top_segment(0) + 1260.0) - 1.0) * 100.0;
        range_ends[1] = (load_n() / (top_segment(63) + 1260.0) - 1.0) * 100.0;
        foreach (range_ends[k]) foreach (offsets[j]) calibrate(range_ends[k], offsets[j]);

        // start pulses during a run
        imbalance_percent = 3.0;
        @(negedge clk) start = 1'b1;
        repeat (20) @(negedge clk);
        start = 1'b0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (40) @(negedge clk);
        if (!done) fail("a start pulse during a run disturbed it");
        repeat (2) @(negedge clk);
        if (cal || park) fail("a start pulse during a run started another");

        // reset in the middle of a run
        @(negedge clk) start = 1'b1;
        repeat (25) @(negedge clk);
        #7 rst_n = 1'b0;
        #1 if (trim != 6'd32 || test || az || strobe || cal || park || done)
            fail("asynchronous reset did not clear the outputs");

        // start held high through reset release runs once
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (60) @(negedge clk);
        if (!done) fail("start held through reset release did not calibrate");
        repeat (10) @(negedge clk);
        if (cal || !done) fail("start held high ran more than once");
        start = 1'b0;
        calibrate(-4.0, 0.0);

        $display("%0d calibrations, longest %0d cycles from start to DONE", runs, longest);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// Self-checking testbench of the calibration logic around the model, loaded with the nominal loads

`timescale 1ns / 1ps

module calibration_tb;

    localparam real CLOCK_PERIOD      = 50.0;
    localparam real TEST_CURRENT      = 100e-6;
    localparam real LOOP_SETTLE_TIME  = 400.0;
    localparam real TIE_OHM           = 1e-6;
    localparam int  CYCLE_LIMIT       = 64;
    localparam int  TIMEOUT           = 200;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp;
    logic [5:0] trim;
    logic       test, az, strobe, cal, park, done;

    calibration dut (.*);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    int failures = 0;
    int runs = 0;
    int longest = 0;
    real worst_residual_steps = 0.0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0d ns: %s", $time, message);
    endtask

    // load model
    real imbalance_percent = 0.0;
    real offset_mv = 0.0;

    // shunt units across the 400 ohm top segment, half units included
    function automatic real top_segment(input real units);
        real shunt;
        if (units == 0.0) return 400.0;
        shunt = 19.2e3 / units;
        return 400.0 * shunt / (400.0 + shunt);
    endfunction

    // The half unit on P is on in operation and off while CAL is high.
    function automatic real load_p(input int code, input logic calibrating);
        real units;
        units = calibrating ? code : code + 0.5;
        return (top_segment(units) + 2160.0) * (1.0 + imbalance_percent / 100.0);
    endfunction

    function automatic real load_n();
        return 240.0 + 2160.0;
    endfunction

    // what the comparator decides on at a code, offset included
    function automatic real seen(input int code);
        return load_p(code, 1'b1) - load_n() + offset_mv * 1e-3 / TEST_CURRENT;
    endfunction

    // the same in operation, which the search can only balance to its own offset
    function automatic real residual(input int code);
        return load_p(code, 1'b0) - load_n() + offset_mv * 1e-3 / TEST_CURRENT;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // The model decides at each STROBE on the legs' step at the present code, and the legs pull
    // BBP further down when the P load is the larger, which reads as cmp = 1.
    huenull_model model (.trim(trim), .strobe(strobe), .cmp(cmp));

    task automatic load_model();
        for (int code = 0; code < 64; code++) begin
            model.search_step[code] = TEST_CURRENT * (load_p(code, 1'b1) - load_n());
            model.imbalance[code] = (load_p(code, 1'b0) - load_n()) / load_n();
        end
        model.comparator_offset = -offset_mv * 1e-3;
    endtask

    // settling of the operating loop before DONE
    realtime park_fall = 0.0;

    always @(negedge park) park_fall = $realtime;

    always @(posedge done)
        if (park || $realtime - park_fall < LOOP_SETTLE_TIME)
            fail($sformatf("DONE %0.1f ns after PARK fell", $realtime - park_fall));

    // sequence checks, sampled mid-cycle
    int test_cycles = 0;
    int zero_cycles = 0;
    int code_cycles = 0;
    int strobes = 0;
    logic [5:0] trim_previous = 6'd32;
    logic test_previous = 1'b0;
    logic az_previous = 1'b0;
    logic cal_previous = 1'b0;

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
        if (!cal && !cal_previous && trim != trim_previous) fail("code changed outside CAL");
        if ((test || az || strobe) && !(cal && park)) fail("AZ, TEST or STROBE outside CAL and PARK");
        if (cal != park) fail("CAL and PARK apart");
        if (done && (cal || park || test || az || strobe)) fail("DONE while calibrating");
        if (strobe) strobes++;

        trim_previous = trim;
        test_previous = test;
        az_previous = az;
        cal_previous = cal;
    end

    // one calibration from a rising start
    task automatic calibrate(input real imbalance, input real offset);
        int cycles;
        int code;
        real step;
        real gap;

        imbalance_percent = imbalance;
        offset_mv = offset;
        load_model();
        strobes = 0;

        @(negedge clk) start = 1'b1;
        @(posedge clk);
        cycles = 0;
        do begin
            @(posedge clk);
            cycles++;
            @(negedge clk);
            if (cycles == 1 && !(cal && park)) fail("CAL and PARK not raised after start");
            if (cycles == 1 && done) fail("DONE held into a new run");
            if (cycles > 1 && !done && !cal && cycles < 52) fail("CAL fell before the LSB");
        end while (!done && cycles < TIMEOUT);
        start = 1'b0;

        runs++;
        if (cycles > longest) longest = cycles;
        if (!done) fail($sformatf("no DONE within %0d cycles", TIMEOUT));
        else if (cycles > CYCLE_LIMIT) fail($sformatf("DONE after %0d cycles", cycles));
        if (strobes != 6) fail($sformatf("%0d strobes in one run", strobes));

        // the highest code still read as R_P above R_N, with exact ties left to the search
        code = trim;
        if (code > 0 && seen(code) < -TIE_OHM)
            fail($sformatf("imbalance %0.5f %%, offset %0.2f mV: code %0d reads R_P below R_N",
                           imbalance, offset, code));
        if (code < 63 && seen(code + 1) > TIE_OHM)
            fail($sformatf("imbalance %0.5f %%, offset %0.2f mV: code %0d above %0d still reads R_P above R_N",
                           imbalance, offset, code + 1, code));

        // In operation no neighbour may be nearer balance. The 2 % of the step between them
        // allows for the curvature of R_P, which moves the true halfway point a little.
        for (int neighbour = code - 1; neighbour <= code + 1; neighbour += 2)
            if (neighbour >= 0 && neighbour < 64) begin
                gap = magnitude(load_p(code, 1'b0) - load_p(neighbour, 1'b0));
                if (magnitude(residual(code)) > magnitude(residual(neighbour)) + 0.02 * gap + TIE_OHM)
                    fail($sformatf("imbalance %0.5f %%, offset %0.2f mV: code %0d leaves %0.3f ohm, code %0d %0.3f ohm",
                                   imbalance, offset, code, residual(code), neighbour, residual(neighbour)));
            end

        // largest residual against the search's step, wherever balance lies inside the range
        if (seen(0) > 0.0 && seen(63) <= 0.0) begin
            step = load_p(code, 1'b1) - load_p(code + 1, 1'b1);
            if (magnitude(residual(code)) / step > worst_residual_steps)
                worst_residual_steps = magnitude(residual(code)) / step;
        end

        repeat (5) @(negedge clk);
        if (trim != code || !done) fail("code or DONE not held after the run");
    endtask

    // imbalance that puts balance, as the search sees it, a given share of the way from code - 1
    // to code
    function automatic real imbalance_between(input int code, input real share, input real offset);
        real target, base;
        target = load_n() - offset * 1e-3 / TEST_CURRENT;
        base = top_segment(code - 1) + share * (top_segment(code) - top_segment(code - 1)) + 2160.0;
        return (target / base - 1.0) * 100.0;
    endfunction

    real offsets[3] = '{-0.1, 0.0, 0.1};
    real shares[4] = '{0.02, 0.5, 0.98, 1.0};

    initial begin
        #(2.2 * CLOCK_PERIOD) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        if (trim != 6'd32 || test || az || strobe || cal || park || done)
            fail("outputs not at their reset values while idle");

        // sweep both signs and beyond both range ends
        for (int step = -150; step <= 80; step++)
            foreach (offsets[k]) calibrate(step / 10.0, offsets[k]);

        // balance exactly on code 0 and on code 63
        foreach (offsets[k]) begin
            calibrate(imbalance_between(1, 0.0, offsets[k]), offsets[k]);
            calibrate(imbalance_between(63, 1.0, offsets[k]), offsets[k]);
        end

        // balance on every code, 2 % of a step either side and halfway
        for (int code = 1; code < 64; code++)
            foreach (offsets[k]) foreach (shares[j])
                calibrate(imbalance_between(code, shares[j], offsets[k]), offsets[k]);

        // start pulses during a run
        imbalance_percent = 3.0;
        load_model();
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
        repeat (CYCLE_LIMIT) @(negedge clk);
        if (!done) fail("start held through reset release did not calibrate");
        repeat (10) @(negedge clk);
        if (cal || !done) fail("start held high ran more than once");
        start = 1'b0;
        calibrate(-4.0, 0.0);

        $display("%0d calibrations, longest %0d cycles from start to DONE", runs, longest);
        $display("largest residual %0.3f of a step within the range", worst_residual_steps);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

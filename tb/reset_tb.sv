// Reset test: every output must be 0 or 1 while rst_n is low, whatever the inputs

`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'bx;
    logic       cmp = 1'bx;
    logic [5:0] trim;
    logic       test, az, strobe, cal, park, done;

    calibration dut (.*);

    always #25 clk = ~clk;

    wire [11:0] outputs = {trim, test, az, strobe, cal, park, done};
    logic [11:0] unknown = '0;

    task automatic sample();
        for (int k = 0; k < 12; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;
    endtask

    initial begin
        // before any clock edge, so only the asynchronous reset can clear the flops
        rst_n = 1'b0;
        #10 sample();

        repeat (5) @(negedge clk) sample();

        // reset again with the inputs still unknown
        rst_n = 1'bx;
        repeat (2) @(negedge clk);
        rst_n = 1'b0;
        #1 sample();
        repeat (3) @(negedge clk) sample();

        // A flop left out of the reset shows up once the logic runs, so we run one
        // calibration from known inputs and sample every cycle up to well past DONE.
        start = 1'b0;
        cmp = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (2) @(negedge clk) sample();
        start = 1'b1;
        for (int cycle = 0; cycle < 80; cycle++) begin
            @(negedge clk) sample();
            cmp = cycle[3];
        end

        if (|unknown) $display("unknown outputs (trim[5:0] test az strobe cal park done): %b", unknown);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule

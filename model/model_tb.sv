// The calibration logic against the model loaded with one corner's block figures

`timescale 1ns / 1ps

module model_tb;

    localparam real CLOCK_PERIOD = 50.0;
    localparam int  TIMEOUT = 200;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp;
    logic [5:0] trim;
    logic       test, az, strobe, cal, park, done;

    calibration dut (.*);
    huenull_model model (.trim(trim), .strobe(strobe), .cmp(cmp));

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    int cycles = 0;
    int code;

    initial begin
`include "parameters.svh"

        #(2.2 * CLOCK_PERIOD) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        while (!done && cycles < TIMEOUT) begin
            @(posedge clk);
            cycles++;
        end
        if (!done) begin
            $display("Error: no DONE within %0d cycles", TIMEOUT);
            $finish;
        end

        code = trim;
        $display("code = %0d", code);
        $display("cycles = %0d", cycles);
        $display("conversion_pct = %0.6f", 100.0 * model.conversion(code));
        $display("iip2_dbm = %0.4f", model.iip2_dbm(code));
        $display("iip2_code0_dbm = %0.4f", model.iip2_dbm(0));
        $display("iip2_code63_dbm = %0.4f", model.iip2_dbm(63));
        $finish;
    end

endmodule

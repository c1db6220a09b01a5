// Known answers of the model's IIP2 equation and of its comparator

`timescale 1ns / 1ps

module model_known_tb;

    logic [5:0] trim = 6'd0;
    logic       strobe = 1'b0;
    logic       cmp;

    huenull_model model (.*);

    initial begin
        // A = 4 x 4 x 50 / (0.05 x 1000 x 0.002) = 8000 V, P = 8000^2 / 200 = 3.2e5 W
        model.gain = 4.0;
        model.loop_attenuation = 50.0;
        model.a2 = 0.05;
        model.load_ohm = 1000.0;
        model.switch_term = 0.001;
        model.imbalance[0] = 0.001;
        model.imbalance[1] = -0.003;
        $display("iip2_same_sign = %0.6f", model.iip2_dbm(0));
        $display("iip2_opposite_sign = %0.6f", model.iip2_dbm(1));

        // the comparator decides on the step against its threshold
        model.comparator_offset = 0.1e-3;
        model.search_step[2] = 0.2e-3;
        model.search_step[3] = 0.05e-3;
        trim = 6'd2;
        #10 strobe = 1'b1;
        #10 $display("cmp_above = %0d", cmp);
        strobe = 1'b0;
        trim = 6'd3;
        #10 strobe = 1'b1;
        #10 $display("cmp_below = %0d", cmp);
        $finish;
    end

endmodule

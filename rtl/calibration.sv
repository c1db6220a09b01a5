// Start-up trim of the load imbalance by successive approximation over the 6-bit code.
// A rising start (or start held high through reset release) raises CAL, PARK and AZ, and
// each bit from the MSB is then tried with four cycles of AZ (eight for the first), three of
// TEST and one of STROBE, and kept when the comparator says the P load is the larger. After the
// LSB the analog returns to normal operation, and DONE rises once the operating common-mode
// loop has had LOOP_SETTLE_CYCLES to settle, 60 cycles after start.

`timescale 1ns / 1ps

module calibration #(
    // The operating loop pulls the load common mode to within 2 mV of its reference about
    // 230 ns after PARK falls (park bench), and we give it 400 ns. DONE rises 52 + LOOP_SETTLE_CYCLES cycles
    // after start, which must stay within the 64-cycle budget.
    parameter int LOOP_SETTLE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       test,
    output logic       az,
    output logic       strobe,
    output logic       cal,
    output logic       park,
    output logic       done
);

    localparam logic [5:0] RESET_CODE = 6'd32;
    localparam int COUNT_WIDTH = LOOP_SETTLE_CYCLES > 4 ? $clog2(LOOP_SETTLE_CYCLES) : 2;
    localparam logic [COUNT_WIDTH-1:0] PHASE_LAST = COUNT_WIDTH'(3);
    localparam logic [COUNT_WIDTH-1:0] LOOP_SETTLE_LAST = COUNT_WIDTH'(LOOP_SETTLE_CYCLES - 1);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        ZERO,
        MEASURE,
        FINISH
    } state_t;

    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [2:0]             index;
    logic                   start_previous;

    wire start_rise = start && !start_previous;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            count          <= '0;
            index          <= 3'd5;
            start_previous <= 1'b0;
            trim           <= RESET_CODE;
            test           <= 1'b0;
            az             <= 1'b0;
            strobe         <= 1'b0;
            cal            <= 1'b0;
            park           <= 1'b0;
            done           <= 1'b0;
        end else begin
            start_previous <= start;

            case (state)
                IDLE:
                    if (start_rise) begin
                        state <= SETTLE;
                        count <= PHASE_LAST;
                        index <= 3'd5;
                        trim  <= RESET_CODE;
                        cal   <= 1'b1;
                        park  <= 1'b1;
                        az    <= 1'b1;
                        done  <= 1'b0;
                    end

                // Loads and bias settle at park. AZ is already high here, because the preamp's
                // reference starts from 0 V with CAL and needs the whole first bit to settle.
                SETTLE:
                    if (count == '0) begin
                        state <= ZERO;
                        count <= PHASE_LAST;
                        az    <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end

                // trial code applied, preamp auto-zero
                ZERO:
                    if (count == '0) begin
                        state <= MEASURE;
                        count <= PHASE_LAST;
                        az    <= 1'b0;
                        test  <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end

                // test current on, strobe in the last cycle
                MEASURE:
                    if (count == '0) begin
                        // The latch fired at the rising STROBE, so cmp has had the whole
                        // strobe cycle to settle when it is sampled here.
                        trim[index] <= cmp;
                        strobe      <= 1'b0;
                        test        <= 1'b0;

                        if (index == 3'd0) begin
                            state <= FINISH;
                            count <= LOOP_SETTLE_LAST;
                            cal   <= 1'b0;
                            park  <= 1'b0;
                        end else begin
                            state           <= ZERO;
                            count           <= PHASE_LAST;
                            index           <= index - 3'd1;
                            trim[index - 1] <= 1'b1;
                            az              <= 1'b1;
                        end
                    end else begin
                        count  <= count - 1'b1;
                        strobe <= (count == COUNT_WIDTH'(1));
                    end

                // operating loop settles
                FINISH:
                    if (count == '0) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

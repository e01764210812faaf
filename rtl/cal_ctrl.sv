`timescale 1ns / 1ps

module cal_ctrl #(
    parameter int SETTLE_CLOCKS = 8,
    parameter int COUNT_CLOCKS = 64,
    parameter int TARGET = 256,
    // half a coarse step in counts (a step is 1.4 to 2% of 256), so the search ends on the
    // code nearest the target instead of the highest code below it
    parameter int ROUNDING = 2,
    parameter int FIRST_MIN = 180,
    parameter int FIRST_MAX = 340
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] f,
    output logic [4:0] cb,
    output logic       loop_en,
    output logic       cal_done,
    output logic       cal_error
);

    typedef enum logic [1:0] {SETTLE, COUNT, DONE, FAILED} state_t;

    localparam int TIMER_BITS = $clog2(COUNT_CLOCKS + 1);
    localparam int COUNT_BITS = $clog2(8 * COUNT_CLOCKS + 1);

    logic [1:0] sync;
    logic       run;
    state_t     state;
    logic [TIMER_BITS-1:0] timer;
    logic [COUNT_BITS-1:0] count;
    logic [4:0] trial;
    logic [3:0] ones;
    logic [COUNT_BITS-1:0] total;
    logic [7:0] seen_one;
    logic [7:0] seen_zero;
    logic       every_bit_moved;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end
    assign run = sync[1];

    always_comb begin
        ones = '0;
        for (int k = 0; k < 8; k++) ones += {3'b000, f[k]};
        total = count + COUNT_BITS'(ones);
    end

    // a sampler bit that never changes over a count is stuck, because a running ring crosses
    // every threshold at least twice in 64 clocks
    assign every_bit_moved = &((seen_one | f) & (seen_zero | ~f));

    // successive approximation, MSB first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SETTLE;
            timer <= '0;
            count <= '0;
            seen_one  <= '0;
            seen_zero <= '0;
            cb    <= 5'b10000;
            trial <= 5'b10000;
        end else if (run) begin
            case (state)
                SETTLE: begin
                    if (timer == TIMER_BITS'(SETTLE_CLOCKS - 1)) begin
                        timer <= '0;
                        count <= '0;
                        seen_one  <= '0;
                        seen_zero <= '0;
                        state <= COUNT;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end
                COUNT: begin
                    count <= total;
                    seen_one  <= seen_one | f;
                    seen_zero <= seen_zero | ~f;
                    if (timer == TIMER_BITS'(COUNT_CLOCKS - 1)) begin
                        timer <= '0;
                        if (total == '0 || !every_bit_moved || (trial == 5'b10000 &&
                            (total < COUNT_BITS'(FIRST_MIN) || total > COUNT_BITS'(FIRST_MAX)))) begin
                            state <= FAILED;
                        end else begin
                            if (total > COUNT_BITS'(TARGET + ROUNDING)) cb <= cb & ~trial;
                            if (trial == 5'b00001) begin
                                state <= DONE;
                            end else begin
                                cb    <= (total > COUNT_BITS'(TARGET + ROUNDING) ? cb & ~trial : cb) | (trial >> 1);
                                trial <= trial >> 1;
                                state <= SETTLE;
                            end
                        end
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end
                default: ;
            endcase
        end
    end

    assign loop_en   = (state == DONE);
    assign cal_done  = (state == DONE);
    assign cal_error = (state == FAILED);

endmodule

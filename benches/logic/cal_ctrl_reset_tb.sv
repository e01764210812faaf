`timescale 1ns / 1ps

module cal_ctrl_reset_tb;

    localparam int CLOCK_LIMIT = 5000;
    localparam real TYPICAL_STEP_HZ = (15.7e6 - 9.26e6) / 31.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] f;
    logic [4:0] cb;
    logic       loop_en, cal_done, cal_error;

    always #10 clk = ~clk;

    vco_model ring (
        .clk    (clk),
        .enable (rst_n),
        .cb     (cb),
        .f      (f)
    );

    cal_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .f         (f),
        .cb        (cb),
        .loop_en   (loop_en),
        .cal_done  (cal_done),
        .cal_error (cal_error)
    );

    int  clocks = 0;
    int  samples = 0;
    int  unknown = 0;
    bit  armed = 1'b0;
    bit  f_unknown = 1'b0;

    always @(posedge clk) begin
        clocks++;
        if (clocks >= CLOCK_LIMIT)
            $fatal(1, "cycle limit of %0d clocks reached", CLOCK_LIMIT);
    end

    // every output bit, 1 ns after each clock edge
    logic [7:0] outputs;
    assign outputs = {cal_error, cal_done, loop_en, cb};

    always @(clk) begin
        #1;
        if (armed) begin
            samples++;
            for (int index = 0; index < 8; index++)
                if ($isunknown(outputs[index])) unknown++;
            if ($isunknown(f)) f_unknown = 1'b1;
        end
    end

    initial begin
        ring.free_running_hz = 12.3e6;
        ring.step_hz = TYPICAL_STEP_HZ;

        // power-up with the flops unknown, then reset with the clock running
        repeat (3) @(posedge clk);
        #4 rst_n = 1'b0;
        @(posedge clk);
        armed = 1'b1;
        repeat (10) @(posedge clk);

        // a whole search, then a reset in the middle of another
        #5 rst_n = 1'b1;
        repeat (400) @(posedge clk);
        #5 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #5 rst_n = 1'b1;
        repeat (150) @(posedge clk);
        #7 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #5 rst_n = 1'b1;
        repeat (400) @(posedge clk);

        // frozen ring into cal_error
        #5 rst_n = 1'b0;
        ring.stop_below = 32;
        repeat (3) @(posedge clk);
        #5 rst_n = 1'b1;
        repeat (150) @(posedge clk);

        armed = 1'b0;
        if (f_unknown) $fatal(1, "f was unknown while the outputs were sampled");
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

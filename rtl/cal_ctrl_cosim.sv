`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, so the ports are packed here
module cal_ctrl_cosim (
    input  logic [9:0] in_bits,
    output logic [7:0] out_bits
);

    cal_ctrl core (
        .clk       (in_bits[8]),
        .rst_n     (in_bits[9]),
        .f         (in_bits[7:0]),
        .cb        (out_bits[4:0]),
        .loop_en   (out_bits[5]),
        .cal_done  (out_bits[6]),
        .cal_error (out_bits[7])
    );

endmodule

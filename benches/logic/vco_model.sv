`timescale 1ns / 1ps

module vco_model #(
    parameter real CLOCK_HZ = 50.0e6
) (
    input  logic       clk,
    input  logic       enable,
    input  logic [4:0] cb,
    output logic [7:0] f
);

    // phase in sixteenths of a turn, with 24 fraction bits
    localparam int FRACTION_BITS = 24;

    real         free_running_hz = 12.5e6;
    real         step_hz = 0.2e6;
    int          stop_below = 0;
    logic [7:0]  stuck_mask = 8'h00;
    logic [7:0]  stuck_value = 8'h00;
    longint      start_phase = 0;
    longint      phase = 0;

    function automatic real frequency(input int code);
        if (code < stop_below) return 0.0;
        return free_running_hz + (code - 16) * step_hz;
    endfunction

    function automatic longint advance(input int code);
        real boundaries;
        boundaries = 16.0 * frequency(code) / CLOCK_HZ;
        return longint'(boundaries * (64'd1 << FRACTION_BITS));
    endfunction

    // each boundary crossed toggles the next of the eight phases
    function automatic logic [7:0] word(input longint from, input longint to);
        logic [7:0] toggled;
        longint     first, last;
        toggled = 8'h00;
        first = (from >>> FRACTION_BITS) + 1;
        last = to >>> FRACTION_BITS;
        for (longint boundary = first; boundary <= last; boundary++)
            toggled[boundary % 8] = 1'b1;
        return (toggled & ~stuck_mask) | (stuck_value & stuck_mask);
    endfunction

    initial f = 8'h00;

    // the enable holds the ring in one state, so every start is from start_phase
    always @(posedge clk or negedge enable) begin
        if (!enable) begin
            phase <= start_phase;
            f <= stuck_value & stuck_mask;
        end else begin
            phase <= phase + advance(cb);
            f <= word(phase, phase + advance(cb));
        end
    end

endmodule

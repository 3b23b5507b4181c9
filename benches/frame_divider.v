// The frame logic as the loop sees it: the divide-by-17 on clk51, with no bank, fine or count
// inputs in use.
module frame_divider (
    input  wire clk51,
    input  wire rst_n,
    input  wire restart,
    input  wire locked,
    input  wire ramp_rst,
    output wire div,
    output wire last_state
);
    yelsa_ctrl control (
        .clk(clk51), .rst_n(rst_n), .restart(restart), .blank(1'b0), .locked(locked),
        .ramp_rst(ramp_rst), .fine_a(4'd0), .fine_b(4'd0), .hold_a(1'b1), .hold_b(1'b1),
        .count_a0(8'd0), .count_a1(8'd0), .count_b0(8'd0), .count_b1(8'd0),
        .code(), .valid(), .div(div), .parity(), .last_state(last_state),
        .track_a(), .track_b(), .conn_a(), .conn_b(), .arm_a(), .arm_b(),
        .clr_a(), .clr_b(), .trim(), .sel10(), .sel90());
endmodule

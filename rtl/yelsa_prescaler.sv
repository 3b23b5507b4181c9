// Synchronous divide-by-8 of the ring and the ramp reset decode
module yelsa_prescaler (
    input  logic       ring,
    input  logic       last_state,
    input  logic       restart,
    output logic       clk51,
    output logic [2:0] p,
    output logic       ramp_rst
);

    always_ff @(posedge ring or posedge restart)
        if (restart) p <= 3'd0;
        else         p <= p + 3'd1;

    // ramp reset for ring periods 133 to 135, retimed onto the ring edge
    always_ff @(posedge ring or posedge restart)
        if (restart) ramp_rst <= 1'b0;
        else         ramp_rst <= last_state && (p >= 3'd4) && (p != 3'd7);

    assign clk51 = ~p[2];

endmodule

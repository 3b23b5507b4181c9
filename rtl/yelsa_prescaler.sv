// Synchronous divide-by-8 of the ring and the reset decodes
module yelsa_prescaler (
    input  logic       ring,
    input  logic       last_state,
    input  logic       restart,
    output logic       clk51,
    output logic [2:0] p,
    output logic       ramp_rst,
    output logic       cmp_reset
);

    always_ff @(posedge ring or posedge restart)
        if (restart) p <= 3'd0;
        else         p <= p + 3'd1;

    // ramp reset for ring periods 133 to 135, retimed onto the ring edge
    always_ff @(posedge ring or posedge restart)
        if (restart) ramp_rst <= 1'b0;
        else         ramp_rst <= last_state && (p >= 3'd4) && (p != 3'd7);

    // The comparator-input reset ends with period 134, one ring period before the ramp
    // reset lets a path connect, so the reset switches are open before a connect switch
    // closes whatever the level shifters' skew.
    always_ff @(posedge ring or posedge restart)
        if (restart) cmp_reset <= 1'b0;
        else         cmp_reset <= last_state && (p == 3'd4 || p == 3'd5);

    assign clk51 = ~p[2];

endmodule

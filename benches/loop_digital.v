// Digital side of the loop bench: the acquisition and the frame logic for d_cosim, with
// scalar ports. The prescaler is on transistors.
`timescale 1ps/1ps
module loop_digital (
    rst_n, ring, ref_clk, up, dn, clk51, ramp_rst,
    ref_sync, restart, pfd_clear, ref_select, start, acq, div, last_state
);
    input  wire rst_n, ring, ref_clk, up, dn, clk51, ramp_rst;
    output wire ref_sync, restart, pfd_clear, ref_select, start, acq, div, last_state;

    wire locked;

    yelsa_acq acquisition (.ring(ring), .rst_n(rst_n), .ref_clk(ref_clk), .up(up), .dn(dn),
                           .ref_sync(ref_sync), .restart(restart), .pfd_clear(pfd_clear),
                           .ref_select(ref_select), .start(start), .acq(acq), .locked(locked));

    frame_divider control (.clk51(clk51), .rst_n(rst_n), .restart(restart), .locked(locked),
                           .ramp_rst(ramp_rst), .div(div), .last_state(last_state));

    // progress in the log, so that a run stopped early still shows how far the loop came
    always @(acquisition.acquiring)
        if (rst_n) begin
            $display("mode %0d at %0t ps", acquisition.acquiring, $time);
            $fflush;
        end
    always @(posedge ring)
        if (acquisition.step == 2'd2 && acquisition.sync_edge && !acquisition.measured) begin
            $display("measured %0d ring periods at %0t ps", acquisition.count + 8'd1, $time);
            $fflush;
        end
    always @(posedge start) begin
        $display("start pulse at %0t ps", $time);
        $fflush;
    end
endmodule

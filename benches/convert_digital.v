// Digital side of the convert bench: the frame logic, prescaler, counters and
// acquisition as event-driven models for d_cosim, with scalar ports.
`timescale 1ps/1ps
module convert_digital (
    rst_n, ring, ref_clk, up, dn, blank,
    fa0, fa1, fa2, fa3, fb0, fb1, fb2, fb3, hold_a, hold_b,
    cclk_a0, cclk_a1, cclk_b0, cclk_b1, cclr_a, cclr_b,
    div, arm_a, arm_b, clr_a, clr_b, ramp_rst, cmp_reset,
    track_a, track_b, conn_a, conn_b, sel10, sel90, acq,
    trim0, trim1, trim2, trim3, trim4, trim5,
    ref_sync, ref_select, pfd_clear, start
);
    input  wire rst_n, ring, ref_clk, up, dn, blank;
    input  wire fa0, fa1, fa2, fa3, fb0, fb1, fb2, fb3, hold_a, hold_b;
    input  wire cclk_a0, cclk_a1, cclk_b0, cclk_b1, cclr_a, cclr_b;
    output wire div, arm_a, arm_b, clr_a, clr_b, ramp_rst, cmp_reset;
    output wire track_a, track_b, conn_a, conn_b, sel10, sel90, acq;
    output wire trim0, trim1, trim2, trim3, trim4, trim5;
    output wire ref_sync, ref_select, pfd_clear, start;

    wire [7:0] count_a0, count_a1, count_b0, count_b1;
    wire [2:0] p;
    wire [5:0] trim;
    wire [9:0] code;
    wire clk51, last_state, restart, locked, valid, parity;

    yelsa_counter counter_a0 (.clk(cclk_a0), .clr(cclr_a), .q(count_a0));
    yelsa_counter counter_a1 (.clk(cclk_a1), .clr(cclr_a), .q(count_a1));
    yelsa_counter counter_b0 (.clk(cclk_b0), .clr(cclr_b), .q(count_b0));
    yelsa_counter counter_b1 (.clk(cclk_b1), .clr(cclr_b), .q(count_b1));

    yelsa_prescaler prescaler (.ring(ring), .last_state(last_state), .restart(restart),
                               .clk51(clk51), .p(p), .ramp_rst(ramp_rst),
                               .cmp_reset(cmp_reset));

    // the loop starts locked, so the acquisition state is preset instead of reset
    yelsa_acq acquisition (.ring(ring), .rst_n(1'b1), .ref_clk(ref_clk), .up(up), .dn(dn),
                           .ref_sync(ref_sync), .restart(restart), .pfd_clear(pfd_clear),
                           .ref_select(ref_select), .start(start), .acq(acq), .locked(locked));
    // The run starts locked, in sequencer state 15 with the prescaler at 4, so the first
    // whole frame starts about 12 ring periods in. Bank a and path a hold the conversion of
    // that partial frame, path b tracks the first pixel, and bank b is cleared in state 16.
    // The prescaler starts at 4 so that clk51 comes out of its unknown state low rather
    // than with a rising edge. The first ring edge at time 0 may or may not count, so the
    // bench measures the first divided edge instead of assuming it.
    initial begin
        prescaler.p          = 3'd4;
        prescaler.ramp_rst   = 1'b0;
        prescaler.cmp_reset  = 1'b0;

        // handed over and past the blind comparisons: the detector on the raw reference,
        // no clear, no restart and no pumping, with the reference low
        acquisition.step        = acquisition.HANDOVER;
        acquisition.acquiring   = 1'b0;
        acquisition.blind       = 2'd0;
        acquisition.good        = 2'd2;
        acquisition.measured    = 1'b1;
        acquisition.count       = 8'hff;
        acquisition.since       = 5'h1f;
        acquisition.restart     = 1'b0;
        acquisition.pfd_clear   = 1'b0;
        acquisition.ref_select  = 1'b1;
        acquisition.acq         = 1'b0;
        acquisition.ref_stage   = 3'b000;
        acquisition.ref_sync    = 1'b0;
        acquisition.pulse_stage = 2'b00;
        acquisition.width       = 2'd0;
        acquisition.alive       = 1'b0;
        acquisition.stalled     = 1'b0;
        acquisition.woken       = 1'b0;

        control.blank_sync = 2'b00;
        control.state      = 5'd15;
        control.bank       = 1'b0;
        control.arm_bank   = 1'b0;
        control.framed     = 1'b1;
        control.path       = 1'b0;
        control.div        = 1'b0;
        control.last_state = 1'b0;
        control.clr_a      = 1'b0;
        control.clr_b      = 1'b0;
        control.code       = 10'd0;
        control.valid      = 1'b0;
    end

    // counters start at zero; the partial frame's bank a is never judged
    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 8; bit_index++) begin : preset
            initial begin
                counter_a0.stage[bit_index].bit_q = 1'b0;
                counter_a1.stage[bit_index].bit_q = 1'b0;
                counter_b0.stage[bit_index].bit_q = 1'b0;
                counter_b1.stage[bit_index].bit_q = 1'b0;
            end
        end
    endgenerate

    yelsa_ctrl control (
        .clk(clk51), .rst_n(rst_n), .restart(restart), .blank(blank), .locked(locked),
        .ramp_rst(ramp_rst),
        .fine_a({fa3, fa2, fa1, fa0}), .fine_b({fb3, fb2, fb1, fb0}),
        .hold_a(hold_a), .hold_b(hold_b),
        .count_a0(count_a0), .count_a1(count_a1), .count_b0(count_b0), .count_b1(count_b1),
        .code(code), .valid(valid), .div(div), .parity(parity), .last_state(last_state),
        .track_a(track_a), .track_b(track_b), .conn_a(conn_a), .conn_b(conn_b),
        .arm_a(arm_a), .arm_b(arm_b), .clr_a(clr_a), .clr_b(clr_b),
        .trim(trim), .sel10(sel10), .sel90(sel90));

    assign {trim5, trim4, trim3, trim2, trim1, trim0} = trim;

    // early read: at state 4 the active bank of a pixel that strobed in the first 32 ring
    // periods has settled, so the run can end there instead of waiting for the read-out in
    // the next frame. The decode and offset are the logic's own.
    integer frame = 0;
    logic [3:0] early_fine;
    logic [7:0] early_count0, early_count1;
    logic early_hold;
    integer early_raw, early_code;
    always @(posedge clk51) begin
        #1;
        if (control.state == 5'd4) begin
            early_fine   = control.bank ? {fb3, fb2, fb1, fb0} : {fa3, fa2, fa1, fa0};
            early_count0 = control.bank ? count_b0 : count_a0;
            early_count1 = control.bank ? count_b1 : count_a1;
            early_hold   = control.bank ? hold_b : hold_a;
            early_raw    = yelsa_pkg::raw_code(early_fine, early_count0, early_count1);
            early_code   = early_raw - (control.bank ? control.OFFSET_B : control.OFFSET_A);
            if (early_code < 0)    early_code = 0;
            if (early_code > 1023) early_code = 1023;
            if (early_hold === 1'b1)
                $display("early read of pixel %0d: code %0d (frame %0d, raw %0d)",
                         frame - 1, early_code, frame, early_raw);
        end
    end

    // report: the code read in frame f belongs to the pixel tracked in frame f - 2, and
    // pixel k is tracked in frame k (frame 0 is the partial frame the run starts in)
    always @(posedge div) if (rst_n) frame = frame + 1;
    always @(posedge clk51) begin
        #1;
        if (valid && control.state == 5'd3)
            $display("conversion of pixel %0d: code %0d (frame %0d, raw %0d, fine %b, counts %0d %0d, parity %0d)",
                     frame - 2, code, frame, control.raw, control.fine,
                     control.count0, control.count1, !parity);
    end
endmodule

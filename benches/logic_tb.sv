// Self-checking bench of yelsa_ctrl: reset, frame sequence and read-out.
`timescale 1ps/1ps
module logic_tb;
    localparam real RING = 2452.0;

    logic ring = 0, rst_n = 1, restart = 0, blank = 0, locked = 1;
    logic [3:0] fine_a = 0, fine_b = 0;
    logic hold_a = 1, hold_b = 1;
    logic [7:0] count_a0 = 0, count_a1 = 0, count_b0 = 0, count_b1 = 0;
    logic [2:0] p;
    logic clk51, ramp_rst;
    logic [9:0] code;
    logic valid, div, parity, last_state, track_a, track_b, conn_a, conn_b, cmp_reset;
    logic arm_a, arm_b, clr_a, clr_b, sel10, sel90;
    logic [5:0] trim;

    // the prescaler is held in its restart while the logic is in reset
    yelsa_prescaler prescaler (.ring(ring), .last_state(last_state), .restart(restart || !rst_n),
                               .clk51(clk51), .p(p), .ramp_rst(ramp_rst), .cmp_reset(cmp_reset));
    yelsa_ctrl #(.OFFSET_A(40), .OFFSET_B(44)) dut (
        .clk(clk51), .rst_n(rst_n), .restart(restart), .blank(blank), .locked(locked),
        .ramp_rst(ramp_rst), .fine_a(fine_a), .fine_b(fine_b), .hold_a(hold_a), .hold_b(hold_b),
        .count_a0(count_a0), .count_a1(count_a1), .count_b0(count_b0), .count_b1(count_b1),
        .code(code), .valid(valid), .div(div), .parity(parity), .last_state(last_state),
        .track_a(track_a), .track_b(track_b), .conn_a(conn_a), .conn_b(conn_b),
        .arm_a(arm_a), .arm_b(arm_b), .clr_a(clr_a), .clr_b(clr_b),
        .trim(trim), .sel10(sel10), .sel90(sel90));

    always #(RING / 2) ring = ~ring;

    integer failures = 0;
    integer unknowns = 0;

    task automatic check(input logic ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    function automatic integer count_unknown();
        logic [40:0] outs;
        outs = {code, valid, div, parity, last_state, track_a, track_b, conn_a, conn_b,
                cmp_reset, arm_a, arm_b, clr_a, clr_b, trim, sel10, sel90};
        count_unknown = 0;
        foreach (outs[i]) if (outs[i] === 1'bx || outs[i] === 1'bz) count_unknown++;
        if (count_unknown != 0) $display("unknown outputs at %0t ps: %b", $time, outs);
    endfunction

    // a conversion of known raw code, as the banks would hold it
    function automatic void load_bank(input logic bank_b, input integer raw_code);
        integer periods, fine;
        logic [3:0] phases;
        logic [7:0] c0, c1;
        periods = raw_code / 8;
        fine = raw_code % 8;
        case (fine)
            0: phases = 4'b0001; 1: phases = 4'b0011; 2: phases = 4'b0111; 3: phases = 4'b1111;
            4: phases = 4'b1110; 5: phases = 4'b1100; 6: phases = 4'b1000; default: phases = 4'b0000;
        endcase
        c0 = periods + 1;
        c1 = (fine >= 4) ? periods + 1 : periods;
        if (bank_b) begin fine_b = phases; count_b0 = c0; count_b1 = c1; end
        else        begin fine_a = phases; count_a0 = c0; count_a1 = c1; end
    endfunction

    // every raw code through the decode and back, and a bank closed before its first edge
    task automatic check_decode();
        for (int r = 0; r <= 1063; r++) begin
            load_bank(1'b0, r);
            check(yelsa_pkg::raw_code(fine_a, count_a0, count_a1) == 11'(r),
                  $sformatf("decode of raw %0d gave %0d", r, yelsa_pkg::raw_code(fine_a, count_a0, count_a1)));
        end
        check(yelsa_pkg::raw_code(4'b1111, 8'd0, 8'd0) == 11'd0, "early close reads 0");
        check(yelsa_pkg::raw_code(4'b0000, 8'd0, 8'd0) == 11'd0, "early close on count1 reads 0");
    endtask

    integer frame, divs, raw, expected;
    integer raws[0:7] = '{100, 500, 37, 1060, 1023, 203, 3, 200};
    // a bank that closed without a strobe: its hold flag stays low and it reads 1023
    logic   holds[0:7] = '{1, 1, 1, 1, 1, 1, 0, 0};
    realtime last_div, cmp_open;

    initial begin
        check_decode();

        // power-on reset: every output known while reset is held and after it
        #1 rst_n = 0;
        #(10 * RING);
        unknowns += count_unknown();
        rst_n = 1;
        #(3 * 8 * RING);
        unknowns += count_unknown();

        // frame: one divided edge every 136 ring periods, banks alternate
        divs = 0;
        @(posedge div) last_div = $realtime;
        #1;
        for (frame = 0; frame < 8; frame++) begin
            // the bank armed this frame converts raws[frame]; load it for read-out next frame
            check(arm_a !== arm_b, "exactly one bank armed");
            check(!(conn_a && conn_b), "both paths connected");
            load_bank(arm_b, raws[frame]);
            if (arm_b) hold_b = holds[frame];
            else       hold_a = holds[frame];
            @(posedge div);
            check(($realtime - last_div) > 136 * RING - 1 && ($realtime - last_div) < 136 * RING + 1,
                  "frame is 136 ring periods");
            last_div = $realtime;
            // read-out happens at state 2 of the next frame
            repeat (3) @(posedge clk51);
            #1;
            raw = raws[frame];
            expected = raw - (dut.bank ? 40 : 44);
            if (expected < 0) expected = 0;
            if (expected > 1023) expected = 1023;
            if (!holds[frame]) expected = 1023;
            check(valid, "code valid while locked");
            check(code == expected, $sformatf("frame %0d: code %0d, expected %0d", frame, code, expected));
        end

        // ramp reset lies on ring periods 133 to 135
        @(posedge ramp_rst);
        #1;
        check(last_state && p == 3'd5, "ramp reset starts at period 133");
        check(!conn_a && !conn_b && !track_a && !track_b && cmp_reset, "paths open in the reset state");
        check(!arm_a && !arm_b, "both banks disarmed in the reset state");

        // the comparator inputs leave their reset a ring period before a path connects
        @(negedge cmp_reset);
        cmp_open = $realtime;
        #1;
        check(p == 3'd7 && ramp_rst, "comparator-input reset ends at period 135");
        check(!conn_a && !conn_b, "no path connected as the comparator-input reset ends");
        @(posedge conn_a or posedge conn_b);
        check($realtime - cmp_open > RING - 1,
              "a path connects at least a ring period after the comparator-input reset ends");
        check(p == 3'd0 && !cmp_reset, "a path connects as the frame starts");
        #1;
        check(!ramp_rst && (arm_a !== arm_b), "one bank armed as the frame starts");

        $display("reset_unknowns = %0d", unknowns);
        $display("rtl_failures = %0d", failures);
        $finish;
    end
endmodule

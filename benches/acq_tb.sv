// Loop with the acquisition, prescaler and frame logic around a behavioural ring, pump and filter.
`timescale 1ps/1fs
module acq_tb;
    // corner and start, from plusargs
    real vstart;
    real phase;
    real stop_us;
    real stall;
    real jump_us;
    integer corner;

    // loop
    localparam real T_REF   = 1.0e6 / 3.0;
    localparam real I_PUMP  = 10e-6;
    localparam real I_ACQ   = 100e-6;
    localparam real R       = 85e3;
    localparam real C1      = 23e-12;
    localparam real C2      = 1.8e-12;
    localparam real STEP    = 20.0;
    // pump headroom at either rail
    localparam real HEADROOM = 0.2;

    // clock-to-q of a kit flip-flop, and the reference select in the phase detector
    localparam real T_CQ  = 200.0;
    localparam real T_MUX = 100.0;

    real vdd;
    real volts[0:13];
    real megahertz[0:13];

    // The reference starts high for the first picosecond, so that the start path's clear,
    // which acts on the level, sees an edge as reset is asserted.
    logic ring = 0, rst_n = 1, ref_clk = 1;
    wire  up, dn;
    wire  ref_sync, restart, pfd_clear, ref_select, start, acq, locked;
    wire  clk51, ramp_rst, last_state, div;
    wire  [2:0] p;

    yelsa_acq acquisition (.ring(ring), .rst_n(rst_n), .ref_clk(ref_clk), .up(up), .dn(dn),
                           .ref_sync(ref_sync), .restart(restart), .pfd_clear(pfd_clear),
                           .ref_select(ref_select), .start(start), .acq(acq), .locked(locked));
    yelsa_prescaler prescaler (.ring(ring), .last_state(last_state), .restart(restart),
                               .clk51(clk51), .p(p), .ramp_rst(ramp_rst), .cmp_reset());
    frame_divider control (.clk51(clk51), .rst_n(rst_n), .restart(restart), .locked(locked),
                           .ramp_rst(ramp_rst), .div(div), .last_state(last_state));

    // tuning curves of the ring with its tap converters, 0 to 1.3 V in 0.1 V steps
    // (transistor sweep at each corner); 0 MHz means the ring does not run
    initial begin
        if (!$value$plusargs("corner=%d", corner)) corner = 0;
        if (!$value$plusargs("vstart=%f", vstart)) vstart = 0.0;
        if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
        if (!$value$plusargs("stop_us=%f", stop_us)) stop_us = 20.0;
        // a ring that stops below this control voltage, for the start path
        if (!$value$plusargs("stall=%f", stall)) stall = 0.0;
        // a 20 ns step of the reference phase at this time, for the lock detector
        if (!$value$plusargs("jump_us=%f", jump_us)) jump_us = 0.0;
        case (corner)
            1: begin
                vdd = 1.08;
                megahertz = '{216, 216, 217, 232, 264, 302, 343, 385, 424, 445, 453, 457, 458, 459};
            end
            2: begin
                vdd = 1.32;
                megahertz = '{316, 325, 346, 375, 408, 442, 478, 514, 550, 587, 620, 642, 653, 660};
            end
            default: begin
                vdd = 1.2;
                megahertz = '{258, 259, 269, 294, 327, 363, 400, 438, 477, 512, 532, 541, 546, 548};
            end
        endcase
        for (int k = 0; k < 14; k++) volts[k] = 0.1 * k;
    end

    function automatic real ring_mhz(input real v);
        int k;
        real share;
        if (v < stall) return 0.0;
        if (v <= 0.0) return megahertz[0];
        if (v >= 1.3) return megahertz[13];
        k = $rtoi(v / 0.1);
        share = (v - volts[k]) / 0.1;
        return megahertz[k] + share * (megahertz[k + 1] - megahertz[k]);
    endfunction

    // reference
    initial begin
        #1 ref_clk = 0;
        if (phase * T_REF > 1.0) #(phase * T_REF - 1.0);
        forever begin
            ref_clk = 1;
            #(T_REF / 2);
            ref_clk = 0;
            #(T_REF / 2);
            if (jump_us > 0.0 && $realtime >= jump_us * 1e6 && $realtime < jump_us * 1e6 + T_REF)
                #20000;
        end
    end

    initial begin
        #1 rst_n = 0;
        #100000 rst_n = 1;
    end

    // ring
    real vctrl, vc1;
    initial begin
        #($urandom % 1000);
        forever begin
            real f;
            f = ring_mhz(vctrl);
            // a ring below about 20 MHz is taken as stopped
            if (f < 20.0) #1000;
            else begin
                #(0.5e6 / f);
                ring = ~ring;
            end
        end
    end

    // phase detector
    logic ref_pfd, div_pfd;
    always @(ref_clk or ref_sync or ref_select) begin
        if (ref_select) ref_pfd <= #(T_MUX) ref_clk;
        else            ref_pfd <= #(T_CQ + T_MUX) ref_sync;
    end
    // the divided clock leaves the prescaler and the frame logic each a clock-to-q late
    always @(div) div_pfd <= #(2 * T_CQ) div;

    logic up_set = 0, dn_set = 0;
    always @(posedge ref_pfd) if (!pfd_clear) up_set = 1;
    always @(posedge div_pfd) if (!pfd_clear) dn_set = 1;
    always @(posedge pfd_clear) begin
        up_set = 0;
        dn_set = 0;
    end
    // reset delay once both are set
    always @(posedge up_set or posedge dn_set)
        if (up_set && dn_set) begin
            #300;
            up_set = 0;
            dn_set = 0;
        end
    assign up = up_set;
    assign dn = dn_set;

    // pump and filter
    function automatic real room_up(input real v);
        return (v >= vdd) ? 0.0 : ((vdd - v) >= HEADROOM ? 1.0 : (vdd - v) / HEADROOM);
    endfunction
    function automatic real room_down(input real v);
        return (v <= 0.0) ? 0.0 : (v >= HEADROOM ? 1.0 : v / HEADROOM);
    endfunction

    initial begin
        vctrl = vstart;
        vc1 = vstart;
        forever begin
            real i_out, i_c1, i_r;
            #(STEP);
            i_out = I_PUMP * ((up ? room_up(vctrl) : 0.0) - (dn ? room_down(vctrl) : 0.0));
            i_c1  = I_ACQ * (((acq && up) || start ? room_up(vc1) : 0.0) - (acq && dn ? room_down(vc1) : 0.0));
            i_r   = (vctrl - vc1) / R;
            vctrl = vctrl + (i_out - i_r) * STEP * 1e-12 / C2;
            vc1   = vc1 + (i_c1 + i_r) * STEP * 1e-12 / C1;
        end
    end

    // report: detector input edges and mode changes, for the lock figures
    always @(posedge ref_clk) if (rst_n) $display("ref %.1f", $realtime + T_MUX);
    always @(posedge div_pfd) $display("div %.1f", $realtime);
    always @(acquisition.acquiring) if (rst_n)
        $display("acq %0d %.1f vctrl %.4f", acquisition.acquiring, $realtime, vctrl);
    always @(posedge start) $display("start %.1f vctrl %.4f", $realtime, vctrl);

    initial begin
        #(stop_us * 1e6);
        $display("vctrl_end %.4f", vctrl);
        $finish;
    end
endmodule

// Counters and bank read-out of the range bench, for d_cosim, with scalar ports.
`timescale 1ps/1ps
module range_digital (
    ph0, arm_a, arm_b, hold_a, hold_b,
    cclk_a0, cclk_a1, cclk_b0, cclk_b1, cclr_a, cclr_b,
    read_a, read_b
);
    input  wire ph0, arm_a, arm_b, hold_a, hold_b;
    input  wire cclk_a0, cclk_a1, cclk_b0, cclk_b1, cclr_a, cclr_b;
    output reg  read_a, read_b;

    // offset that the read-out subtracts, from the bench's calibration run
    parameter integer OFFSET = 0;
    // ring period of the bench's phase 0 source
    parameter real PERIOD_PS = 2450.98;
    // a bank is read this long after it is disarmed, once its counters have rippled
    parameter integer READ_DELAY_PS = 4900;

    wire [7:0] count_a0, count_a1, count_b0, count_b1;

    yelsa_counter counter_a0 (.clk(cclk_a0), .clr(cclr_a), .q(count_a0));
    yelsa_counter counter_a1 (.clk(cclk_a1), .clr(cclr_a), .q(count_a1));
    yelsa_counter counter_b0 (.clk(cclk_b0), .clr(cclr_b), .q(count_b0));
    yelsa_counter counter_b1 (.clk(cclk_b1), .clr(cclr_b), .q(count_b1));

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

    // Fine state
    // The bench has no ring, so the latched phases are made up from the time of the hold
    // flag's rising edge after the last rising edge of phase 0, in eighths of a period. The
    // latches fire on the same strobe, so this is the state a settled ring would have given.
    function automatic [3:0] johnson(input integer fine);
        case (fine)
            0: johnson = 4'b0001;
            1: johnson = 4'b0011;
            2: johnson = 4'b0111;
            3: johnson = 4'b1111;
            4: johnson = 4'b1110;
            5: johnson = 4'b1100;
            6: johnson = 4'b1000;
            default: johnson = 4'b0000;
        endcase
    endfunction

    function automatic integer eighths(input real since_rise);
        integer value;
        value = $rtoi(8.0 * since_rise / PERIOD_PS);
        eighths = ((value % 8) + 8) % 8;
    endfunction

    real last_rise = -1.0e9;
    integer fine_a = 0, fine_b = 0;
    always @(posedge ph0) last_rise = $realtime;
    always @(posedge hold_a) fine_a = eighths($realtime - last_rise);
    always @(posedge hold_b) fine_b = eighths($realtime - last_rise);

    // Read-out as in yelsa_ctrl: raw code from the settled counter, less the offset, clamped,
    // and 1023 for a bank whose hold flag is low whatever its count
    function automatic [9:0] code_of(input hold, input [10:0] raw);
        integer corrected;
        corrected = raw - OFFSET;
        if (!hold)                  code_of = 10'd1023;
        else if (corrected < 0)     code_of = 10'd0;
        else if (corrected > 1023)  code_of = 10'd1023;
        else                        code_of = corrected[9:0];
    endfunction

    task automatic report(input integer bank, input hold, input integer fine,
                          input [7:0] count0, input [7:0] count1);
        reg [10:0] raw;
        begin
            raw = yelsa_pkg::raw_code(johnson(fine), count0, count1);
            $display("range read: bank %0d time_ps %0t hold %0d fine %0d counts %0d %0d raw %0d code %0d",
                     bank, $time, hold, fine, count0, count1, raw, code_of(hold, raw));
        end
    endtask

    initial begin
        read_a = 1'b0;
        read_b = 1'b0;
    end

    always @(negedge arm_a) begin
        #(READ_DELAY_PS);
        report(0, hold_a, fine_a, count_a0, count_a1);
        read_a = 1'b1;
        #100 read_a = 1'b0;
    end

    always @(negedge arm_b) begin
        #(READ_DELAY_PS);
        report(1, hold_b, fine_b, count_b0, count_b1);
        read_b = 1'b1;
        #100 read_b = 1'b0;
    end
endmodule

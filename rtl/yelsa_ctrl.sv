// YELSA frame control on the 51 MHz prescaled ring clock.
// A divide-by-17 state counter runs the 136-period conversion frame and gives the
// divided clock for the phase detector. The two banks alternate frame by frame: the
// active bank is armed at the frame start, and during the next frame the logic reads
// the idle bank, picks the settled counter from its latched fine state, subtracts the
// offset of that conversion's parity and clamps the result to 0..1023. A bank whose hold
// flag was never set by a strobe reads 1023, whatever its count and the offset.

module yelsa_ctrl #(
    parameter int OFFSET_A = 40,
    parameter int OFFSET_B = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       blank,
    input  logic       locked,
    input  logic       ramp_rst,
    input  logic [3:0] fine_a,
    input  logic [3:0] fine_b,
    input  logic       hold_a,
    input  logic       hold_b,
    input  logic [7:0] count_a0,
    input  logic [7:0] count_a1,
    input  logic [7:0] count_b0,
    input  logic [7:0] count_b1,
    output logic [9:0] code,
    output logic       valid,
    output logic       div,
    output logic       parity,
    output logic       last_state,
    output logic       track_a,
    output logic       track_b,
    output logic       conn_a,
    output logic       conn_b,
    output logic       arm_a,
    output logic       arm_b,
    output logic       clr_a,
    output logic       clr_b,
    output logic [5:0] trim,
    output logic       sel10,
    output logic       sel90
);

    localparam logic [4:0] LAST_STATE = 5'd16;
    localparam logic [4:0] READ_STATE = 5'd2;

    // blank synchroniser
    logic [1:0] blank_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) blank_sync <= '0;
        else        blank_sync <= {blank_sync[0], blank};

    // divide-by-17 sequencer
    logic [4:0] state, next_state;
    assign next_state = (state == LAST_STATE) ? 5'd0 : state + 5'd1;
    // A restart from the acquisition presets state 1, so the first divided edge follows
    // the restart's release by 128 ring periods. The acquisition releases it 8 periods after
    // a synchronised reference edge, or fewer at the hand-over.
    logic seq_rst_n;
    assign seq_rst_n = rst_n && !restart;
    always_ff @(posedge clk or negedge seq_rst_n)
        if (!seq_rst_n) state <= 5'd1;
        else            state <= next_state;

    // bank of the conversion now running; flips as each frame starts
    logic bank, next_bank;
    assign next_bank = (state == LAST_STATE) ? ~bank : bank;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) bank <= 1'b1;
        else        bank <= next_bank;

    // the divided clock stays low through the partial frame after a reset or restart, so
    // its first rising edge is a whole frame start
    logic framed, next_framed;
    assign next_framed = framed || (state == LAST_STATE);
    always_ff @(posedge clk or negedge seq_rst_n)
        if (!seq_rst_n) framed <= 1'b0;
        else            framed <= next_framed;

    // frame outputs, registered so each edge follows the clock by one clock-to-q
    // decoded from the next state, so each output lines up with its state
    always_ff @(posedge clk or negedge seq_rst_n)
        if (!seq_rst_n) begin
            div        <= 1'b0;
            last_state <= 1'b0;
        end else begin
            div        <= next_framed && (next_state <= 5'd8);
            last_state <= (next_state == LAST_STATE);
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            clr_a      <= 1'b1;
            clr_b      <= 1'b1;
        end else begin
            // the idle bank is cleared in the reset state, after it has been read
            clr_a      <=  next_bank && (next_state == LAST_STATE);
            clr_b      <= !next_bank && (next_state == LAST_STATE);
        end

    assign parity = bank;

    // bank arming
    // The active bank is disarmed at ring period 133 by the ramp reset, which the
    // prescaler places to one ring period. The arming bank toggles on that same edge, so
    // the new bank's arm rises only as the ramp reset falls at the frame start and
    // neither output can glitch.
    logic arm_bank;
    always_ff @(posedge ramp_rst or negedge rst_n)
        if (!rst_n) arm_bank <= 1'b1;
        else        arm_bank <= ~arm_bank;

    assign arm_a = framed && !arm_bank && !ramp_rst;
    assign arm_b = framed &&  arm_bank && !ramp_rst;

    // track-and-hold paths
    // The holding path swaps on the rising edge of the ramp reset (ring period 133),
    // which also masks both switch pairs until period 136, so no path is ever connected
    // during the swap. The prescaler resets the comparator inputs in periods 133 and 134.
    logic path;
    always_ff @(posedge ramp_rst or negedge rst_n)
        if (!rst_n) path <= 1'b1;
        else        path <= ~path;

    assign conn_a    = !path && !ramp_rst;
    assign conn_b    =  path && !ramp_rst;
    assign track_a   =  path && !ramp_rst;
    assign track_b   = !path && !ramp_rst;

    // read-out of the idle bank
    logic [3:0] fine;
    logic [7:0] count0, count1;
    logic       hold;
    assign fine   = bank ? fine_a   : fine_b;
    assign hold   = bank ? hold_a   : hold_b;
    assign count0 = bank ? count_a0 : count_b0;
    assign count1 = bank ? count_a1 : count_b1;

    logic [10:0] raw;
    assign raw = yelsa_pkg::raw_code(fine, count0, count1);

    localparam logic signed [12:0] OFFSET_A13 = 13'(OFFSET_A);
    localparam logic signed [12:0] OFFSET_B13 = 13'(OFFSET_B);
    logic signed [12:0] corrected;
    assign corrected = $signed({2'b00, raw}) - (bank ? OFFSET_A13 : OFFSET_B13);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
        end else if (state == READ_STATE) begin
            if (!hold)                  code <= 10'd1023;
            else if (corrected < 0)     code <= '0;
            else if (corrected > 1023)  code <= 10'd1023;
            else                        code <= corrected[9:0];
            valid <= locked && !blank_sync[1];
        end

    // calibration is not built yet: mid trim, pixel selected
    assign trim  = 6'd32;
    assign sel10 = 1'b0;
    assign sel90 = 1'b0;

endmodule

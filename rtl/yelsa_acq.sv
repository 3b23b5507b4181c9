// Frequency acquisition and lock detector, clocked by ring phase 0.
// On every second synchronised reference edge the dividers restart with the phase detector
// held clear, so the detector's pulse at the next synchronised edge is the difference
// between 136 ring periods and one reference period; acq lets the acquisition pump put it on C1.
// After two measurements in a row of at most one ring period the dividers restart once
// more and the detector moves to the raw reference; a phase error over about 5 ns later
// starts the acquisition again. A start path on the reference pumps C1 while the ring is still.

module yelsa_acq (
    input  logic ring,
    input  logic rst_n,
    // the reference clocks the synchroniser and also clears the start path's flags
    /* verilator lint_off SYNCASYNCNET */
    input  logic ref_clk,
    /* verilator lint_on SYNCASYNCNET */
    input  logic up,
    input  logic dn,
    output logic ref_sync,
    output logic restart,
    output logic pfd_clear,
    output logic ref_select,
    output logic start,
    output logic acq,
    output logic locked
);

    localparam logic [7:0] FRAME = 8'd136;
    // The frame logic starts one state (8 ring periods) into its frame after a restart, so a
    // restart released 8 periods after the synchronised edge puts the divided edge exactly
    // 136 periods after it. At the hand-over it is released 4 periods after that edge
    // instead, which takes the synchroniser's 3 to 4 periods out of the phase the loop starts with.
    localparam logic [7:0] RELEASE_MEASURE  = 8'd8;
    localparam logic [7:0] RELEASE_HANDOVER = 8'd4;
    // longest UP pulse, in ring periods; a ring far below lock would otherwise pump for
    // hundreds of nanoseconds and overshoot to the top rail
    localparam logic [7:0] PULSE_LIMIT = 8'd24;
    // a pulse seen on three ring edges in a row lasts over two periods, about 5 ns
    localparam logic [1:0] WIDE = 2'd3;

    // reference synchroniser
    // the detector's synchronised reference, ref_sync, rises on the ring edge that each
    // count of ring periods starts from
    logic [2:0] ref_stage;
    always_ff @(posedge ring or negedge rst_n)
        if (!rst_n) begin
            ref_stage <= '0;
            ref_sync  <= 1'b0;
        end else begin
            ref_stage <= {ref_stage[1:0], ref_clk};
            ref_sync  <= ref_stage[2];
        end

    logic sync_edge;
    assign sync_edge = ref_stage[2] && !ref_sync;

    // pulse synchroniser and its width in ring periods
    logic [1:0] pulse_stage;
    logic [1:0] width;
    always_ff @(posedge ring or negedge rst_n)
        if (!rst_n) begin
            pulse_stage <= '0;
            width       <= '0;
        end else begin
            pulse_stage <= {pulse_stage[0], up || dn};
            if (!pulse_stage[1])    width <= '0;
            else if (width != WIDE) width <= width + 2'd1;
        end

    // acquisition sequence
    typedef enum logic [1:0] {HOLD, RELEASE, MEASURE, HANDOVER} step_t;
    step_t step;
    logic       acquiring;
    logic [7:0] count;
    logic [4:0] since;
    logic       measured;
    logic [1:0] good;
    logic [1:0] blind;

    logic [7:0] periods;
    logic       close_enough;
    assign periods      = count + 8'd1;
    assign close_enough = (periods >= FRAME - 8'd1) && (periods <= FRAME + 8'd1);

    always_ff @(posedge ring or negedge rst_n)
        if (!rst_n) begin
            step       <= HOLD;
            restart    <= 1'b1;
            pfd_clear  <= 1'b1;
            ref_select <= 1'b0;
            acquiring  <= 1'b1;
            acq        <= 1'b0;
            count      <= '0;
            since      <= '0;
            measured   <= 1'b0;
            good       <= '0;
            blind      <= '0;
        end else begin
            if (count != 8'hff) count <= count + 8'd1;
            if (since != 5'h1f) since <= since + 5'd1;

            case (step)
                // dividers held and detector clear until a synchronised edge
                HOLD: if (sync_edge) begin
                    count <= '0;
                    step  <= RELEASE;
                end

                // the synchronised edge reaches the detector while it is still clear
                RELEASE: begin
                    if (count == (acquiring ? RELEASE_MEASURE : RELEASE_HANDOVER) - 8'd1)
                        restart <= 1'b0;
                    if (count == (acquiring ? RELEASE_MEASURE : RELEASE_HANDOVER) + 8'd1) begin
                        pfd_clear <= 1'b0;
                        measured  <= 1'b0;
                        if (acquiring) step <= MEASURE;
                        else           step <= HANDOVER;
                    end
                end

                MEASURE: begin
                    if (sync_edge && !measured) begin
                        measured <= 1'b1;
                        since    <= '0;
                        if (!close_enough)  good <= '0;
                        else if (good != 2'd2) good <= good + 2'd1;
                    end

                    // The pump joins one period into the pulse (DN from the divided edge,
                    // UP from the synchronised one), so a pulse of two periods moves C1
                    // by one. At its full gain the measurement would swing between +2
                    // and -2 periods and never pass.
                    if (!measured && count == FRAME)                    acq <= 1'b1;
                    if (measured && since == 5'd0 && count < FRAME)     acq <= 1'b1;

                    // clear once the pulse has ended, or cut it at the limit
                    if (measured && since != 5'd0
                            && (count > FRAME || since > 5'(PULSE_LIMIT))) begin
                        acq       <= 1'b0;
                        pfd_clear <= 1'b1;
                        restart   <= 1'b1;
                        step      <= HOLD;
                        // the detector moves to the raw reference while it is clear
                        if (good == 2'd2) begin
                            acquiring  <= 1'b0;
                            ref_select <= 1'b1;
                            blind      <= 2'd3;
                        end
                    end
                end

                // phase loop on the raw reference
                HANDOVER: begin
                    if (sync_edge && blind != 2'd0) blind <= blind - 2'd1;
                    if (blind == 2'd0 && width == WIDE) begin
                        acquiring  <= 1'b1;
                        good       <= '0;
                        pfd_clear  <= 1'b1;
                        restart    <= 1'b1;
                        ref_select <= 1'b0;
                        step       <= HOLD;
                    end
                end

                default: step <= HOLD;
            endcase
        end

    assign locked = !acquiring && blind == 2'd0;

    // start path
    // alive is held clear while the reference is low (and in reset) and set by any ring
    // edge while it is high. A high half with no ring edge sets stalled, and the
    // acquisition pump charges C1 from then until the first ring edge.
    logic alive, stalled, woken, alive_clear_n;
    assign alive_clear_n = ref_clk && rst_n;
    always_ff @(posedge ring or negedge alive_clear_n)
        if (!alive_clear_n) alive <= 1'b0;
        else                alive <= 1'b1;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) stalled <= 1'b0;
        else        stalled <= !alive;

    always_ff @(posedge ring or negedge stalled)
        if (!stalled) woken <= 1'b0;
        else          woken <= 1'b1;

    assign start = stalled && !woken;

endmodule

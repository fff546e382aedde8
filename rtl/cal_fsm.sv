// Binary search of the VCO bank code by counting DIV8 against REF.

module cal_fsm #(
    parameter int SETTLE_CYCLES = 5,
    parameter int WINDOW_CYCLES = 8,
    parameter int TARGET_COUNT  = 75,   // 2.40 GHz in one window
    parameter int HIGH_LIMIT    = 77,   // 1111 still this fast: beyond the bank
    parameter int LOW_LIMIT     = 73,   // 0001 this slow: beyond the bank
    parameter int DEAD_LIMIT    = 50,   // no oscillation below this
    parameter int OVER_LIMIT    = 88    // beyond every code at mid control
) (
    input  logic       ref_clk,
    input  logic       en,
    input  logic       div8,
    output logic [3:0] code,
    output logic       done,
    output logic       cal_err
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        MEASURE,
        REPORT,
        HOLD
    } state_t;

    state_t      state;
    logic [3:0]  timer;
    logic [3:0]  trial;          // one-hot bit under test
    logic        window;
    logic        low_seen;
    logic [6:0]  last_count;
    logic [1:0]  en_sync;
    logic [1:0]  window_sync;
    logic [6:0]  count;
    logic        at_target;      // count at TARGET_COUNT or above
    logic        over_range;     // some count reached OVER_LIMIT
    logic        start_toggle;   // flips at each counted window start
    logic [1:0]  start_sync;
    logic        start_last;     // start_sync[1] at the previous read

    logic        reading;        // window closed, read on the next falling edge
    logic        started;
    logic [6:0]  measured;
    logic        keep;
    logic [3:0]  decided;
    logic        limit_err;      // CAL_ERR from the rules read at REPORT

    // Every flop is cleared by EN low without a clock. Only en_sync has a
    // changing input at the release. The rest hold their reset values until
    // en_sync[1] rises, so the asynchronous release cannot upset them.

    // EN SYNCHRONISER
    always_ff @(posedge ref_clk or negedge en) begin
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};
    end

    // START SYNCHRONISER
    always_ff @(posedge ref_clk or negedge en) begin
        if (!en) start_sync <= 2'b00;
        else     start_sync <= {start_sync[0], start_toggle};
    end

    // SEARCH SEQUENCE
    // Each window opens and closes on a rising edge. The trial code changes only
    // on the falling edge after a close, so the bank switches in the low phase
    // and never while a count runs. The first trial code is the reset code.
    always_ff @(posedge ref_clk or negedge en) begin
        if (!en) begin
            state     <= IDLE;
            timer     <= '0;
            window    <= 1'b0;
            low_seen  <= 1'b0;
            done      <= 1'b0;
            limit_err <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (en_sync[1]) begin
                        state <= SETTLE;
                        timer <= '0;
                    end
                end

                SETTLE: begin
                    if (timer == 4'(SETTLE_CYCLES - 1)) begin
                        state  <= MEASURE;
                        timer  <= '0;
                        window <= 1'b1;
                    end else begin
                        timer <= timer + 4'd1;
                    end
                end

                // The count read on the fall before is held against DEAD_LIMIT
                // here, half a cycle later: only CAL_ERR needs it, and the
                // compare stays off the short path from the DIV8 side.
                MEASURE: begin
                    timer <= timer + 4'd1;
                    if (timer == 4'(WINDOW_CYCLES - 1))
                        window <= 1'b0;
                    if (timer == 4'(WINDOW_CYCLES)) begin
                        if (last_count < 7'(DEAD_LIMIT))
                            low_seen <= 1'b1;
                        if (trial == 4'b0000) begin
                            state <= REPORT;
                        end else begin
                            timer  <= '0;
                            window <= 1'b1;
                        end
                    end
                end

                REPORT: begin
                    state     <= HOLD;
                    done      <= 1'b1;
                    limit_err <= low_seen
                               | (code == 4'b1111 && last_count >= 7'(HIGH_LIMIT))
                               | (code == 4'b0000 && last_count <= 7'(LOW_LIMIT));
                end

                default: ;
            endcase
        end
    end

    // STEP DECISION
    // The count is read half a REF cycle after the close. The DIV8 side freezes
    // it within three DIV8 cycles of the close (11.5 ns at 2.09 GHz), so REF must
    // stay high for at least 14 ns, and the read gets what is left: 2.5 ns from
    // the DIV8 flops. The comparison with the target is therefore made on the
    // DIV8 side, as a flag that changes with the count, and only a gate or two
    // follows it here. A DIV8 that stops between windows leaves the last count in
    // place, so a window whose start never came back from the DIV8 side reads as
    // zero.
    assign reading  = state == MEASURE && timer == 4'(WINDOW_CYCLES);
    assign started  = start_sync[1] != start_last;
    assign measured = started ? count : '0;
    assign keep     = started && at_target;     // measured >= TARGET_COUNT
    assign decided  = keep ? code : code & ~trial;

    always_ff @(negedge ref_clk or negedge en) begin
        if (!en) begin
            trial      <= 4'b1000;
            code       <= 4'b1000;
            last_count <= '0;
            start_last <= 1'b0;
        end else if (reading) begin
            trial      <= trial >> 1;
            code       <= decided | (trial >> 1);
            last_count <= measured;
            start_last <= start_sync[1];
        end
    end

    // CALIBRATION ERROR
    // The over-range flag comes straight from the DIV8 side, so CAL_ERR still
    // rises when REF stops with a window open. Both flops only rise while EN is
    // high, so the OR cannot glitch.
    assign cal_err = limit_err | over_range;

    // WINDOW SYNCHRONISER
    always_ff @(posedge div8 or negedge en) begin
        if (!en) window_sync <= 2'b00;
        else     window_sync <= {window_sync[0], window};
    end

    // GATED COUNTER
    // Start and stop both pass the same two flops, so the count covers
    // exactly eight REF cycles. It saturates to avoid a wrapped low count.
    always_ff @(posedge div8 or negedge en) begin
        if (!en) begin
            count        <= '0;
            start_toggle <= 1'b0;
        end else if (window_sync[0] && !window_sync[1]) begin
            count        <= '0;
            start_toggle <= !start_toggle;
        end else if (window_sync[1] && count != 7'h7f) begin
            count        <= count + 7'd1;
        end
    end

    // TARGET FLAG
    // The count climbs by one from its clear, so the flag is set on the step that
    // brings it to the target, on the same DIV8 edge, and holds to the next clear.
    always_ff @(posedge div8 or negedge en) begin
        if (!en)
            at_target <= 1'b0;
        else if (window_sync[0] && !window_sync[1])
            at_target <= 1'b0;
        else if (window_sync[1] && count == 7'(TARGET_COUNT - 1))
            at_target <= 1'b1;
    end

    // OVER-RANGE FLAG
    // No code reaches 2.82 GHz at mid control, so a count of OVER_LIMIT can only
    // come from a window that REF stretched or left open. Like the target flag,
    // it is set on the DIV8 edge that brings the count there, and it holds until
    // EN falls.
    always_ff @(posedge div8 or negedge en) begin
        if (!en)
            over_range <= 1'b0;
        else if (window_sync[1] && count == 7'(OVER_LIMIT - 1))
            over_range <= 1'b1;
    end

endmodule

module cal_fsm_cosim (
    input  logic [2:0]  pins_in,    // ref_clk, en, div8
    output logic [13:0] pins_out    // code[3:0], done, cal_err, window, last_count[6:0]
);

    cal_fsm fsm (
        .ref_clk (pins_in[2]),
        .en      (pins_in[1]),
        .div8    (pins_in[0]),
        .code    (pins_out[13:10]),
        .done    (pins_out[9]),
        .cal_err (pins_out[8])
    );

    // OBSERVATION
    // The window and the count each step decided on leave through the vector
    // only, because cal_fsm is synthesised with its own ports.
    assign pins_out[7]   = fsm.window;
    assign pins_out[6:0] = fsm.last_count;

endmodule

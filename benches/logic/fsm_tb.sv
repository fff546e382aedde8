`timescale 1ns / 1fs

module fsm_tb;

    localparam real REF_PERIOD   = 31.25;    // ns
    localparam real WINDOW       = 250.0;    // ns, eight REF cycles
    localparam real COUNT_HZ     = 32.0e6;   // oscillator frequency of one count
    localparam int  TARGET_COUNT = 75;
    localparam int  HIGH_LIMIT   = 77;
    localparam int  LOW_LIMIT    = 73;
    localparam int  DEAD_LIMIT   = 50;
    localparam int  OVER_LIMIT   = 88;
    localparam int  FIRST_OPEN   = 8;        // REF edge after EN that opens the first window
    localparam int  STEP_EDGES   = 9;
    localparam int  DONE_EDGE    = 45;
    localparam real DONE_LIMIT   = 1500.0;   // ns from the last EN rise
    localparam int  FREEZE_DIV8  = 3;        // DIV8 periods from a close to the count's last change
    localparam int  WINDOW_EDGES = 8;
    localparam real STOP_NS      = 1200.0;   // REF held in a window for this long

    // A count may read the floor or the ceiling of f/32 MHz. The ideal count is
    // widened by 1e-6 either side to cover the 1 fs rounding of the DIV8 edges.
    localparam real TOLERANCE = 1.0e-6;

    // Per-side tank capacitance in fF at codes 0 to 15: drawn tank at tt, 27 C, mid
    // control, from "signoff sim signoff/dill_tank.toml tank"
    real tank_ff [16] = '{766.7, 787.2, 808.2, 828.5, 848.4, 868.0, 887.7, 907.1,
                          929.9, 950.2, 970.9, 991.0, 1010.5, 1030.0, 1049.3, 1068.6};

    int unsigned seed = 2400;

    logic       ref_clk = 1'b0;
    logic       en;
    logic       div8 = 1'b0;
    logic [3:0] code;
    logic       done;
    logic       cal_err;

    cal_fsm dut (
        .ref_clk (ref_clk),
        .en      (en),
        .div8    (div8),
        .code    (code),
        .done    (done),
        .cal_err (cal_err)
    );

    // REF rises every period at the same times whatever its high time, which a
    // case may change between calibrations. A case may also leave pulses out or
    // hold REF where it is; it then resumes on the same grid.
    real ref_high    = REF_PERIOD / 2;   // ns
    int  ref_missing = 0;                // pulses still to leave out
    bit  ref_stopped = 1'b0;

    initial begin
        #(REF_PERIOD / 2);
        forever begin
            if (ref_missing > 0) ref_missing--;
            else if (!ref_stopped) ref_clk = 1'b1;
            #(ref_high);
            if (!ref_stopped) ref_clk = 1'b0;
            #(REF_PERIOD - ref_high);
        end
    end

    function automatic real uniform();
        return $urandom / 4294967296.0;
    endfunction

    // OSCILLATOR
    real  freq [16];         // Hz at each code, 0 for no oscillation
    bit   stalled;
    event restart;

    // Each code change starts DIV8 again at a random phase, at the new code's
    // frequency from the first edge. Edges are placed from one start time so that
    // rounding does not build up.
    initial forever begin : oscillator
        real half, first;
        if (stalled || $isunknown(code) || freq[code] <= 0.0) begin
            @(restart);
        end else begin
            half  = 4.0e9 / freq[code];
            first = $realtime + half * uniform();
            for (int k = 0; ; k++) begin
                #(first + k * half - $realtime);
                div8 = !div8;
            end
        end
    end

    always @(code or restart) disable oscillator;

    function automatic real ratio(int bank_code);
        return $sqrt(tank_ff[8] / tank_ff[bank_code]);
    endfunction

    task automatic set_bank(real f1000);
        for (int c = 0; c < 16; c++)
            freq[c] = f1000 * ratio(c);
    endtask

    // COUNT RANGES
    real phase_ns;           // last EN rise to REF edge 1
    real stall_ns;           // last EN rise to a DIV8 stall, 0 for none

    function automatic real edge_time(int edge_number);
        return phase_ns + (edge_number - 1) * REF_PERIOD;
    endfunction

    function automatic real running_share(int step);
        real open;
        open = edge_time(FIRST_OPEN + STEP_EDGES * (step - 1));
        if (stall_ns == 0.0 || stall_ns >= open + WINDOW) return 1.0;
        if (stall_ns <= open) return 0.0;
        return (stall_ns - open) / WINDOW;
    endfunction

    function automatic int highest_count(int step, logic [3:0] trial);
        return $ceil(freq[trial] / COUNT_HZ * running_share(step) + TOLERANCE);
    endfunction

    // A window cut short by a stall may read anything down to zero
    function automatic int lowest_count(int step, logic [3:0] trial);
        if (running_share(step) < 1.0 || freq[trial] <= 0.0) return 0;
        return $floor(freq[trial] / COUNT_HZ - TOLERANCE);
    endfunction

    function automatic bit result_allowed(logic [3:0] result);
        logic [3:0] trial;
        int         index;
        for (int step = 1; step <= 4; step++) begin
            index = 4 - step;
            trial = (result & (4'b1111 << (index + 1))) | (4'b0001 << index);
            if (result[index] ? highest_count(step, trial) < TARGET_COUNT
                              : lowest_count(step, trial) >= TARGET_COUNT)
                return 1'b0;
        end
        return 1'b1;
    endfunction

    // CHECKER
    int    checks;
    int    failures;
    int    calibrations;
    string label;
    bit    unknown_seen;

    function automatic void check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", label, what);
        end
    endfunction

    // Icarus 13 gives $isunknown of a concatenation as 1, so the outputs are
    // tested through an XOR reduction, which is x for any x or z bit.
    function automatic bit outputs_unknown();
        return ^{code, done, cal_err} === 1'bx;
    endfunction

    always @(code or done or cal_err)
        if ($realtime > 0.0 && outputs_unknown())
            unknown_seen = 1'b1;

    // RECORDS
    // DIV8 rises and the REF rises of the search give each window's count on the
    // bench's side. The read is the REF fall on which the logic takes the count.
    real ref_rise_at [DONE_EDGE + 2];
    real div8_rises [$];
    real ref_fall_at;
    real count_changed_at;    // last change of the DIV8 side's count or its target flag
    real count_settled_at;    // the same, as it stood at the last read
    real read_at;
    real en_rise_at;
    real done_rise_at;

    always @(posedge div8) div8_rises.push_back($realtime);
    always @(negedge ref_clk) ref_fall_at = $realtime;
    always @(dut.count or dut.at_target) count_changed_at = $realtime;
    always @(posedge en) en_rise_at = $realtime;
    always @(posedge done) done_rise_at = $realtime;

    always @(negedge ref_clk)
        if (dut.reading === 1'b1) begin
            read_at          = $realtime;
            count_settled_at = count_changed_at;
        end

    function automatic int div8_rises_between(real after, real upto);
        int found = 0;
        foreach (div8_rises[index])
            if (div8_rises[index] > after && div8_rises[index] <= upto)
                found++;
        return found;
    endfunction

    // 0 when the divider never got that far
    function automatic real nth_div8_rise(real after, int nth);
        int found = 0;
        foreach (div8_rises[index])
            if (div8_rises[index] > after) begin
                found++;
                if (found == nth) return div8_rises[index];
            end
        return 0.0;
    endfunction

    // CODE CHANGES
    // With EN high the code, the trial bit and the read count change only on a
    // REF fall, never while the window is open, and never while the DIV8 side
    // still counts, unless the divider has stopped. EN low clears them at once.
    always @(code or dut.trial or dut.last_count)
        if (en === 1'b1 && !$isunknown({code, dut.trial, dut.last_count})) begin
            check(ref_clk === 1'b0 && $realtime == ref_fall_at,
                  $sformatf("code %b, trial %b or read count %0d changed at %0.3f ns, off a REF fall",
                            code, dut.trial, dut.last_count, $realtime));
            check(dut.window === 1'b0,
                  $sformatf("code %b, trial %b or read count %0d changed at %0.3f ns with the window open",
                            code, dut.trial, dut.last_count, $realtime));
            if (!stalled)
                check(dut.window_sync[1] === 1'b0,
                      $sformatf("code %b, trial %b or read count %0d changed at %0.3f ns with DIV8 counting",
                                code, dut.trial, dut.last_count, $realtime));
        end

    // CALIBRATION
    // pulse_part 0 puts the EN low pulse in the wait, 1 to 4 in a step. DIV8 stops
    // stall_delay after REF edge stall_edge. expect_err -1 leaves CAL_ERR to the rules.
    // phase is the EN rise to the next REF rise in ns, drawn when negative. With
    // sync_miss the first EN synchroniser flop misses REF edge 1, as when it resolves
    // late, so the search runs one REF edge later. show_done prints the DONE time.
    real done_least  = 1.0e9;
    real done_most   = 0.0;
    real read_margin = 1.0e9;   // ns from the count's last change to its read

    // EN low for three REF edges and the records cleared, ahead of each case
    task automatic clear_case();
        en       = 1'b0;
        stalled  = 1'b0;
        stall_ns = 0.0;
        -> restart;
        repeat (3) @(posedge ref_clk);
        unknown_seen = 1'b0;
        div8_rises.delete();
        done_rise_at = 0.0;
    endtask

    task automatic calibrate(string name, real pulse_width = 0.0, int pulse_part = 0,
                             int stall_edge = 0, real stall_delay = 0.0, int expect_err = -1,
                             real phase = -1.0, bit sync_miss = 1'b0, bit show_done = 1'b0);
        real        part_open, part_close, pulse_at, gap, done_ns, freeze_by;
        logic [3:0] trial, held, expected;
        logic       held_err;
        int         step, index, low, high, last_low, last_high;
        int         window_count, read_count, reads [1:4];
        bit         kept, steady, on_time, must_err, may_err, err_from_reads;
        string      decision;

        label = name;
        calibrations++;
        clear_case();

        // release at least 0.1 ns from a REF edge, which Icarus would settle as a race
        phase_ns = phase >= 0.0 ? phase : 0.1 + 31.05 * uniform();
        #(REF_PERIOD - phase_ns) en = 1'b1;

        // the first flop held low through REF edge 1; the edges count from edge 2
        if (sync_miss) begin
            force dut.en_sync[0] = 1'b0;
            @(posedge ref_clk);
            #1 release dut.en_sync[0];
            phase_ns += REF_PERIOD;
        end

        if (pulse_width > 0.0) begin
            part_open  = pulse_part == 0 ? 0.0 : edge_time(FIRST_OPEN + STEP_EDGES * (pulse_part - 1));
            part_close = edge_time(FIRST_OPEN + STEP_EDGES * pulse_part);
            pulse_at   = part_open + (part_close - part_open) * uniform();
            gap = phase_ns - pulse_at - pulse_width;
            gap = gap - REF_PERIOD * $floor(gap / REF_PERIOD);
            if (gap < 0.1 || gap > REF_PERIOD - 0.1) begin
                pulse_at = pulse_at + 0.25;
                gap = gap < 0.1 ? gap - 0.25 + REF_PERIOD : gap - 0.25;
            end
            #(pulse_at) en = 1'b0;
            #(pulse_width) en = 1'b1;
            phase_ns = gap;
        end

        if (stall_edge > 0)
            stall_ns = edge_time(stall_edge) + stall_delay;

        // search, sampled 1 ns after each REF edge
        steady   = 1'b1;
        on_time  = 1'b1;
        must_err = 1'b0;
        may_err  = 1'b0;
        for (int n = 1; n <= DONE_EDGE + 1; n++) begin
            @(posedge ref_clk);
            ref_rise_at[n] = $realtime;
            #1;
            if (outputs_unknown()) unknown_seen = 1'b1;
            on_time &= done === (n >= DONE_EDGE);

            if (n == FIRST_OPEN) begin
                trial = code;
                check(trial === 4'b1000, $sformatf("first trial code %b", trial));
            end else if (n > FIRST_OPEN && (n - FIRST_OPEN) % STEP_EDGES == 0) begin
                step     = (n - FIRST_OPEN) / STEP_EDGES;
                index    = 4 - step;
                kept     = code[index];
                expected = kept ? trial : trial & ~(4'b0001 << index);
                if (step < 4) expected |= 4'b0001 << (index - 1);
                low  = lowest_count(step, trial);
                high = highest_count(step, trial);
                decision = kept ? "kept" : "dropped";
                check(code === expected, $sformatf("step %0d left code %b after trial %b", step, code, trial));
                check(kept ? high >= TARGET_COUNT : low < TARGET_COUNT,
                      $sformatf("step %0d %s trial %b with a count of %0d to %0d", step, decision, trial, low, high));

                // The read is this step's window: the DIV8 rises between the REF
                // rises that open and close it, or fewer when the divider stopped.
                window_count = div8_rises_between(ref_rise_at[n - STEP_EDGES], ref_rise_at[n - 1]);
                if (window_count > 127) window_count = 127;
                read_count   = dut.last_count;
                reads[step]  = read_count;
                if (running_share(step) == 1.0)
                    check(read_count == window_count,
                          $sformatf("step %0d read %0d, where its window held %0d DIV8 rises",
                                    step, read_count, window_count));
                else
                    check(read_count <= window_count,
                          $sformatf("step %0d read %0d, more than the %0d DIV8 rises of its stopped window",
                                    step, read_count, window_count));
                check(kept === (read_count >= TARGET_COUNT),
                      $sformatf("step %0d %s trial %b on a read count of %0d", step, decision, trial, read_count));
                check(read_at > ref_rise_at[n - 1] && read_at < ref_rise_at[n],
                      $sformatf("step %0d read at %0.3f ns, not between its close and the next REF rise",
                                step, read_at));

                // The count stops within three DIV8 periods of the close, before the read.
                if (running_share(step) == 1.0 && freq[trial] > 0.0) begin
                    freeze_by = ref_rise_at[n - 1] + FREEZE_DIV8 * 8.0e9 / freq[trial];
                    check(count_settled_at <= freeze_by && count_settled_at < read_at,
                          $sformatf("step %0d count last changed %0.3f ns after the close, read %0.3f ns after",
                                    step, count_settled_at - ref_rise_at[n - 1], read_at - ref_rise_at[n - 1]));
                    if (read_at - count_settled_at < read_margin)
                        read_margin = read_at - count_settled_at;
                end
                must_err |= high < DEAD_LIMIT;
                may_err  |= low < DEAD_LIMIT;
                last_low  = low;
                last_high = high;
                trial     = code;
            end else if (n > FIRST_OPEN) begin
                steady &= code === held;
            end
            if (n == DONE_EDGE + 1) steady &= cal_err === held_err;
            held     = code;
            held_err = cal_err;

            if (n == stall_edge) begin
                #(stall_delay - 1.0);
                stalled = 1'b1;
                -> restart;
            end
        end

        // result and CAL_ERR
        if (code == 4'b1111) begin
            must_err |= last_low >= HIGH_LIMIT;
            may_err  |= last_high >= HIGH_LIMIT;
        end
        if (code == 4'b0000) begin
            must_err |= last_high <= LOW_LIMIT;
            may_err  |= last_low <= LOW_LIMIT;
        end
        check(result_allowed(code), $sformatf("result %b is not a search result of this bank", code));
        check(cal_err === 1'b1 ? may_err : !must_err, $sformatf("CAL_ERR %b against the rules", cal_err));
        if (expect_err >= 0)
            check(cal_err === expect_err[0], $sformatf("CAL_ERR %b, expected %0d", cal_err, expect_err));
        check(on_time, "DONE not raised exactly on REF edge 45 after the last EN rise");
        check(steady, "CODE or CAL_ERR changed between step edges");
        check(!unknown_seen, "an output was unknown");

        // CAL_ERR from the counts as read, the last step's above all
        err_from_reads = reads[4] < DEAD_LIMIT
                       | (code == 4'b1111 && reads[4] >= HIGH_LIMIT)
                       | (code == 4'b0000 && reads[4] <= LOW_LIMIT);
        for (int earlier = 1; earlier < 4; earlier++) err_from_reads |= reads[earlier] < DEAD_LIMIT;
        check(cal_err === err_from_reads,
              $sformatf("CAL_ERR %b from reads %0d %0d %0d %0d and result %b",
                        cal_err, reads[1], reads[2], reads[3], reads[4], code));
        check(dut.last_count === 7'(reads[4]), "the read count changed after the last step");

        // DONE time from the last EN rise
        done_ns = done_rise_at - en_rise_at;
        check(done_rise_at > en_rise_at && done_ns <= DONE_LIMIT,
              $sformatf("DONE %0.2f ns after the last EN rise", done_ns));
        if (done_rise_at > en_rise_at) begin
            if (done_ns < done_least) done_least = done_ns;
            if (done_ns > done_most)  done_most  = done_ns;
        end
        if (show_done)
            $display("DONE %0.2f ns after EN, code %b, CAL_ERR %b: %s", done_ns, code, cal_err, name);
    endtask

    // REF FAULTS
    // A pulse left out of a window stretches it by one REF period. REF held low
    // or high leaves the window open, and the DIV8 side counts on to its ceiling.
    // The edges are numbered as the logic sees them, so after a missing pulse or
    // a stop DONE is still due on edge 45. A count of OVER_LIMIT in any window
    // must raise CAL_ERR from the DIV8 side on the DIV8 rise that brings the
    // logic's count there, two rises after the window's OVER_LIMIT-th, because two
    // flops bring the window to the counter. CAL_ERR then holds until EN falls.
    // While REF is stopped DONE stays low and CODE holds.
    typedef enum {MISSING_PULSE, HELD_LOW, HELD_HIGH} ref_fault_t;

    real err_rise_at;
    bit  err_fell;
    int  ref_fault_cases;
    int  outside_use;          // missing pulses whose windows stayed under OVER_LIMIT
    int  outside_wrong;        // of those, results that are no search result of the bank
    int  stop_cycles_most;     // DIV8 rises from a REF stop to CAL_ERR

    always @(posedge cal_err) if (err_rise_at == 0.0) err_rise_at = $realtime;
    always @(negedge cal_err) if (en === 1'b1) err_fell = 1'b1;

    task automatic disturb(string name, ref_fault_t fault, int step);
        real        rise_at [DONE_EDGE + 2];
        real        stop_at, open_at, over_at;
        int         open_edge, fault_edge, open, stretched, counts [1:4], over_step, stop_cycles, read_count;
        logic [3:0] code_at_stop;
        bit         on_time;
        string      outcome;

        label = name;
        calibrations++;
        ref_fault_cases++;
        clear_case();
        err_rise_at  = 0.0;
        err_fell     = 1'b0;

        phase_ns = 0.1 + 31.05 * uniform();
        #(REF_PERIOD - phase_ns) en = 1'b1;

        // the missing pulse or the last REF rise before the stop, inside the window
        open_edge  = FIRST_OPEN + STEP_EDGES * (step - 1);
        fault_edge = open_edge + 1 + $urandom_range(6);

        on_time = 1'b1;
        for (int n = 1; n <= DONE_EDGE + 1; n++) begin
            @(posedge ref_clk);
            rise_at[n] = $realtime;
            #1;
            if (outputs_unknown()) unknown_seen = 1'b1;
            on_time &= done === (n >= DONE_EDGE);

            if (fault == MISSING_PULSE && n == fault_edge - 1)
                ref_missing = 1;
            if (n == open_edge + STEP_EDGES)
                read_count = dut.last_count;

            if (fault != MISSING_PULSE && n == fault_edge) begin
                if (fault == HELD_LOW) @(negedge ref_clk);
                stop_at      = $realtime;
                ref_stopped  = 1'b1;
                code_at_stop = code;
                #(STOP_NS);
                check(done === 1'b0 && done_rise_at == 0.0, "DONE rose while REF was stopped");
                check(code === code_at_stop, $sformatf("code went from %b to %b while REF was stopped",
                                                       code_at_stop, code));
                check(cal_err === 1'b1, $sformatf("CAL_ERR low %0.1f ns after REF stopped", STOP_NS));
                stop_cycles = div8_rises_between(stop_at, err_rise_at);
                if (err_rise_at > stop_at && stop_cycles > stop_cycles_most)
                    stop_cycles_most = stop_cycles;
                ref_stopped = 1'b0;
            end
        end

        // each window's count from the bench's DIV8 rises, and the first to reach the limit
        over_step = 0;
        for (int window_step = 1; window_step <= 4; window_step++) begin
            open = FIRST_OPEN + STEP_EDGES * (window_step - 1);
            counts[window_step] = div8_rises_between(rise_at[open], rise_at[open + WINDOW_EDGES]);
            if (counts[window_step] >= OVER_LIMIT && over_step == 0)
                over_step = window_step;
        end
        stretched = counts[step];
        check(read_count == (stretched > 127 ? 127 : stretched),
              $sformatf("the disturbed window read %0d, where it held %0d DIV8 rises", read_count, stretched));

        if (over_step > 0) begin
            open_at = rise_at[FIRST_OPEN + STEP_EDGES * (over_step - 1)];
            over_at = nth_div8_rise(open_at, OVER_LIMIT + 2);
            check(err_rise_at > en_rise_at && err_rise_at == over_at,
                  $sformatf("CAL_ERR rose at %0.3f ns, not on the window's DIV8 rise %0d at %0.3f ns",
                            err_rise_at, OVER_LIMIT + 2, over_at));
            check(cal_err === 1'b1, $sformatf("CAL_ERR low at the end after a count of %0d", counts[over_step]));
        end else begin
            check(err_rise_at == 0.0 || err_rise_at == done_rise_at,
                  $sformatf("CAL_ERR rose at %0.3f ns, before DONE, with counts %0d %0d %0d %0d",
                            err_rise_at, counts[1], counts[2], counts[3], counts[4]));
        end
        check(!err_fell, "CAL_ERR fell with EN high");
        check(on_time, "DONE not raised exactly on REF edge 45 as the logic counts them");
        check(!unknown_seen, "an output was unknown");

        if (fault == MISSING_PULSE && stretched < OVER_LIMIT) begin
            outside_use++;
            if (result_allowed(code)) begin
                outcome = "a search result of this bank";
            end else begin
                outcome = "not a search result of this bank";
                outside_wrong++;
            end
            $display("outside REF's stated use, %s: stretched count %0d, code %b (%s), CAL_ERR %b",
                     name, stretched, code, outcome, cal_err);
        end else begin
            $display("%s: %0d DIV8 rises in the window, code %b, CAL_ERR %b", name, stretched, code, cal_err);
        end
    endtask

    // CASES
    int    widths [4] = '{2, 10, 20, 40};   // ns
    real   flat_hz [3] = '{2.472e9, 2.504e9, 2.70e9};
    real   bank_hz [3] = '{2.35e9, 2.45e9, 2.56e9};
    string where;

    initial begin
        void'($urandom(seed));
        en = 1'b0;

        for (int mhz = 2200; mhz <= 2650; mhz++) begin
            set_bank(mhz * 1.0e6);
            calibrate($sformatf("sweep, f(1000) %0d MHz", mhz));
        end

        // R3: code 0111 near 2.40 GHz
        for (int mhz = 2360; mhz <= 2440; mhz++) begin
            set_bank(mhz * 1.0e6 / ratio(7));
            calibrate($sformatf("R3, f(0111) %0d MHz", mhz));
        end

        // R4: EN low pulses
        for (int width = 0; width < 4; width++)
            for (int part = 0; part <= 4; part++) begin
                set_bank(2.30e9 + 0.20e9 * uniform());
                if (part == 0) where = "the wait";
                else           where = $sformatf("step %0d", part);
                calibrate($sformatf("R4, %0d ns EN pulse in %s, f(1000) %0.1f MHz", widths[width], where, freq[8] / 1.0e6),
                          .pulse_width(widths[width]), .pulse_part(part));
            end

        // R8 and C3: bank ends
        set_bank(2.41e9 / ratio(15));
        calibrate("R8, f(1111) 2.41 GHz", .expect_err(0));
        set_bank(2.47e9 / ratio(15));
        calibrate("R8, f(1111) 2.47 GHz", .expect_err(1));
        set_bank(2.39e9 / ratio(0));
        calibrate("R8, f(0000) 2.39 GHz");
        set_bank(2.30e9 / ratio(0));
        calibrate("R8, f(0000) 2.30 GHz", .expect_err(1));
        set_bank(2.41e9 / ratio(0));
        freq[1] = 2.380e9;
        calibrate("C3, f(0000) 2.410 GHz, f(0001) 2.380 GHz", .expect_err(0));
        freq[1] = 2.368e9;
        calibrate("C3, f(0000) 2.410 GHz, f(0001) 2.368 GHz", .expect_err(0));
        set_bank(0.0);
        calibrate("no oscillation", .expect_err(1));

        // stalled divider, between windows and halfway through each window
        set_bank(2.45e9);
        calibrate("DIV8 stops after step 1", .stall_edge(FIRST_OPEN + 8),
                  .stall_delay(10.0 + 18.0 * uniform()), .expect_err(1));
        calibrate("DIV8 stops after step 3", .stall_edge(FIRST_OPEN + 2 * STEP_EDGES + 8),
                  .stall_delay(10.0 + 18.0 * uniform()), .expect_err(1));
        for (int step = 1; step <= 4; step++)
            calibrate($sformatf("DIV8 stops halfway through step %0d", step),
                      .stall_edge(FIRST_OPEN + (step - 1) * STEP_EDGES + 4),
                      .stall_delay(1.5 + 18.0 * uniform()), .expect_err(1));

        // CAL_ERR limits met exactly by the last read: 73 at 0001, 77 at 1111
        set_bank(2.41e9 / ratio(0));
        freq[1] = 2.330e9;
        for (int run = 0; run < 4; run++)
            calibrate($sformatf("C3, f(0000) 2.410 GHz, f(0001) 2.330 GHz, run %0d", run), .expect_err(1));
        set_bank(2.465e9 / ratio(15));
        for (int run = 0; run < 4; run++)
            calibrate($sformatf("R8, f(1111) 2.465 GHz, run %0d", run), .expect_err(1));

        // EN phase and synchroniser: EN 0.5 ns after a REF rise waits the longest
        // for edge 1. A first flop that misses edge 1, as when EN rises 0.1 ns before
        // it, costs one more period; with EN 0.5 ns after a rise it bounds the time.
        set_bank(2.45e9);
        calibrate("EN 0.5 ns after a REF rise", .phase(REF_PERIOD - 0.5), .show_done(1));
        calibrate("EN 0.1 ns before a REF rise, first EN flop misses it", .phase(0.1), .sync_miss(1),
                  .show_done(1));
        calibrate("EN 0.5 ns after a REF rise, first EN flop misses the next", .phase(REF_PERIOD - 0.5),
                  .sync_miss(1), .show_done(1));

        // REF at its least high time: the count is read 14.0 ns after the close,
        // with DIV8 at its slowest (2.09 GHz at every code) and across the bank
        ref_high    = 14.0;
        read_margin = 1.0e9;
        for (int mhz = 2250; mhz <= 2600; mhz += 10) begin
            set_bank(mhz * 1.0e6);
            calibrate($sformatf("REF high 14.0 ns, f(1000) %0d MHz", mhz));
        end
        for (int c = 0; c < 16; c++) freq[c] = 2.09e9;
        for (int run = 0; run < 10; run++)
            calibrate($sformatf("REF high 14.0 ns, 2.09 GHz at every code, run %0d", run), .expect_err(1),
                      .show_done(run == 0));
        $display("least time from the count's last change to its read with REF high 14.0 ns: %0.2f ns",
                 read_margin);
        set_bank(2.45e9);
        calibrate("REF high 14.0 ns, EN 0.5 ns after a REF rise, first EN flop misses the next",
                  .phase(REF_PERIOD - 0.5), .sync_miss(1), .show_done(1));
        ref_high = REF_PERIOD / 2;

        // REF faults. A flat bank holds every trial at one frequency, so that the
        // later steps can count 88 too. Stretched by a missing pulse, 2.472 GHz
        // counts 86 or 87, 2.504 GHz 88, 2.70 GHz 95, and a real bank at 2.56 GHz
        // counts 90 in step 1 and under 88 after it.
        for (int step = 1; step <= 4; step++) begin
            for (int index = 0; index < 3; index++) begin
                for (int c = 0; c < 16; c++) freq[c] = flat_hz[index];
                disturb($sformatf("REF pulse missing in step %0d, %0.3f GHz at every code", step, flat_hz[index] / 1.0e9),
                        MISSING_PULSE, step);
            end
            for (int index = 0; index < 3; index++) begin
                set_bank(bank_hz[index]);
                disturb($sformatf("REF pulse missing in step %0d, f(1000) %0.2f GHz", step, bank_hz[index] / 1.0e9),
                        MISSING_PULSE, step);
            end
        end
        for (int step = 1; step <= 4; step++) begin
            set_bank(2.45e9);
            disturb($sformatf("REF held low in step %0d, f(1000) 2.45 GHz", step), HELD_LOW, step);
            disturb($sformatf("REF held high in step %0d, f(1000) 2.45 GHz", step), HELD_HIGH, step);
            for (int c = 0; c < 16; c++) freq[c] = 2.09e9;
            disturb($sformatf("REF held low in step %0d, 2.09 GHz at every code", step), HELD_LOW, step);
            disturb($sformatf("REF held high in step %0d, 2.09 GHz at every code", step), HELD_HIGH, step);
        end
        $display("most DIV8 rises from a REF stop to CAL_ERR: %0d", stop_cycles_most);
        $display("REF fault cases = %0d", ref_fault_cases);
        $display("missing pulses outside REF's stated use = %0d, of which %0d ended off the bank's search results",
                 outside_use, outside_wrong);

        $display("DONE %0.2f to %0.2f ns after the last EN rise over all calibrations", done_least, done_most);
        $display("calibrations = %0d", calibrations);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // hang guard, about twice the cases' simulated time
    initial begin
        #2_000_000;
        $fatal(1, "the bench ran past 2 ms of simulated time");
    end

endmodule

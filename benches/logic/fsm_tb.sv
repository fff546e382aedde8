`timescale 1ns / 1fs

module fsm_tb;

    localparam real REF_PERIOD   = 31.25;    // ns
    localparam real WINDOW       = 250.0;    // ns, eight REF cycles
    localparam real COUNT_HZ     = 32.0e6;   // oscillator frequency of one count
    localparam int  TARGET_COUNT = 75;
    localparam int  HIGH_LIMIT   = 77;
    localparam int  LOW_LIMIT    = 73;
    localparam int  DEAD_LIMIT   = 50;
    localparam int  FIRST_OPEN   = 8;        // REF edge after EN that opens the first window
    localparam int  STEP_EDGES   = 9;
    localparam int  DONE_EDGE    = 45;

    // A count may read the floor or the ceiling of f/32 MHz. The ideal count is
    // widened by 1e-6 either side to cover the 1 fs rounding of the DIV8 edges.
    localparam real TOLERANCE = 1.0e-6;

    // Per-side tank capacitance in fF at codes 0 to 15: drawn tank at tt, 27 C, mid
    // control, from "signoff sim signoff/dill_tank.toml tank"
    real tank_ff [16] = '{776.2, 793.0, 810.5, 826.5, 845.9, 862.6, 879.3, 895.2,
                          915.0, 931.8, 948.5, 964.5, 981.0, 997.8, 1013.7, 1029.7};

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

    always #(REF_PERIOD / 2) ref_clk = !ref_clk;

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

    // CALIBRATION
    // pulse_part 0 puts the EN low pulse in the wait, 1 to 4 in a step. DIV8 stops
    // stall_delay after REF edge stall_edge. expect_err -1 leaves CAL_ERR to the rules.
    task automatic calibrate(string name, real pulse_width = 0.0, int pulse_part = 0,
                             int stall_edge = 0, real stall_delay = 0.0, int expect_err = -1);
        real        part_open, part_close, pulse_at, gap;
        logic [3:0] trial, held, expected;
        logic       held_err;
        int         step, index, low, high, last_low, last_high;
        bit         kept, steady, on_time, must_err, may_err;
        string      decision;

        label = name;
        calibrations++;
        en       = 1'b0;
        stalled  = 1'b0;
        stall_ns = 0.0;
        -> restart;
        repeat (3) @(posedge ref_clk);
        unknown_seen = 1'b0;

        // release at least 0.1 ns from a REF edge, which Icarus would settle as a race
        phase_ns = 0.1 + 31.05 * uniform();
        #(REF_PERIOD - phase_ns) en = 1'b1;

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
    endtask

    // CASES
    int    widths [4] = '{2, 10, 20, 40};   // ns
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

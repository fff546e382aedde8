`timescale 1ns / 1fs

module fsm_reset_tb;

    localparam real REF_PERIOD  = 31.25;    // ns
    localparam real DIV8_PERIOD = 3.3337;   // ns, about 300 MHz and out of step with REF

    logic       ref_clk = 1'b0;
    logic       div8 = 1'b0;
    logic       en;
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

    initial begin
        #1.1;
        forever #(DIV8_PERIOD / 2) div8 = !div8;
    end

    // CHECK
    int unknown_outputs;

    // Each bit is compared on its own, because Icarus 13 gives $isunknown of a
    // concatenation as 1.
    task automatic check_outputs(string moment);
        logic [5:0] outputs;
        int         unknown;
        outputs = {code, done, cal_err};
        unknown = 0;
        for (int index = 0; index < 6; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown++;
        if (unknown > 0)
            $display("FAIL %s: CODE %b DONE %b CAL_ERR %b", moment, code, done, cal_err);
        unknown_outputs += unknown;
    endtask

    // SEQUENCE
    initial begin
        en = 1'b0;
        #1 check_outputs("EN low from time zero, before any clock edge");
        repeat (4) @(posedge ref_clk);
        #1 check_outputs("EN low for four REF cycles");

        #9.3 en = 1'b1;
        repeat (3) @(posedge ref_clk);
        #1 check_outputs("three REF cycles after the release");
        repeat (45) @(posedge ref_clk);
        #1 check_outputs("after DONE");

        // low after DONE, then again in the second step of the next search
        repeat (5) @(posedge ref_clk);
        #4.7 en = 1'b0;
        #1 check_outputs("EN low after DONE");
        #12.2 en = 1'b1;
        repeat (20) @(posedge ref_clk);
        #4.7 en = 1'b0;
        #1 check_outputs("EN low in the second search step");
        repeat (3) @(posedge ref_clk);
        #1 check_outputs("EN low for three REF cycles in mid-search");
        #12.2 en = 1'b1;
        repeat (48) @(posedge ref_clk);
        #1 check_outputs("after DONE of the second search");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule

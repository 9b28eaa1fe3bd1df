// VINTAR sequencer bench around the macro model

`timescale 1ns/1ps

module vintar_seq_tb;

    localparam real PERIOD_NS  = 500.0;
    localparam real V_FINAL    = 0.6;
    localparam real BAND       = 0.02;
    localparam int  MAX_CYCLES = 200000;

    // READY can only follow a settled VOUT when the hold covers start-up and fast-settle.
    // At the 2 MHz bench clock, holds of 0 and 1 assert READY within a few microseconds,
    // long before VOUT settles, so for those only the cycle timing is checked.
    localparam int  SETTLED_HOLD = 60;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b0;
    logic [10:0] fs_cycles = 11'd60;
    logic        pd, fast, ready;
    real         vout_tt, vout_slow;

    int failures = 0;
    int checks = 0;
    int cycle = 0;
    int vout_checks = 0;
    bit report_ready = 1'b1;
    bit checking = 1'b0;

    always #(PERIOD_NS / 2) clk = ~clk;

    vintar_seq dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .fs_cycles (fs_cycles),
        .pd        (pd),
        .fast      (fast),
        .ready     (ready)
    );

    vintar_macro_model #(.SLOW_COLD(1'b0)) model_tt (
        .clk (clk), .pd (pd), .fast (fast), .vout (vout_tt)
    );

    vintar_macro_model #(.SLOW_COLD(1'b1)) model_slow (
        .clk (clk), .pd (pd), .fast (fast), .vout (vout_slow)
    );

    // Expected outputs, from the specified behaviour rather than the RTL's states: en passes
    // two flops, and everything follows from how many edges in a row have seen the
    // synchronised request high. The hold is taken on the first of them.
    logic en_seen_1, en_seen_2, synced;
    int   run_cycles = 0;
    int   hold = 1;
    logic exp_pd = 1'b1, exp_fast = 1'b0, exp_ready = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_seen_1 = 1'b0;
            en_seen_2 = 1'b0;
            run_cycles = 0;
        end else begin
            synced = en_seen_2;
            en_seen_2 = en_seen_1;
            en_seen_1 = en;
            if (synced) begin
                run_cycles = run_cycles + 1;
                if (run_cycles == 1)
                    hold = (fs_cycles == 0) ? 1 : int'(fs_cycles);
            end else begin
                run_cycles = 0;
            end
        end
        exp_pd = (run_cycles == 0);
        exp_fast = (run_cycles >= 1) && (run_cycles <= hold);
        exp_ready = (run_cycles >= hold + hold / 2 + 2);
    end

    // count one check
    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("FAIL cycle %0d: %s", cycle, what);
        end
    endtask

    task automatic check_outputs(input string where);
        check(pd === exp_pd, $sformatf("%s: pd %b, expected %b (run %0d, hold %0d)", where, pd, exp_pd, run_cycles, hold));
        check(fast === exp_fast, $sformatf("%s: fast %b, expected %b (run %0d, hold %0d)", where, fast, exp_fast, run_cycles, hold));
        check(ready === exp_ready, $sformatf("%s: ready %b, expected %b (run %0d, hold %0d)", where, ready, exp_ready, run_cycles, hold));
    endtask

    function automatic bit in_band(input real v);
        return (v >= V_FINAL * (1.0 - BAND)) && (v <= V_FINAL * (1.0 + BAND));
    endfunction

    // Compare every cycle, 100 ns after the rising edge, when outputs, expectations and
    // the models have all moved.
    always @(posedge clk) begin
        cycle = cycle + 1;
        if (cycle > MAX_CYCLES) begin
            $display("bench stopped after %0d cycles", MAX_CYCLES);
            failures = failures + 1;
            finish;
        end
        #100;
        if (checking) begin
            check_outputs("clocked");
            if (ready === 1'b1 && hold >= SETTLED_HOLD) begin
                vout_checks = vout_checks + 2;
                check(in_band(vout_tt), $sformatf("READY with VOUT %.4f V (tt)", vout_tt));
                check(in_band(vout_slow), $sformatf("READY with VOUT %.4f V (slow_cold)", vout_slow));
            end
        end
    end

    // drive inputs just after the falling edge
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // wait on the expected outputs, so that a wrong sequencer cannot hang the bench
    task automatic wait_run(input int target);
        int waited = 0;
        while (run_cycles < target && waited < 5000) begin
            @(negedge clk);
            waited = waited + 1;
        end
        check(run_cycles >= target, $sformatf("request reached run %0d, wanted %0d", run_cycles, target));
    endtask

    // The hold is known only once the request has been sampled.
    task automatic wait_ready;
        if (run_cycles == 0)
            wait_run(1);
        wait_run(hold + hold / 2 + 2);
    endtask

    task automatic request(input int cycles_held);
        fs_cycles = cycles_held[10:0];
        en = 1'b1;
    endtask

    // drop the request and wait until the sequencer is back in OFF
    task automatic release_request;
        en = 1'b0;
        cycles(4);
    endtask

    // Assert rst_n between clock edges, check that the outputs clear at once, and release
    // it a few cycles later with en left as it was.
    task automatic pulse_reset(input string where);
        #50;
        rst_n = 1'b0;
        #1;
        check(pd === 1'b1 && fast === 1'b0 && ready === 1'b0,
              $sformatf("%s: reset gave pd %b fast %b ready %b", where, pd, fast, ready));
        cycles(3);
        #50;
        rst_n = 1'b1;
        cycles(1);
    endtask

    // report VOUT of both models when READY rises
    real error_tt, error_slow;
    always @(posedge ready) begin
        #100;
        if (report_ready) begin
        error_tt = 100.0 * (vout_tt / V_FINAL - 1.0);
        error_slow = 100.0 * (vout_slow / V_FINAL - 1.0);
            $display("  READY after a hold of %0d: VOUT %+.3f %% (tt), %+.3f %% (slow_cold)", hold, error_tt, error_slow);
        end
    end

    task automatic finish;
        $display("VOUT checks while READY: %0d", vout_checks);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    endtask

    int seed = 20261;
    int holds [4] = '{0, 1, 60, 2047};
    int steps;

    initial begin
        // reset from power-up
        $display("reset at power-up");
        #100;
        rst_n = 1'b0;
        #1;
        checking = 1'b1;
        check(pd === 1'b1 && fast === 1'b0 && ready === 1'b0, "reset at power-up");
        cycles(4);
        rst_n = 1'b1;
        cycles(4);

        // each hold, from request to READY and back to OFF
        for (int index = 0; index < 4; index++) begin
            $display("hold %0d", holds[index]);
            request(holds[index]);
            wait_ready;
            cycles(40);
            release_request;
        end

        // en dropped in OFF: one sampled cycle, then a pulse between two edges
        $display("en dropped in OFF");
        request(60);
        cycles(1);
        release_request;
        cycles(4);
        #50;
        en = 1'b1;
        #100;
        en = 1'b0;
        cycles(6);

        $display("en dropped in SETTLE");
        request(60);
        wait_run(20);
        release_request;
        request(60);
        wait_run(58);
        release_request;

        $display("en dropped in TAIL");
        request(60);
        wait_run(59);
        release_request;
        request(60);
        wait_run(70);
        release_request;

        $display("en dropped in READY");
        request(60);
        wait_ready;
        cycles(3);
        release_request;

        $display("en low for one edge, then requested again");
        request(24);
        wait_run(10);
        en = 1'b0;
        cycles(1);
        en = 1'b1;
        cycles(6);
        wait_ready;
        release_request;

        // rst_n in each state, with en held high through it
        $display("rst_n in OFF");
        pulse_reset("OFF idle");
        request(60);
        cycles(1);
        pulse_reset("OFF requested");
        wait_ready;
        release_request;

        $display("rst_n in SETTLE");
        request(60);
        wait_run(20);
        fs_cycles = 11'd30;
        pulse_reset("SETTLE");
        wait_run(1);
        check(hold == 30, "the request after reset took the new hold");
        wait_ready;
        release_request;

        $display("rst_n in TAIL");
        request(60);
        wait_run(75);
        pulse_reset("TAIL");
        wait_ready;
        release_request;

        $display("rst_n in READY");
        request(60);
        wait_ready;
        cycles(5);
        pulse_reset("READY");
        wait_ready;
        release_request;

        // fs_cycles moved while a request runs must not move its hold
        $display("fs_cycles changed while a request runs");
        request(60);
        wait_run(1);
        fs_cycles = 11'd5;
        wait_run(30);
        fs_cycles = 11'd2047;
        wait_run(65);
        fs_cycles = 11'd0;
        wait_ready;
        fs_cycles = 11'd100;
        cycles(5);
        check(hold == 60, "hold kept through changes of fs_cycles");
        release_request;

        // fs_cycles is taken on the edge that first sees the synchronised request
        $display("fs_cycles changed just before it is sampled");
        request(60);
        cycles(2);
        fs_cycles = 11'd12;
        wait_run(1);
        check(hold == 12, "hold sampled as the request leaves OFF");
        wait_ready;
        release_request;

        // seeded random requests, holds and resets
        $display("random requests");
        report_ready = 1'b0;
        for (steps = 0; steps < 4000; steps++) begin
            @(negedge clk);
            if ($unsigned($random(seed)) % 16 == 0)
                en = ~en;
            if ($unsigned($random(seed)) % 24 == 0)
                fs_cycles = $unsigned($random(seed)) % 12;
            if ($unsigned($random(seed)) % 500 == 0)
                pulse_reset("random");
        end
        release_request;

        finish;
    end

endmodule

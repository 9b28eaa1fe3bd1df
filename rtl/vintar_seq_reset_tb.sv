// VINTAR sequencer reset test

`timescale 1ns/1ps

module vintar_seq_reset_tb;

    localparam real PERIOD_NS = 500.0;

    logic        clk;
    logic        rst_n;
    logic        en;
    logic [10:0] fs_cycles;
    logic        pd, fast, ready;

    int x_outputs = 0;
    int samples = 0;

    vintar_seq dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .fs_cycles (fs_cycles),
        .pd        (pd),
        .fast      (fast),
        .ready     (ready)
    );

    // count each output that is x or z
    task automatic sample(input string where);
        samples = samples + 3;
        if ($isunknown(pd)) begin
            x_outputs = x_outputs + 1;
            $display("unknown pd %b: %s", pd, where);
        end
        if ($isunknown(fast)) begin
            x_outputs = x_outputs + 1;
            $display("unknown fast %b: %s", fast, where);
        end
        if ($isunknown(ready)) begin
            x_outputs = x_outputs + 1;
            $display("unknown ready %b: %s", ready, where);
        end
    endtask

    initial begin
        // start with every input unknown or floating
        clk = 1'bx;
        rst_n = 1'bx;
        en = 1'bx;
        fs_cycles = 11'bz;
        #300;

        // Assert reset before any clock edge, so that no clocked path can clear an output
        // that the reset leaves out.
        $display("reset asserted with clk, en and fs_cycles unknown");
        rst_n = 1'b0;
        #1;
        sample("at reset");

        // start the clock inside reset
        fs_cycles = 11'bx;
        #(PERIOD_NS / 4);
        clk = 1'b0;
        repeat (4) begin
            #(PERIOD_NS / 2) clk = 1'b1;
            #1 sample("in reset, clocked");
            #(PERIOD_NS / 2 - 1) clk = 1'b0;
        end

        // release with en low and fs_cycles still unknown
        en = 1'b0;
        #(PERIOD_NS / 4);
        rst_n = 1'b1;
        $display("reset released with en low and fs_cycles unknown");
        repeat (32) begin
            #(PERIOD_NS / 4) clk = 1'b1;
            #1 sample("after reset");
            #(PERIOD_NS / 2 - 1) clk = 1'b0;
            #(PERIOD_NS / 4);
        end

        $display("output samples: %0d", samples);
        $display("x_outputs = %0d", x_outputs);
        $finish(0);
    end

endmodule

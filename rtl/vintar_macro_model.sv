// VINTAR macro model for the logic bench

// Discrete-time settling of VOUT after a wake-up, one exact exponential step a clock cycle,
// from the law of the detector's Verilog-A model. Not synthesised.
module vintar_macro_model #(
    parameter bit  SLOW_COLD  = 1'b0,
    parameter real CLK_PERIOD = 500e-9,
    parameter real V_FINAL    = 0.6
) (
    input  logic clk,
    input  logic pd,
    input  logic fast,
    output real  vout
);

    // Time constants at tt and slow_cold, to be replaced by those that the model bench
    // measures. tau and tau_fast are the architecture's (averager and wake-up budget) and the
    // design review's (R1). t_start (reference start-up), t_join (the averager's graded join)
    // and tau_post (post-filter pole) are estimates that no bench has measured yet.
    localparam real TAU      = SLOW_COLD ? 48e-6  : 40e-6;
    localparam real TAU_FAST = SLOW_COLD ? 6e-6   : 5e-6;
    localparam real T_START  = SLOW_COLD ? 3.2e-6 : 1.2e-6;
    localparam real T_JOIN   = 2e-6;
    localparam real TAU_POST = 1.9e-6;

    real w;          // mean square on the averager, V^2
    real join_left;  // share of the join still to go, 1 while FAST is high
    real t_on;       // time since PD fell
    real y;

    real active;
    real tau_eff;

    initial begin
        w = 0.0;
        join_left = 1.0;
        t_on = 0.0;
        vout = 0.0;
    end

    // The DUT's outputs change on this edge by nonblocking assignment, so pd and fast read
    // here are the levels that held over the cycle just ended.
    always @(posedge clk) begin
        if (pd !== 1'b0) begin
            w = 0.0;
            join_left = 1.0;
            t_on = 0.0;
            vout = 0.0;
        end else begin
            // hold everything still through the reference's start-up
            active = t_on + CLK_PERIOD - T_START;
            if (active > CLK_PERIOD)
                active = CLK_PERIOD;
            if (active < 0.0)
                active = 0.0;
            t_on = t_on + CLK_PERIOD;

            // average the square with the time constant of this cycle
            tau_eff = TAU + (TAU_FAST - TAU) * join_left;
            w = V_FINAL * V_FINAL + (w - V_FINAL * V_FINAL) * $exp(-2.0 * active / tau_eff);
            if (fast !== 1'b1)
                join_left = join_left * $exp(-CLK_PERIOD / T_JOIN);
            else
                join_left = 1.0;

            // root, then the post-filter pole
            y = $sqrt(w);
            vout = y + (vout - y) * $exp(-active / TAU_POST);
        end
    end

endmodule

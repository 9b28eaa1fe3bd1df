// VINTAR wake-up sequencer

module vintar_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [10:0] fs_cycles,
    output logic        pd,
    output logic        fast,
    output logic        ready
);

    typedef enum logic [1:0] {
        OFF    = 2'd0,
        SETTLE = 2'd1,
        TAIL   = 2'd2,
        READY  = 2'd3
    } state_t;

    state_t      state;
    logic        en_meta;
    logic        en_sync;
    logic [10:0] count;
    logic [10:0] hold;
    logic [10:0] hold_request;

    // synchronise the request
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // take a hold of 0 as 1
    assign hold_request = (fs_cycles == 11'd0) ? 11'd1 : fs_cycles;

    // Fast-settle runs for the hold, then a tail of half the hold lets the ripple frozen
    // at the release decay before READY is asserted. The hold is sampled once, as the
    // request leaves OFF, so that fs_cycles may change while a request runs.
    // The run branch is taken only on a known high en_sync, so that an unknown request
    // leaves the simulated sequencer in OFF.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            count <= 11'd0;
            hold  <= 11'd0;
            pd    <= 1'b1;
            fast  <= 1'b0;
            ready <= 1'b0;
        end else if (en_sync) begin
            case (state)
                OFF: begin
                    state <= SETTLE;
                    hold  <= hold_request;
                    count <= hold_request - 11'd1;
                    pd    <= 1'b0;
                    fast  <= 1'b1;
                end
                SETTLE: begin
                    if (count == 11'd0) begin
                        state <= TAIL;
                        count <= hold >> 1;
                        fast  <= 1'b0;
                    end else begin
                        count <= count - 11'd1;
                    end
                end
                TAIL: begin
                    if (count == 11'd0) begin
                        state <= READY;
                        ready <= 1'b1;
                    end else begin
                        count <= count - 11'd1;
                    end
                end
                default: begin
                    state <= READY;
                    ready <= 1'b1;
                end
            endcase
        end else begin
            state <= OFF;
            count <= 11'd0;
            pd    <= 1'b1;
            fast  <= 1'b0;
            ready <= 1'b0;
        end
    end

endmodule

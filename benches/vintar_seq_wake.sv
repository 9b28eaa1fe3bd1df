// Wake-up bench wrapper: the sequencer with the bench's 60-cycle hold and its 2 MHz clock

// ngspice may reject an analog step after Icarus has advanced; its shim tolerates a step
// back of one tick of the time precision, so the bench's largest step is one tick (10 ns).
`timescale 10ns/10ns

module vintar_seq_wake (
    input  logic rst_n,
    input  logic en,
    output logic pd,
    output logic fast,
    output logic ready
);

    logic clk = 1'b0;

    // Run the bench clock in the logic simulator, because every clock edge that crosses
    // into ngspice through a bridge costs the analog solver a burst of short steps.
    always #25 clk = ~clk;

    vintar_seq sequencer (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .fs_cycles (11'd60),
        .pd        (pd),
        .fast      (fast),
        .ready     (ready)
    );

endmodule

// Wake-up bench wrapper: the sequencer with the bench's 60-cycle hold

// ngspice may reject an analog step after Icarus has advanced; its shim tolerates a step
// back of one tick of the time precision, so the precision is longer than the bench's
// largest step (20 ns at 500 kHz).
`timescale 100ns/100ns

module vintar_seq_wake (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic pd,
    output logic fast,
    output logic ready
);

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

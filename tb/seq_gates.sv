`timescale 1ns / 1ps

// The synthesised sequencer, renamed sm_seq_gates by the bench script, behind 0.1 ns of
// clock-to-output delay. The kit's flops switch in the same time step as the clock edge, so
// without it the model could read READY after the edge's own update, which the RTL's
// nonblocking assignments never allow.

module sm_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic SLEEP,
    output logic READY,
    output logic ASLEEP,
    output logic ISO,
    output logic HDR_OFF
);

    wire ready, asleep, iso, hdr_off;

    sm_seq_gates gates (
        .CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP),
        .READY(ready), .ASLEEP(asleep), .ISO(iso), .HDR_OFF(hdr_off)
    );

    assign #0.1 READY = ready;
    assign #0.1 ASLEEP = asleep;
    assign #0.1 ISO = iso;
    assign #0.1 HDR_OFF = hdr_off;

endmodule

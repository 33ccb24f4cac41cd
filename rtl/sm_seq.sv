// Power-down sequencer of the Smiora macro. Entry is sampled on rising edges:
// E0 drops READY, ISO rises at the falling edge after E1, and E2 switches the
// header off and raises ASLEEP. Wake-up is sampled on falling edges: R0 releases
// the header and raises READY, and the next rising edge (R1) drops ISO and
// accepts the first access. A request withdrawn at E1 raises READY there with ISO
// never raised, and one withdrawn at E2 raises READY and drops ISO at E2, so the
// header never switches and the next rising edge accepts an access.

module sm_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic SLEEP,
    output logic READY,
    output logic ASLEEP,
    output logic ISO,
    output logic HDR_OFF
);

    // Rising-edge state, one flop per output term:
    //   state    ready hold off handoff
    //   active     1    0    0     0
    //   drain      0    0    0     0    after E0
    //   isolate    0    1    0     0    after E1
    //   off        0    1    1     1    after E2, and after reset
    //   woken      1    0    0     1    after R1, until the next rising edge
    logic rise_ready, rise_hold, rise_off, rise_handoff;

    // Falling-edge state
    logic fall_hold, fall_wake;

    localparam logic [3:0] Active  = 4'b1000;
    localparam logic [3:0] Drain   = 4'b0000;
    localparam logic [3:0] Isolate = 4'b0100;
    localparam logic [3:0] Off     = 4'b0111;
    localparam logic [3:0] Woken   = 4'b1001;

    // Entry and the end of wake-up
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            {rise_ready, rise_hold, rise_off, rise_handoff} <= Off;
        else if (rise_off) begin
            if (fall_wake)
                {rise_ready, rise_hold, rise_off, rise_handoff} <= SLEEP ? Drain : Woken;
        end else if (!SLEEP)
            {rise_ready, rise_hold, rise_off, rise_handoff} <= Active;
        else if (rise_ready)
            {rise_ready, rise_hold, rise_off, rise_handoff} <= Drain;
        else if (!rise_hold)
            {rise_ready, rise_hold, rise_off, rise_handoff} <= Isolate;
        else
            {rise_ready, rise_hold, rise_off, rise_handoff} <= Off;
    end

    // ISO follow-up and the wake request
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            fall_hold <= 1'b1;
            fall_wake <= 1'b0;
        end else begin
            fall_hold <= rise_hold;
            fall_wake <= rise_off && (fall_wake || !SLEEP);
        end
    end

    // Each output gate has one rising-edge and one falling-edge input in play,
    // so only one input moves at any edge and the header and clamps see no glitch.
    // Reset moves every input toward the asleep value except the READY hand-off
    // term, so READY can show a runt if RST_N falls in the half cycle after an R1
    // that was also E0.
    sm_seq_header_drive header_drive (.off(rise_off), .wake(fall_wake), .header_off(HDR_OFF));
    assign ASLEEP  = rise_off && !fall_wake;
    assign ISO     = rise_hold && fall_hold;
    assign READY   = rise_ready || (rise_handoff && fall_wake);

endmodule

// HDR_OFF's gate and driver, kept apart from ASLEEP's gates so that they can be sized for the
// macro's load. Synthesis puts rtl/sm_seq_header_drive_sg13g2.v in its place.
module sm_seq_header_drive (
    input  logic off,
    input  logic wake,
    output logic header_off
);

    assign header_off = off && !wake;

endmodule

`timescale 1ns / 1fs

// Real-number model of the Smiora macro, with the ports of the transistor macro. An access is
// accepted at a rising edge where EN and READY are high, a write stores D at that edge, and a
// read drives each Q bit that changes after the delay of the stages that move it. The handshake
// is the sequencer's own RTL, the words survive power-down because the array stays on VDD, and
// Q is held low while ISO clamps it.

module smiora_model #(
    // Clock and decode to RWL at 50 %, and the same at the edge R1, where RWL waits for ISO
    parameter real t_decode_ns = 1.0,
    parameter real t_decode_wake_ns = 1.3,

    // Read bitline: cell read current into its capacitance, against the keeper
    parameter real vdd_v = 1.2,
    parameter real c_rbl_ff = 25.0,
    parameter real i_cell_ua = 19.0,
    parameter real i_keeper_ua = 1.9,
    parameter real v_trip_v = 0.78,

    // Sense inverter from the RBL trip to SO, the latch enable, and the Q stage from the
    // later of SO and the latch opening (a 0) or from the latch opening alone (a 1)
    parameter real t_sense_ns = 0.1,
    parameter real t_len_ns = 0.8,
    parameter real t_q_fall_ns = 0.3,
    parameter real t_q_rise_ns = 0.3
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        SLEEP,
    output logic        READY,
    output logic        ASLEEP,
    input  logic        RST_N
);

    logic iso, hdr_off;

    sm_seq sequencer (
        .CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP),
        .READY(READY), .ASLEEP(ASLEEP), .ISO(iso), .HDR_OFF(hdr_off)
    );

    // Read bitline discharge from VDD to the sense trip
    function automatic real rbl_discharge_ns();
        return c_rbl_ff * (vdd_v - v_trip_v) / (i_cell_ua - i_keeper_ua);
    endfunction

    // Clock edge to Q for a bit that falls (reads 0) or rises (reads 1)
    function automatic real fall_ns(input real decode_ns);
        real sense_out_ns;
        sense_out_ns = decode_ns + rbl_discharge_ns() + t_sense_ns;
        return (sense_out_ns > t_len_ns ? sense_out_ns : t_len_ns) + t_q_fall_ns;
    endfunction

    function automatic real rise_ns();
        return t_len_ns + t_q_rise_ns;
    endfunction

    logic [15:0] memory [16];
    logic [15:0] q_value, q_latched;
    int          reads = 0, clamps = 0;
    real         decode_ns;
    real         q_fall_ns, q_rise_ns;

    // A bit of a read arrives at the Q latch as {read number, clamps so far, value}. The read
    // number makes every arrival an event, and the clamp count drops a read that ISO overtook.
    logic [64:0] arrival [16];

    initial begin
        q_value = '0;
        q_latched = '0;
        if (i_cell_ua <= i_keeper_ua)
            $fatal(1, "smiora_model: the keeper (%g uA) holds the read current (%g uA)",
                   i_keeper_ua, i_cell_ua);
    end

    // Accesses. READY and ISO are read before the edge's own flop updates land.
    always @(posedge CLK) begin
        if (EN === 1'b1 && READY === 1'b1) begin
            if (WE === 1'b1) begin
                memory[A] <= D;
            end else if (WE === 1'b0) begin
                decode_ns = iso ? t_decode_wake_ns : t_decode_ns;
                q_fall_ns = fall_ns(decode_ns);
                q_rise_ns = rise_ns();
                reads++;
                for (int bit_index = 0; bit_index < 16; bit_index++) begin
                    if (memory[A][bit_index] !== q_value[bit_index])
                        arrival[bit_index] <= #(memory[A][bit_index] ? q_rise_ns : q_fall_ns)
                                              {reads[31:0], clamps[31:0], memory[A][bit_index]};
                end
                q_value = memory[A];
            end else begin
                q_latched = 'x;
            end
        end
    end

    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : q_bits
        always @(arrival[bit_index])
            if (arrival[bit_index][32:1] == clamps[31:0])
                q_latched[bit_index] = arrival[bit_index][0];
    end

    // ISO clamps Q low and resets the sense latches, so the first read after wake-up starts
    // from 0
    always @(posedge iso) begin
        clamps++;
        q_latched = '0;
        q_value = '0;
    end

    assign Q = iso ? '0 : q_latched;

endmodule

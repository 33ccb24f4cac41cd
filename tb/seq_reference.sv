`timescale 1ns / 1ps

// Expected power-down handshake of the macro, kept by the testbench. It follows the entry
// and wake-up tables of the architecture: entry is sampled on rising edges (E0, E1, E2) and
// wake-up on falling edges (R0), with R1 the rising edge after R0. A request withdrawn at E1
// or E2 returns to active at that edge, so the header never switches.

module seq_reference (
    input  logic CLK,
    input  logic RST_N,
    input  logic SLEEP,
    output logic ready,
    output logic asleep,
    output logic iso,
    output logic hdr_off
);

    // Isolate is the half cycle after E1 before ISO rises
    typedef enum logic [2:0] {Active, Drain, Isolate, Isolated, Off, Waking} phase_t;
    phase_t phase;

    // Handshake events, counted for the reports
    int power_downs = 0;
    int wake_ups = 0;
    int withdrawn_e1 = 0;
    int withdrawn_e2 = 0;

    always @(posedge CLK or negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            phase <= Off;
        end else if (CLK) begin
            case (phase)
                Active: if (SLEEP) phase <= Drain;

                Drain: begin
                    if (SLEEP) begin
                        phase <= Isolate;
                    end else begin
                        phase <= Active;
                        withdrawn_e1++;
                    end
                end

                Isolate, Isolated: begin
                    if (SLEEP) begin
                        phase <= Off;
                        power_downs++;
                    end else begin
                        phase <= Active;
                        withdrawn_e2++;
                    end
                end

                // An R1 that samples SLEEP high is also E0
                Waking: begin
                    if (SLEEP) phase <= Drain;
                    else phase <= Active;
                    wake_ups++;
                end

                default: ;
            endcase
        end else begin
            case (phase)
                Isolate: phase <= Isolated;
                Off:     if (!SLEEP) phase <= Waking;
                default: ;
            endcase
        end
    end

    assign ready   = phase == Active || phase == Waking;
    assign iso     = phase == Isolated || phase == Off || phase == Waking;
    assign hdr_off = phase == Off;
    assign asleep  = phase == Off;

endmodule

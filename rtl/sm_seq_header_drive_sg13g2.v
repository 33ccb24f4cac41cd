// HDR_OFF's gate and driver on sg13g2_stdcell, read by scripts/synth_seq.tcl over the RTL's
// sm_seq_header_drive. HDR_OFF carries about 110 fF of the macro (flow/sm_seq/constraint.sdc)
// and must settle within 1 ns of either clock edge at the slow corner, clock tree included, so
// the gate sits right behind the state flops and a buf_8 drives the load.

module sm_seq_header_drive (off, wake, header_off);
    input off;
    input wake;
    output header_off;

    wire header_off_pre;

    // The off flop resets to one and is stored inverted, so ~off is its own output
    sg13g2_nor2_2 gate (.A(wake), .B(~off), .Y(header_off_pre));
    sg13g2_buf_8 drive (.A(header_off_pre), .X(header_off));

endmodule

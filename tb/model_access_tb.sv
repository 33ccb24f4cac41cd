`timescale 1ns / 1fs

// Read access of the model on the access bench's sequence: wake-up, a read of 0xFFFF from
// row 14, then the measured read of 0x0000 from row 15. The bench prints the time from that
// rising edge to Q's last change.

module model_access_tb #(
    parameter real t_decode_ns = 1.0,
    parameter real t_decode_wake_ns = 1.3,
    parameter real vdd_v = 1.2,
    parameter real c_rbl_ff = 25.0,
    parameter real i_cell_ua = 19.0,
    parameter real i_keeper_ua = 1.9,
    parameter real v_trip_v = 0.78,
    parameter real t_sense_ns = 0.1,
    parameter real t_len_ns = 0.8,
    parameter real t_q_fall_ns = 0.3,
    parameter real t_q_rise_ns = 0.3
);

    localparam real Period = 10.0;

    logic        clk = 1'b0, en = 1'b0, we = 1'b0, sleep = 1'b1, rst_n = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] data = '0;
    logic [15:0] q;
    logic        ready, asleep;
    real         edge_ns = 0.0, last_change_ns = -1.0;
    int          changes = 0;

    smiora_model #(
        .t_decode_ns(t_decode_ns), .t_decode_wake_ns(t_decode_wake_ns), .vdd_v(vdd_v),
        .c_rbl_ff(c_rbl_ff), .i_cell_ua(i_cell_ua), .i_keeper_ua(i_keeper_ua),
        .v_trip_v(v_trip_v), .t_sense_ns(t_sense_ns), .t_len_ns(t_len_ns),
        .t_q_fall_ns(t_q_fall_ns), .t_q_rise_ns(t_q_rise_ns)
    ) dut (
        .CLK(clk), .EN(en), .WE(we), .A(address), .D(data), .Q(q),
        .SLEEP(sleep), .READY(ready), .ASLEEP(asleep), .RST_N(rst_n)
    );

    always #(Period / 2) clk = ~clk;

    // Inputs move 1 ns after the rising edge, as from the user's flip-flops
    task automatic present(input logic enable, input logic write, input logic [3:0] row,
                           input logic [15:0] word);
        @(posedge clk);
        #1.0;
        en = enable;
        we = write;
        address = row;
        data = word;
    endtask

    always @(q) begin
        if ($realtime > edge_ns && edge_ns > 0.0) begin
            last_change_ns = $realtime;
            changes++;
        end
    end

    initial begin
        #6.0 rst_n = 1'b1;
        sleep = 1'b0;

        // wait for READY, then fill rows 14 and 15
        wait (ready === 1'b1);
        present(1'b1, 1'b1, 4'd14, 16'hFFFF);
        present(1'b1, 1'b1, 4'd15, 16'h0000);
        present(1'b1, 1'b0, 4'd14, 16'h0000);
        present(1'b1, 1'b0, 4'd15, 16'h0000);

        // the measured read is accepted at the next edge
        @(posedge clk);
        edge_ns = $realtime;
        #1.0;
        en = 1'b0;
        #(Period - 1.0);
        if (q !== 16'h0000 || changes == 0) begin
            $display("model_access_tb: error: Q = %h after the read of row 15, expected 0000 (%0d changes)",
                     q, changes);
            $fatal(1);
        end
        $display("tca_model_ns = %.6f", last_change_ns - edge_ns);
        $finish;
    end

    initial begin
        #500.0;
        $display("model_access_tb: error: time-out before the measured read");
        $fatal(1);
    end

endmodule

`timescale 1ns / 1ps

// Reset test: from power-up with every flop unknown, one reset and release, then a wake-up,
// accesses and a power-down with every output checked for unknown values. The variant sets
// the clock during the reset and the SLEEP level at its release:
//   0  clock running, SLEEP high
//   1  clock running, SLEEP low
//   2  clock held low, SLEEP high
//   3  clock held high, SLEEP low (the first edge after the release is a falling edge)

module seq_reset;

    seq_harness h ();

    int   variant;
    logic sleep;

    // A test that starts from known flops proves nothing about reset
    task automatic expect_unknown();
        if (h.dut.sequencer.READY !== 1'bx || h.dut.sequencer.ASLEEP !== 1'bx
                || h.dut.sequencer.ISO !== 1'bx || h.dut.sequencer.HDR_OFF !== 1'bx)
            h.bench_error($sformatf("outputs before reset are %b%b%b%b (READY ASLEEP ISO HDR_OFF), not unknown",
                                    h.dut.sequencer.READY, h.dut.sequencer.ASLEEP,
                                    h.dut.sequencer.ISO, h.dut.sequencer.HDR_OFF));
    endtask

    // RST_N low and high again while the clock stays at its level, checks on from the assertion
    task automatic reset_with_clock_held();
        h.hold_clock(1);
        h.RST_N = 1'b0;
        h.checking = 1'b1;
        h.hold_clock(2);
        h.RST_N = 1'b1;
        h.hold_clock(2);
    endtask

    initial begin
        #10us;
        $display("watchdog: the reset test did not finish within 10 us");
        $fatal(1);
    end

    initial begin
        if (!$value$plusargs("variant=%d", variant) || variant < 0 || variant > 3) begin
            h.bench_error("no variant 0 to 3 given (+variant=N)");
            h.report();
            $finish;
        end
        sleep = variant == 1 || variant == 3 ? 1'b0 : 1'b1;
        h.present(sleep, 1'b0, 1'b0, 4'd0, 16'h0000);

        // Before any clock edge, since the RTL's if statements turn unknown flops known
        h.advance(6.5);
        expect_unknown();

        case (variant)
            0, 1: begin
                h.start_case($sformatf("reset with the clock running, SLEEP %b", sleep));
                h.second_half();
                h.clock_cycle();
                h.schedule_reset(3.3);
                h.first_half();
                h.checking = 1'b1;
                h.second_half();
                h.idle(sleep, 1);
                h.schedule_release(3.0);
                h.idle(sleep, 2);
            end

            2: begin
                h.start_case("reset with the clock held low, SLEEP 1");
                reset_with_clock_held();
                h.second_half();
                h.idle(sleep, 2);
            end

            3: begin
                h.start_case("reset with the clock held high, SLEEP 0");
                h.second_half();
                reset_with_clock_held();
                h.clock_cycle();
                h.idle(sleep, 1);
            end
        endcase

        h.start_case("accesses and a power-down after the reset");
        h.write(1'b0, 4'd0, 16'h5A3C);
        h.write(1'b0, 4'd1, 16'hC3A5);
        h.read(1'b0, 4'd0);
        h.read(1'b0, 4'd1);
        h.idle(1'b1, 4);
        h.read(1'b0, 4'd0);
        h.read(1'b0, 4'd1);
        h.idle(1'b0, 1);

        h.report();
        $finish;
    end

endmodule

`timescale 1ns / 1ps

// Directed testbench of the power-down handshake and the model's data

module seqbench;

    seq_harness h ();

    localparam real FallEdge = 5.0;

    // Distinct nonzero words: the top nibble is the address
    function automatic logic [15:0] pattern(input logic [3:0] word, input logic [3:0] round);
        return {word, ~word, word ^ round, word + round + 4'd9};
    endfunction

    task automatic fill(input logic [3:0] round);
        for (int word = 0; word < 16; word++)
            h.write(1'b0, word[3:0], pattern(word[3:0], round));
    endtask

    // Hold RST_N low for two cycles, release it 2 ns after an input change and stay in reset's
    // asleep state for a cycle unless SLEEP is low
    task automatic hold_and_release(input logic sleep);
        h.idle(sleep, 2);
        h.schedule_release(3.0);
        h.idle(sleep, 1);
    endtask

    initial begin
        #200us;
        $display("watchdog: the bench did not finish within 200 us");
        $fatal(1);
    end

    initial begin
        h.checking = 1'b1;

        // Start-up

        h.start_case("reset at power-up");
        h.schedule_reset(FallEdge + 1.5);
        h.second_half();
        hold_and_release(1'b1);
        h.idle(1'b1, 2);

        h.start_case("first wake-up, write at R1");
        fill(4'd0);
        h.read_back();

        // Entry and wake-up with an access at every edge. The first rising edge that samples
        // SLEEP high is E0, and R0 falls in the cycle whose inputs first drop SLEEP.

        h.start_case("entry and wake-up, read at E0 and R1");
        h.read(1'b0, 4'd2);
        h.read(1'b1, 4'd4);
        h.write(1'b1, 4'd7, pattern(4'd7, 4'd1));
        h.read(1'b1, 4'd9);
        h.idle(1'b1, 3);
        h.write(1'b1, 4'd11, pattern(4'd11, 4'd1));
        h.read(1'b0, 4'd13);
        h.write(1'b0, 4'd7, pattern(4'd7, 4'd2));
        h.read_back();

        h.start_case("entry and wake-up, write at E0 and R1");
        h.read(1'b0, 4'd3);
        h.write(1'b1, 4'd5, pattern(4'd5, 4'd1));
        h.read(1'b1, 4'd6);
        h.write(1'b1, 4'd8, pattern(4'd8, 4'd1));
        h.idle(1'b1, 2);
        h.read(1'b1, 4'd10);
        h.write(1'b0, 4'd12, pattern(4'd12, 4'd1));
        h.read(1'b0, 4'd5);
        h.read_back();

        // SLEEP from a falling-edge flop: entry sampled at the next rising edge, and a release
        // just after a falling edge waits a whole cycle for R0

        h.start_case("SLEEP rising and falling just after a falling edge");
        h.present(1'b0, 1'b1, 1'b1, 4'd14, pattern(4'd14, 4'd3));
        h.schedule_sleep(FallEdge + 0.5, 1'b1);
        h.clock_cycle();
        h.idle(1'b1, 4);
        h.present(1'b1, 1'b1, 1'b0, 4'd1, 16'h0000);
        h.schedule_sleep(FallEdge + 0.5, 1'b0);
        h.clock_cycle();
        h.write(1'b0, 4'd2, pattern(4'd2, 4'd3));
        h.read_back();

        // Withdrawn requests

        h.start_case("SLEEP high for one cycle, withdrawn at E1");
        h.read(1'b0, 4'd0);
        h.read(1'b1, 4'd14);
        h.write(1'b0, 4'd15, pattern(4'd15, 4'd4));
        h.read(1'b0, 4'd15);
        h.write(1'b0, 4'd15, pattern(4'd15, 4'd4));
        h.read(1'b0, 4'd15);

        h.start_case("withdrawn at E2");
        h.write(1'b1, 4'd1, pattern(4'd1, 4'd5));
        h.read(1'b1, 4'd2);
        h.read(1'b0, 4'd3);
        h.read(1'b0, 4'd1);
        h.read_back();

        h.start_case("SLEEP high between two rising edges");
        h.read(1'b0, 4'd4);
        h.present(1'b1, 1'b1, 1'b0, 4'd6, 16'h0000);
        h.schedule_sleep(FallEdge + 0.5, 1'b0);
        h.clock_cycle();
        h.write(1'b0, 4'd6, pattern(4'd6, 4'd5));
        h.read(1'b0, 4'd6);

        // Short wake-ups

        h.start_case("SLEEP low for one cycle while asleep");
        h.idle(1'b1, 4);
        h.read(1'b0, 4'd7);
        h.write(1'b1, 4'd8, pattern(4'd8, 4'd6));
        h.idle(1'b1, 3);
        h.idle(1'b0, 1);
        h.read_back();

        h.start_case("SLEEP low across one falling edge, R1 is also E0");
        h.idle(1'b1, 4);
        h.present(1'b0, 1'b1, 1'b0, 4'd9, 16'h0000);
        h.schedule_sleep(FallEdge + 2.0, 1'b1);
        h.clock_cycle();
        h.write(1'b1, 4'd10, pattern(4'd10, 4'd6));
        h.idle(1'b1, 3);
        h.idle(1'b0, 1);
        h.read_back();

        // Reset at odd times in every state. The first case resets the sequencer while the
        // read accepted 0.3 ns earlier is still on its way to Q.

        h.start_case("reset in active, 0.3 ns after an accepted read");
        h.present(1'b0, 1'b1, 1'b0, 4'd6, 16'h0000);
        h.schedule_reset(10.3);
        h.clock_cycle();
        hold_and_release(1'b0);
        h.read_back();

        h.start_case("reset in active");
        h.write(1'b0, 4'd3, pattern(4'd3, 4'd7));
        h.schedule_reset(3.7);
        hold_and_release(1'b1);
        h.idle(1'b1, 1);
        h.idle(1'b0, 1);
        h.read_back();

        h.start_case("reset in drain, after E0");
        h.write(1'b1, 4'd4, pattern(4'd4, 4'd7));
        h.schedule_reset(6.3);
        hold_and_release(1'b0);
        h.read_back();

        h.start_case("reset in isolate, after E1 before ISO rises");
        h.idle(1'b1, 2);
        h.schedule_reset(2.2);
        hold_and_release(1'b1);
        h.idle(1'b0, 1);
        h.read_back();

        h.start_case("reset in isolate, after ISO rose");
        h.idle(1'b1, 2);
        h.schedule_reset(7.9);
        hold_and_release(1'b0);
        h.read_back();

        h.start_case("reset while asleep");
        h.idle(1'b1, 4);
        h.schedule_reset(4.4);
        hold_and_release(1'b1);
        h.idle(1'b0, 1);
        h.read_back();

        h.start_case("reset during wake-up, after R0 before R1");
        h.idle(1'b1, 4);
        h.present(1'b0, 1'b1, 1'b0, 4'd5, 16'h0000);
        h.schedule_reset(FallEdge + 1.3);
        h.clock_cycle();
        hold_and_release(1'b0);
        h.read_back();

        // Clock stopped where the ports allow it

        h.start_case("clock held low while READY is high");
        h.read(1'b0, 4'd8);
        h.present(1'b0, 1'b0, 1'b0, 4'd0, 16'h0000);
        h.first_half();
        h.hold_clock(5);
        h.second_half();
        h.write(1'b0, 4'd8, pattern(4'd8, 4'd8));
        h.read(1'b0, 4'd8);

        h.start_case("clock held high while READY is high");
        h.read(1'b0, 4'd9);
        h.idle(1'b0, 1);
        h.hold_clock(5);
        h.write(1'b0, 4'd9, pattern(4'd9, 4'd8));
        h.read(1'b0, 4'd9);

        h.start_case("clock held high while asleep, SLEEP falls during the hold");
        h.idle(1'b1, 4);
        h.hold_clock(3);
        h.present(1'b0, 1'b1, 1'b0, 4'd10, 16'h0000);
        h.hold_clock(2);
        h.clock_cycle();
        h.read_back();

        h.start_case("clock held low while asleep, SLEEP falls during the hold");
        h.idle(1'b1, 4);
        h.present(1'b1, 1'b0, 1'b0, 4'd0, 16'h0000);
        h.first_half();
        h.hold_clock(3);
        h.present(1'b0, 1'b1, 1'b1, 4'd11, pattern(4'd11, 4'd8));
        h.hold_clock(2);
        h.second_half();
        h.write(1'b0, 4'd11, pattern(4'd11, 4'd9));
        h.read_back();

        h.start_case("clock held low between R0 and R1");
        h.idle(1'b1, 4);
        h.present(1'b0, 1'b1, 1'b0, 4'd12, 16'h0000);
        h.first_half();
        h.hold_clock(4);
        h.second_half();
        h.read_back();

        h.start_case("end");
        h.idle(1'b0, 2);
        h.report();
        $finish;
    end

endmodule

`timescale 1ns / 1ps

// Long record of the model: random reads and writes with random SLEEP requests between them,
// checked by the same harness as the directed bench. It stops after a count of accepted accesses.

module model_record;

    seq_harness h ();

    localparam real FallEdge = 5.0;

    integer seed = 1;
    int     accesses = 10000;
    int     requests = 0;
    int     late_releases = 0;
    int     holds_active = 0;
    int     holds_asleep = 0;

    function automatic int pick(input int range);
        return {$random(seed)} % range;
    endfunction

    // One cycle with a random access or none, and SLEEP at the given level
    task automatic random_cycle(input logic sleep);
        int kind;
        kind = pick(10);
        if (kind < 2)
            h.idle(sleep, 1);
        else if (kind < 6)
            h.read(sleep, pick(16));
        else
            h.write(sleep, pick(16), $random(seed));
    endtask

    task automatic random_hold();
        if (pick(2) == 0) begin
            h.hold_clock(1 + pick(4));
        end else begin
            h.present(h.SLEEP, 1'b0, 1'b0, 4'd0, 16'h0000);
            h.first_half();
            h.hold_clock(1 + pick(4));
            h.second_half();
        end
    endtask

    // SLEEP high for 1 (withdrawn at E1), 2 (withdrawn at E2) or more rising edges, with
    // accesses presented at every edge, and then low for a cycle, so READY is high at the end
    task automatic sleep_request();
        int length;
        length = 1 + pick(8);
        requests++;
        repeat (length) random_cycle(1'b1);

        if (length >= 3 && pick(4) == 0) begin
            holds_asleep++;
            random_hold();
        end

        // Release just after a falling edge, which waits a whole cycle for R0
        if (length >= 3 && pick(4) == 0) begin
            late_releases++;
            h.present(1'b1, 1'b0, 1'b0, 4'd0, 16'h0000);
            h.schedule_sleep(FallEdge + 0.5, 1'b0);
            h.clock_cycle();
        end

        random_cycle(1'b0);
    endtask

    initial begin
        #(accesses * 100.0);
        $display("watchdog: the record did not reach its count of accesses");
        $fatal(1);
    end

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("accesses=%d", accesses));
        $display("case seed %0d, %0d accesses", seed, accesses);
        h.checking = 1'b1;

        h.start_case("reset and first wake-up");
        h.schedule_reset(FallEdge + 1.5);
        h.second_half();
        h.idle(1'b1, 2);
        h.schedule_release(3.0);
        h.idle(1'b1, 2);
        for (int word = 0; word < 16; word++)
            h.write(1'b0, word[3:0], $random(seed));

        h.start_case("random accesses and power-downs");
        while (h.accepted < accesses) begin
            if (pick(40) == 0) begin
                sleep_request();
            end else if (pick(200) == 0) begin
                holds_active++;
                random_hold();
            end else begin
                random_cycle(1'b0);
            end
        end
        h.idle(1'b0, 2);

        h.report();
        $display("count sleep_requests %0d", requests);
        $display("count late_releases %0d", late_releases);
        $display("count clock_holds_active %0d", holds_active);
        $display("count clock_holds_asleep %0d", holds_asleep);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

// Testbench harness around the macro's model: the clock, the inputs 1 ns after each rising
// edge as from the user's flops, the expected handshake, the reference memory and the checks.
// The test programs drive it through its tasks and read its counters.

module seq_harness;

    // Clock period 10 ns. Every time below is in ns from the last rising edge.
    localparam real InputDelay = 1.0;
    localparam real HighSample = 2.5;
    localparam real FallEdge = 5.0;
    localparam real LowSample = 7.5;
    localparam real Period = 10.0;

    // Q gets this long to follow a rise of ISO before it is checked
    localparam real ClampSettle = 2.0;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        SLEEP = 1'b1;
    logic        EN = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    wire  [15:0] Q;
    wire         READY;
    wire         ASLEEP;

    smiora_model dut (
        .CLK(CLK), .EN(EN), .WE(WE), .A(A), .D(D), .Q(Q),
        .SLEEP(SLEEP), .READY(READY), .ASLEEP(ASLEEP), .RST_N(RST_N)
    );

    wire expect_ready, expect_asleep, expect_iso, expect_hdr_off;

    seq_reference reference (
        .CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP),
        .ready(expect_ready), .asleep(expect_asleep), .iso(expect_iso), .hdr_off(expect_hdr_off)
    );

    // Test state and counters
    string case_name = "start";
    logic  checking = 1'b0;
    int    failures = 0;
    int    checks = 0;
    int    cycle = 0;
    int    case_cycle = 0;
    int    accepted = 0;
    int    refused = 0;
    int    reads = 0;
    int    writes = 0;
    int    reads_checked = 0;
    int    bench_errors = 0;

    // Reference memory and the expected Q
    logic [15:0] memory [16];
    logic        written [16];
    logic [15:0] expect_q = '0;
    logic        read_pending = 1'b0;
    realtime     iso_rise = -100.0;

    initial
        for (int word = 0; word < 16; word++)
            written[word] = 1'b0;

    // Accesses, judged by the expected READY before the edge updates it
    always @(posedge CLK) begin
        if (EN === 1'b1 && expect_ready === 1'b1) begin
            accepted++;
            if (WE === 1'b1) begin
                memory[A] = D;
                written[A] = 1'b1;
                writes++;
            end else begin
                if (!written[A])
                    bench_error($sformatf("read of word %0d, which was never written", A));
                expect_q <= memory[A];
                read_pending <= 1'b1;
                reads++;
            end
        end else if (EN === 1'b1) begin
            refused++;
        end
    end

    // Q is clamped low from the rise of ISO until the next read
    always @(posedge expect_iso) begin
        expect_q = '0;
        read_pending = 1'b0;
        iso_rise = $realtime;
    end

    // Failures

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s, cycle %0d (bench cycle %0d, %0.1f ns): %s",
                 case_name, case_cycle, cycle, $realtime, what);
    endtask

    // A fault of the testbench itself, so the run must not count as a result
    task automatic bench_error(input string what);
        bench_errors++;
        $display("BENCH ERROR %s, cycle %0d: %s", case_name, case_cycle, what);
    endtask

    task automatic compare(input string name, input logic actual, input logic expected,
                           input string where);
        checks++;
        if (actual !== 1'b0 && actual !== 1'b1)
            fail($sformatf("%s is %b (%s)", name, actual, where));
        else if (actual !== expected)
            fail($sformatf("%s is %b, expected %b (%s)", name, actual, expected, where));
    endtask

    // Every output known, the four handshake outputs as expected, Q as expected unless a read
    // is still in flight or ISO rose too recently
    task automatic check_outputs(input string where);
        if (checking) begin
            compare("READY", dut.sequencer.READY, expect_ready, where);
            compare("ASLEEP", dut.sequencer.ASLEEP, expect_asleep, where);
            compare("ISO", dut.sequencer.ISO, expect_iso, where);
            compare("HDR_OFF", dut.sequencer.HDR_OFF, expect_hdr_off, where);
            check_known(where);

            if (!read_pending && $realtime - iso_rise >= ClampSettle) begin
                checks++;
                if (Q !== expect_q && expect_iso)
                    fail($sformatf("Q is %h while ISO is high (%s)", Q, where));
                else if (Q !== expect_q)
                    fail($sformatf("Q is %h, expected %h (%s)", Q, expect_q, where));
            end
        end
    endtask

    // The model's own ports, which must never be unknown
    task automatic check_known(input string where);
        checks++;
        if (^Q === 1'bx)
            fail($sformatf("Q is %b (%s)", Q, where));
        checks++;
        if (READY !== 1'b0 && READY !== 1'b1)
            fail($sformatf("the model's READY is %b (%s)", READY, where));
        checks++;
        if (ASLEEP !== 1'b0 && ASLEEP !== 1'b1)
            fail($sformatf("the model's ASLEEP is %b (%s)", ASLEEP, where));
    endtask

    // The read sample, at the falling edge after an accepted read
    task automatic check_q_at_fall();
        if (checking && $realtime - iso_rise >= ClampSettle) begin
            checks++;
            if (Q !== expect_q && read_pending)
                fail($sformatf("Q is %h at the falling edge after a read, expected %h", Q, expect_q));
            else if (Q !== expect_q)
                fail($sformatf("Q is %h at the falling edge, expected %h", Q, expect_q));
            else if (read_pending)
                reads_checked++;
        end
        read_pending = 1'b0;
    endtask

    // Events off the regular grid (SLEEP, RST_N), in ns from the current rising edge
    real offset = FallEdge + 1.0;
    real sleep_at = -1.0;
    logic sleep_value;
    real reset_at = -1.0;
    real release_at = -1.0;
    real probe_at = -1.0;

    task automatic schedule_sleep(input real at, input logic value);
        if (sleep_at >= 0.0 || at <= offset)
            bench_error("SLEEP event clash");
        sleep_at = at;
        sleep_value = value;
    endtask

    task automatic schedule_reset(input real at);
        if (reset_at >= 0.0 || at <= offset)
            bench_error("reset event clash");
        reset_at = at;
    endtask

    task automatic schedule_release(input real at);
        if (release_at >= 0.0 || at <= offset)
            bench_error("release event clash");
        release_at = at;
    endtask

    function automatic real next_event();
        real earliest;
        earliest = -1.0;
        if (sleep_at >= 0.0) earliest = sleep_at;
        if (reset_at >= 0.0 && (earliest < 0.0 || reset_at < earliest)) earliest = reset_at;
        if (release_at >= 0.0 && (earliest < 0.0 || release_at < earliest)) earliest = release_at;
        if (probe_at >= 0.0 && (earliest < 0.0 || probe_at < earliest)) earliest = probe_at;
        return earliest;
    endfunction

    // Advance to a time in the cycle, firing the events that fall on the way
    task automatic advance(input real target);
        real event_at;
        event_at = next_event();
        while (event_at >= 0.0 && event_at <= target) begin
            #(event_at - offset);
            offset = event_at;
            if (sleep_at == offset) begin
                SLEEP = sleep_value;
                sleep_at = -1.0;
            end
            if (reset_at == offset) begin
                RST_N = 1'b0;
                reset_at = -1.0;
                probe_at = offset + 0.5;
            end
            if (release_at == offset) begin
                RST_N = 1'b1;
                release_at = -1.0;
            end
            if (probe_at == offset) begin
                probe_at = -1.0;
                check_outputs("just after RST_N fell");
            end
            event_at = next_event();
        end
        #(target - offset);
        offset = target;
    endtask

    function automatic void shift_events();
        if (sleep_at >= 0.0) sleep_at -= Period;
        if (reset_at >= 0.0) reset_at -= Period;
        if (release_at >= 0.0) release_at -= Period;
        if (probe_at >= 0.0) probe_at -= Period;
    endfunction

    // From 1 ns after a rising edge to the falling edge
    task automatic first_half();
        advance(HighSample);
        check_outputs("high phase");
        advance(FallEdge);
        check_q_at_fall();
        CLK = 1'b0;
    endtask

    // From the falling edge to 1 ns after the next rising edge
    task automatic second_half();
        advance(LowSample);
        check_outputs("low phase");
        advance(Period);
        CLK = 1'b1;
        cycle++;
        case_cycle++;
        offset = 0.0;
        shift_events();
        advance(InputDelay);
    endtask

    task automatic clock_cycle();
        first_half();
        second_half();
    endtask

    // CLK stays where it is, with checks every half period
    task automatic hold_clock(input int periods);
        if (next_event() >= 0.0)
            bench_error("event pending while the clock is held");
        repeat (2 * periods) begin
            #(Period / 2.0);
            check_outputs(CLK ? "clock held high" : "clock held low");
        end
    endtask

    // Inputs for the next rising edge, set 1 ns after this one
    task automatic present(input logic sleep, input logic enable, input logic write_enable,
                           input logic [3:0] address, input logic [15:0] data);
        SLEEP = sleep;
        EN = enable;
        WE = write_enable;
        A = address;
        D = data;
    endtask

    task automatic idle(input logic sleep, input int cycles);
        present(sleep, 1'b0, 1'b0, 4'd0, 16'h0000);
        repeat (cycles) clock_cycle();
    endtask

    task automatic write(input logic sleep, input logic [3:0] address, input logic [15:0] data);
        present(sleep, 1'b1, 1'b1, address, data);
        clock_cycle();
    endtask

    task automatic read(input logic sleep, input logic [3:0] address);
        present(sleep, 1'b1, 1'b0, address, 16'h0000);
        clock_cycle();
    endtask

    // Every word written so far, read back with SLEEP low
    task automatic read_back();
        for (int word = 0; word < 16; word++)
            if (written[word])
                read(1'b0, word[3:0]);
        idle(1'b0, 1);
    endtask

    task automatic start_case(input string name);
        case_name = name;
        case_cycle = 0;
        $display("case %s", name);
    endtask

    task automatic report();
        $display("checks %0d", checks);
        $display("count accesses %0d", accepted);
        $display("count reads %0d", reads);
        $display("count writes %0d", writes);
        $display("count refused %0d", refused);
        $display("count reads_checked %0d", reads_checked);
        $display("count power_downs %0d", reference.power_downs);
        $display("count wake_ups %0d", reference.wake_ups);
        $display("count withdrawn_e1 %0d", reference.withdrawn_e1);
        $display("count withdrawn_e2 %0d", reference.withdrawn_e2);
        if (bench_errors == 0)
            $display("failures = %0d", failures);
        else
            $display("bench errors %0d", bench_errors);
    endtask

endmodule

`timescale 1ns/1ps

// Self-checking testbench of the wake sequencer around a behavioural lane
module artrise_fsm_tb;

    localparam real CLOCK_PERIOD = 4.0;

    // Output patterns {det_en, nl_on, arm, post_on, ready, timeout}
    localparam logic [5:0] IDLE      = 6'b000000;
    localparam logic [5:0] TAIL      = 6'b100000;
    localparam logic [5:0] HELD      = 6'b110000;
    localparam logic [5:0] SETTLE    = 6'b110000;
    localparam logic [5:0] ARMED     = 6'b111000;
    localparam logic [5:0] LIMITING  = 6'b110000;
    localparam logic [5:0] BOOSTING  = 6'b110100;
    localparam logic [5:0] AWAKE     = 6'b000110;
    localparam logic [5:0] TIMED_OUT = 6'b000001;

    // Step lengths in cycles
    localparam int PRE_BOOST_CYCLES   = 10;
    localparam int NOISE_LIMIT_CYCLES = 12;
    localparam int POST_BOOST_CYCLES  = 3;
    localparam int SLEEP_TAIL_CYCLES  = 2;
    localparam int M2_HOLD_CYCLES     = 36;
    localparam int HELD_TAIL_CYCLES   = M2_HOLD_CYCLES + SLEEP_TAIL_CYCLES;
    localparam int SYNC_EDGES         = 3;
    localparam int TRACE_CYCLES       = PRE_BOOST_CYCLES + NOISE_LIMIT_CYCLES + POST_BOOST_CYCLES + 3;

    // Lane model, VVDD in millivolts
    localparam int      VDD_MV      = 1800;
    localparam int      REF1_MV     = 700;
    localparam int      REF2_MV     = 1400;
    localparam int      M2_STEP_MV  = 19;
    localparam int      M1_STEP_MV  = 12;
    localparam real     LANE_STEP   = 0.25;
    localparam real     TRIP_DELAY  = 1.3;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake = 1'b0;
    wire  ms_start;
    wire  ms_end;
    logic det_en, nl_on, arm, post_on, ready, timeout;
    wire  [5:0] outputs = {det_en, nl_on, arm, post_on, ready, timeout};

    int failures = 0;
    int checks = 0;

    artrise_fsm dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .wake     (wake),
        .ms_start (ms_start),
        .ms_end   (ms_end),
        .det_en   (det_en),
        .nl_on    (nl_on),
        .arm      (arm),
        .post_on  (post_on),
        .ready    (ready),
        .timeout  (timeout)
    );

    // Clock, rising edges at 2 ns + k x 4 ns
    initial begin
        #(CLOCK_PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(CLOCK_PERIOD / 2);
            clk = 1'b0;
            #(CLOCK_PERIOD / 2);
        end
    end

    // Lane and detectors
    // M2 adds 1.5 mA and M1 1 mA into 20 pF, M3 closes a quarter of the gap
    // each step. Steps run 130 ps off the clock grid so that no trip lands on
    // an edge.
    int   vvdd_mv = 0;
    logic start_latch = 1'b0;
    logic start_forced = 1'b0;
    logic start_force_value = 1'b0;
    logic end_forced = 1'b0;
    logic end_force_value = 1'b0;
    wire  start_trip = start_forced ? start_force_value : (det_en && vvdd_mv >= REF1_MV);
    wire  end_trip = end_forced ? end_force_value : (det_en && vvdd_mv >= REF2_MV);

    assign #(TRIP_DELAY) ms_start = start_trip;
    assign #(TRIP_DELAY) ms_end = end_trip;

    initial begin
        #0.13;
        forever begin
            if (!arm)
                start_latch = 1'b0;
            else if (ms_start)
                start_latch = 1'b1;

            if (post_on) begin
                vvdd_mv = vvdd_mv + (VDD_MV - vvdd_mv + 3) / 4;
            end else begin
                if (nl_on)
                    vvdd_mv = vvdd_mv + M2_STEP_MV;
                if (arm && !start_latch)
                    vvdd_mv = vvdd_mv + M1_STEP_MV;
            end
            if (vvdd_mv > VDD_MV)
                vvdd_mv = VDD_MV;

            #(LANE_STEP);
        end
    end

    // Clock edges since each detector rose
    int start_edges = 0;
    int end_edges = 0;

    always @(posedge ms_start) start_edges = 0;
    always @(posedge ms_end) end_edges = 0;
    always @(posedge clk) begin
        start_edges = start_edges + 1;
        end_edges = end_edges + 1;
    end

    // Checks
    task automatic check_outputs(input logic [5:0] expected, input string step);
        checks = checks + 1;
        if (outputs !== expected) begin
            failures = failures + 1;
            $display("FAIL at %0.2f ns, %s: outputs %b, expected %b", $realtime, step, outputs, expected);
        end
    endtask

    task automatic check_count(input int got, input int expected, input string what);
        checks = checks + 1;
        if (got != expected) begin
            failures = failures + 1;
            $display("FAIL at %0.2f ns, %s: %0d, expected %0d", $realtime, what, got, expected);
        end
    endtask

    task automatic expect_cycles(input logic [5:0] expected, input int cycles, input string step);
        repeat (cycles) begin
            @(negedge clk);
            check_outputs(expected, step);
        end
    endtask

    // Count falling edges while the outputs hold a pattern, from the current
    // sample on. The first sample that differs is left for the caller.
    task automatic hold(input logic [5:0] pattern, input int limit, input string step, output int cycles);
        cycles = 0;
        while (outputs === pattern && cycles <= limit) begin
            cycles = cycles + 1;
            @(negedge clk);
        end
        if (cycles > limit) begin
            failures = failures + 1;
            $display("FAIL at %0.2f ns, %s: held %b past %0d cycles", $realtime, step, pattern, limit);
        end
    endtask

    // Outputs of a wake whose detectors never trip, by cycle after the wake
    // edge (1 is the first)
    function automatic logic [5:0] timeout_trace(input int cycle);
        if (cycle == 1)
            return SETTLE;
        if (cycle <= PRE_BOOST_CYCLES)
            return ARMED;
        if (cycle <= PRE_BOOST_CYCLES + NOISE_LIMIT_CYCLES)
            return LIMITING | TIMED_OUT;
        if (cycle <= PRE_BOOST_CYCLES + NOISE_LIMIT_CYCLES + POST_BOOST_CYCLES)
            return BOOSTING | TIMED_OUT;
        return AWAKE | TIMED_OUT;
    endfunction

    // Outputs by cycle of the sleep tail (1 is the first) after a sleep from
    // the outputs given; M2 is held first when post_on was high
    function automatic logic [5:0] tail_trace(input logic [5:0] previous, input int cycle);
        int held;
        held = previous[2] ? M2_HOLD_CYCLES : 0;
        if (cycle <= held)
            return HELD | (previous & TIMED_OUT);
        if (cycle <= held + SLEEP_TAIL_CYCLES)
            return TAIL | (previous & TIMED_OUT);
        return IDLE | (previous & TIMED_OUT);
    endfunction

    task automatic expect_tail(input logic [5:0] previous, input int cycles, input string step);
        for (int cycle = 1; cycle <= cycles; cycle++) begin
            @(negedge clk);
            check_outputs(tail_trace(previous, cycle), $sformatf("%s, tail cycle %0d", step, cycle));
        end
    endtask

    // Scenario helpers, each entered and left on a falling edge
    task automatic release_detectors();
        start_forced = 1'b0;
        end_forced = 1'b0;
    endtask

    task automatic force_detectors(input logic start_value, input logic end_value);
        start_forced = 1'b1;
        start_force_value = start_value;
        end_forced = 1'b1;
        end_force_value = end_value;
    endtask

    task automatic go_to_sleep();
        wake = 1'b0;
        repeat (HELD_TAIL_CYCLES + 2) @(negedge clk);
        vvdd_mv = 0;
        release_detectors();
        @(negedge clk);
    endtask

    task automatic pulse_reset();
        #0.7;
        rst_n = 1'b0;
        #0.2;
        check_outputs(IDLE, "reset asserted, outputs at once");
        expect_cycles(IDLE, 2, "reset held");
        wake = 1'b0;
        rst_n = 1'b1;
        expect_cycles(IDLE, SLEEP_TAIL_CYCLES + 2, "after reset, no sleep tail");
        vvdd_mv = 0;
        release_detectors();
    endtask

    // Detector-driven wake, leaves the lane in ACTIVE
    task automatic wake_on_detectors(input logic [5:0] flag, input string name);
        int cycles;

        wake = 1'b1;
        expect_cycles(SETTLE, 1, {name, ", pre-boost settle cycle"});
        @(negedge clk);
        hold(ARMED, PRE_BOOST_CYCLES, {name, ", pre-boost armed"}, cycles);
        check_outputs(LIMITING | flag, {name, ", noise-limit after ms_start"});
        check_count(start_edges, SYNC_EDGES, {name, ", edges from ms_start to noise-limit"});
        hold(LIMITING | flag, NOISE_LIMIT_CYCLES, {name, ", noise-limit"}, cycles);
        check_outputs(BOOSTING | flag, {name, ", post-boost after ms_end"});
        check_count(end_edges, SYNC_EDGES, {name, ", edges from ms_end to post-boost"});
        hold(BOOSTING | flag, POST_BOOST_CYCLES, {name, ", post-boost"}, cycles);
        check_count(cycles, POST_BOOST_CYCLES, {name, ", post-boost cycles"});
        check_outputs(AWAKE | flag, {name, ", active"});
        expect_cycles(AWAKE | flag, 4, {name, ", active held"});
    endtask

    logic [5:0] normal_trace [1:TRACE_CYCLES];
    int cycles;

    initial begin
        // Power-on reset
        #0.5;
        rst_n = 1'b0;
        #0.2;
        check_outputs(IDLE, "power-on reset");
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        expect_cycles(IDLE, 4, "sleep after power-on reset");

        // Normal wake on the lane model, then sleep through the tail
        wake_on_detectors(IDLE, "normal wake");
        wake = 1'b0;
        expect_tail(AWAKE, HELD_TAIL_CYCLES + 3, "sleep after active");
        vvdd_mv = 0;

        // Record the normal wake cycle by cycle for the sleep sweep below
        wake = 1'b1;
        for (int cycle = 1; cycle <= TRACE_CYCLES; cycle++) begin
            @(negedge clk);
            normal_trace[cycle] = outputs;
        end
        check_outputs(AWAKE, "recorded wake ends active");
        go_to_sleep();

        // Both detectors silent: each step ends on its count
        force_detectors(1'b0, 1'b0);
        wake = 1'b1;
        for (int cycle = 1; cycle <= TRACE_CYCLES; cycle++) begin
            @(negedge clk);
            check_outputs(timeout_trace(cycle), $sformatf("both steps time out, cycle %0d", cycle));
        end
        wake = 1'b0;
        expect_tail(AWAKE | TIMED_OUT, HELD_TAIL_CYCLES + 3, "sleep keeps timeout");
        vvdd_mv = 0;
        release_detectors();

        // Timeout clears at the next wake
        wake_on_detectors(IDLE, "wake after timeout");
        go_to_sleep();

        // ms_start silent: ms_end ends pre-boost and noise-limit lasts one cycle
        force_detectors(1'b0, 1'b0);
        end_forced = 1'b0;
        wake = 1'b1;
        expect_cycles(SETTLE, 1, "ms_start silent, settle cycle");
        @(negedge clk);
        hold(ARMED, PRE_BOOST_CYCLES, "ms_start silent, pre-boost armed", cycles);
        check_outputs(LIMITING, "ms_start silent, noise-limit after ms_end");
        check_count(end_edges, SYNC_EDGES, "ms_start silent, edges from ms_end to noise-limit");
        expect_cycles(BOOSTING, POST_BOOST_CYCLES, "ms_start silent, post-boost");
        expect_cycles(AWAKE, 2, "ms_start silent, active");
        go_to_sleep();

        // ms_end silent: noise-limit times out
        force_detectors(1'b0, 1'b0);
        start_forced = 1'b0;
        wake = 1'b1;
        expect_cycles(SETTLE, 1, "ms_end silent, settle cycle");
        @(negedge clk);
        hold(ARMED, PRE_BOOST_CYCLES, "ms_end silent, pre-boost armed", cycles);
        check_outputs(LIMITING, "ms_end silent, noise-limit after ms_start");
        expect_cycles(LIMITING, NOISE_LIMIT_CYCLES - 1, "ms_end silent, noise-limit");
        expect_cycles(BOOSTING | TIMED_OUT, POST_BOOST_CYCLES, "ms_end silent, post-boost after timeout");
        expect_cycles(AWAKE | TIMED_OUT, 2, "ms_end silent, active with timeout");
        go_to_sleep();

        // Pre-boost times out, then ms_end ends noise-limit, timeout stays
        force_detectors(1'b0, 1'b0);
        wake = 1'b1;
        expect_cycles(SETTLE, 1, "late ms_end, settle cycle");
        expect_cycles(ARMED, PRE_BOOST_CYCLES - 1, "late ms_end, pre-boost");
        expect_cycles(LIMITING | TIMED_OUT, 3, "late ms_end, noise-limit");
        end_force_value = 1'b1;
        @(negedge clk);
        hold(LIMITING | TIMED_OUT, NOISE_LIMIT_CYCLES, "late ms_end, noise-limit", cycles);
        check_outputs(BOOSTING | TIMED_OUT, "late ms_end, post-boost");
        check_count(end_edges, SYNC_EDGES, "late ms_end, edges from ms_end to post-boost");
        expect_cycles(BOOSTING | TIMED_OUT, POST_BOOST_CYCLES - 1, "late ms_end, post-boost");
        expect_cycles(AWAKE | TIMED_OUT, 2, "late ms_end, active");
        go_to_sleep();

        // Wake that finds VVDD above REF1: pre-boost is still entered and armed
        vvdd_mv = (REF1_MV + REF2_MV) / 2;
        wake = 1'b1;
        expect_cycles(SETTLE, 1, "VVDD above REF1, settle cycle");
        @(negedge clk);
        hold(ARMED, PRE_BOOST_CYCLES, "VVDD above REF1, pre-boost armed", cycles);
        check_count(cycles, SYNC_EDGES - 1, "VVDD above REF1, armed cycles");
        check_outputs(LIMITING, "VVDD above REF1, noise-limit");
        check_count(start_edges, SYNC_EDGES, "VVDD above REF1, edges from ms_start to noise-limit");
        go_to_sleep();

        // Wake that finds VVDD above REF2: noise-limit lasts one cycle
        vvdd_mv = REF2_MV + 100;
        wake = 1'b1;
        expect_cycles(SETTLE, 1, "VVDD above REF2, settle cycle");
        @(negedge clk);
        hold(ARMED, PRE_BOOST_CYCLES, "VVDD above REF2, pre-boost armed", cycles);
        check_outputs(LIMITING, "VVDD above REF2, noise-limit");
        expect_cycles(BOOSTING, POST_BOOST_CYCLES, "VVDD above REF2, post-boost after one noise-limit cycle");
        expect_cycles(AWAKE, 2, "VVDD above REF2, active");
        go_to_sleep();

        // Sleep after each cycle of a normal wake
        for (int stop = 1; stop <= TRACE_CYCLES; stop++) begin
            wake = 1'b1;
            for (int cycle = 1; cycle <= stop; cycle++) begin
                @(negedge clk);
                check_outputs(normal_trace[cycle], $sformatf("normal wake, sleep at cycle %0d, cycle %0d", stop, cycle));
            end
            wake = 1'b0;
            expect_tail(normal_trace[stop], HELD_TAIL_CYCLES + 2, $sformatf("normal wake, sleep from cycle %0d", stop));
            vvdd_mv = 0;
        end

        // Sleep after each cycle of a wake that times out
        force_detectors(1'b0, 1'b0);
        for (int stop = 1; stop <= TRACE_CYCLES; stop++) begin
            wake = 1'b1;
            for (int cycle = 1; cycle <= stop; cycle++) begin
                @(negedge clk);
                check_outputs(timeout_trace(cycle), $sformatf("timed-out wake, sleep at cycle %0d, cycle %0d", stop, cycle));
            end
            wake = 1'b0;
            expect_tail(timeout_trace(stop), HELD_TAIL_CYCLES + 2, $sformatf("timed-out wake, sleep from cycle %0d", stop));
        end
        release_detectors();
        vvdd_mv = 0;

        // Reset in each cycle of a normal wake and of a timed-out wake
        for (int stop = 1; stop <= TRACE_CYCLES; stop++) begin
            wake = 1'b1;
            for (int cycle = 1; cycle <= stop; cycle++) begin
                @(negedge clk);
                check_outputs(normal_trace[cycle], $sformatf("normal wake, reset at cycle %0d, cycle %0d", stop, cycle));
            end
            pulse_reset();
        end
        for (int stop = 1; stop <= TRACE_CYCLES; stop++) begin
            force_detectors(1'b0, 1'b0);
            wake = 1'b1;
            for (int cycle = 1; cycle <= stop; cycle++) begin
                @(negedge clk);
                check_outputs(timeout_trace(cycle), $sformatf("timed-out wake, reset at cycle %0d, cycle %0d", stop, cycle));
            end
            pulse_reset();
        end

        // Reset in each cycle of the sleep tail
        for (int stop = 1; stop <= HELD_TAIL_CYCLES; stop++) begin
            wake_on_detectors(IDLE, $sformatf("wake before reset in tail cycle %0d", stop));
            wake = 1'b0;
            expect_tail(AWAKE, stop, "sleep tail before reset");
            pulse_reset();
        end

        // Reset released with wake high: the wake starts after the synchroniser
        wake = 1'b1;
        #0.7;
        rst_n = 1'b0;
        expect_cycles(IDLE, 2, "reset held with wake high");
        rst_n = 1'b1;
        expect_cycles(IDLE, 2, "reset release through synchroniser");
        expect_cycles(SETTLE, 1, "wake after reset release");
        go_to_sleep();

        // Wake returns during the sleep tail after active: it is taken at once,
        // but for the cycle in which M2 starts to park, and det_en stays up
        // into pre-boost
        for (int stop = 1; stop <= HELD_TAIL_CYCLES; stop++) begin
            wake_on_detectors(IDLE, $sformatf("wake before tail return %0d", stop));
            wake = 1'b0;
            expect_tail(AWAKE, stop, $sformatf("tail before wake returns in cycle %0d", stop));
            vvdd_mv = 0;
            wake = 1'b1;
            if (stop == M2_HOLD_CYCLES + 1)
                expect_cycles(TAIL, 1, "M2 parks with wake high");
            wake_on_detectors(IDLE, $sformatf("wake from tail cycle %0d", stop));
            go_to_sleep();
        end

        // Wake returns during the short tail of a sleep in pre-boost: the tail
        // runs out first
        for (int stop = 1; stop <= SLEEP_TAIL_CYCLES; stop++) begin
            wake = 1'b1;
            expect_cycles(SETTLE, 1, $sformatf("wake before short tail return %0d, settle cycle", stop));
            wake = 1'b0;
            expect_tail(SETTLE, stop, $sformatf("short tail before wake returns in cycle %0d", stop));
            vvdd_mv = 0;
            wake = 1'b1;
            expect_cycles(TAIL, SLEEP_TAIL_CYCLES - stop, "short tail runs out with wake high");
            wake_on_detectors(IDLE, $sformatf("wake from short tail cycle %0d", stop));
            go_to_sleep();
        end

        // Wake returns during the tail with VVDD still up. Both detectors are
        // already synchronised at pre-boost entry, and the settle cycle must
        // still be followed by one armed cycle.
        wake_on_detectors(IDLE, "wake before tail return with VVDD up");
        wake = 1'b0;
        expect_cycles(HELD, 1, "tail with VVDD up");
        wake = 1'b1;
        expect_cycles(SETTLE, 1, "VVDD up, settle cycle");
        expect_cycles(ARMED, 1, "VVDD up, one armed cycle");
        expect_cycles(LIMITING, 1, "VVDD up, one noise-limit cycle");
        expect_cycles(BOOSTING, POST_BOOST_CYCLES, "VVDD up, post-boost");
        expect_cycles(AWAKE, 2, "VVDD up, active");
        go_to_sleep();

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #200000;
        $display("FAIL: testbench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule

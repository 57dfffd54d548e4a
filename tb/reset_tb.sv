`timescale 1ns/1ps

// Reset test of the wake sequencer with unknown and random inputs
module reset_tb;

    localparam real CLOCK_PERIOD = 4.0;
    localparam int  ROUNDS = 4;
    localparam int  RUN_CYCLES = 48;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic wake = 1'bx;
    logic ms_start = 1'bx;
    logic ms_end = 1'bx;
    logic det_en, nl_on, arm, post_on, ready, timeout;
    wire  [5:0] outputs = {det_en, nl_on, arm, post_on, ready, timeout};

    int unknown_outputs = 0;
    int samples = 0;
    int seed = 7;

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

    initial begin
        #(CLOCK_PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(CLOCK_PERIOD / 2);
            clk = 1'b0;
            #(CLOCK_PERIOD / 2);
        end
    end

    // Count output bits that are x or z
    task automatic sample(input string when);
        int unknown;

        unknown = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown = unknown + 1;
        samples = samples + 1;
        unknown_outputs = unknown_outputs + unknown;
        if (unknown != 0)
            $display("unknown output at %0.2f ns, %s: %b", $realtime, when, outputs);
    endtask

    task automatic unknown_inputs();
        wake = 1'bx;
        ms_start = 1'bx;
        ms_end = 1'bx;
    endtask

    // Wake toggles now and then on the falling edge, so that a wake can run
    // to ACTIVE, and the detectors change anywhere in the cycle
    task automatic random_inputs();
        @(negedge clk);
        if (wake !== 1'b0 && wake !== 1'b1)
            wake = $urandom(seed) % 2;
        else if ($urandom(seed) % 12 == 0)
            wake = !wake;
        #($urandom(seed) % 1500 / 1000.0 + 0.1);
        ms_start = $urandom(seed) % 2;
        #($urandom(seed) % 1500 / 1000.0 + 0.1);
        ms_end = $urandom(seed) % 2;
    endtask

    initial begin
        // The first reset comes before any clock edge, so that no flop has
        // left x through its next-state logic, and the later ones from
        // wherever the random run left the sequencer.
        for (int round = 0; round < ROUNDS; round++) begin
            // Reset asserted between edges, inputs unknown
            #0.5;
            unknown_inputs();
            rst_n = 1'b0;
            #0.1;
            sample("reset asserted");

            // Two cycles of reset, inputs unknown then random
            @(posedge clk);
            #0.5;
            sample("first edge in reset, inputs unknown");
            repeat (2) begin
                random_inputs();
                sample("in reset, random inputs");
            end
            @(posedge clk);
            #0.5;
            sample("last edge in reset");

            // Release, then run on random inputs
            @(negedge clk);
            rst_n = 1'b1;
            for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
                random_inputs();
                @(posedge clk);
                #0.5;
                sample("after release");
            end
        end

        $display("samples: %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

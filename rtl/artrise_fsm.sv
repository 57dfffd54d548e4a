`timescale 1ns/1ps

// Wake sequencer of the power-gating header. A wake walks the lane through
// PRE_BOOST, NOISE_LIMIT and POST_BOOST into ACTIVE, each step ending on its
// synchronised detector or on a cycle count that also raises timeout. Every
// output is a flop, and a sleep keeps det_en for two more cycles so that the
// segments ramp off on a live bias. A sleep from POST_BOOST or ACTIVE first
// keeps M2 on for 36 cycles, until M3's gate has reached VDDL at the slowest
// corner, so that the charge M3's gate couples into VVDD returns to VDDL.
// The count is one-hot, because a binary count's compare and borrow chain
// left no room for the next-state decode at 250 MHz at the slow corner.

module artrise_fsm (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    input  logic ms_start,
    input  logic ms_end,
    output logic det_en,
    output logic nl_on,
    output logic arm,
    output logic post_on,
    output logic ready,
    output logic timeout
);

    // Step lengths in cycles, counted from entry
    localparam int SLEEP_TAIL_CYCLES  = 2;
    localparam int M2_HOLD_CYCLES     = 36;
    localparam int PRE_BOOST_CYCLES   = 10;
    localparam int NOISE_LIMIT_CYCLES = 12;
    localparam int POST_BOOST_CYCLES  = 3;
    localparam int HELD_TAIL_CYCLES   = M2_HOLD_CYCLES + SLEEP_TAIL_CYCLES;
    localparam int LONGEST_STEP       = HELD_TAIL_CYCLES;

    // One-hot count, bit n set while n cycles remain
    typedef logic [LONGEST_STEP:0] count_t;

    localparam count_t COUNT_DONE        = count_t'(1);
    localparam count_t SLEEP_TAIL_COUNT  = count_t'(1) << SLEEP_TAIL_CYCLES;
    localparam count_t HELD_TAIL_COUNT   = count_t'(1) << HELD_TAIL_CYCLES;
    localparam count_t PRE_BOOST_COUNT   = count_t'(1) << PRE_BOOST_CYCLES;
    localparam count_t NOISE_LIMIT_COUNT = count_t'(1) << NOISE_LIMIT_CYCLES;
    localparam count_t POST_BOOST_COUNT  = count_t'(1) << POST_BOOST_CYCLES;

    typedef enum logic [2:0] {
        SLEEP       = 3'd0,
        PRE_BOOST   = 3'd1,
        NOISE_LIMIT = 3'd2,
        POST_BOOST  = 3'd3,
        ACTIVE      = 3'd4
    } state_t;

    state_t     state, state_next;
    count_t     remaining, remaining_next;
    logic       timeout_next;
    logic       reset_n;
    logic [1:0] reset_sync;
    logic [1:0] start_sync;
    logic [1:0] end_sync;
    logic       start_seen;
    logic       end_seen;
    logic       tail_wake;

    // Reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Detector synchronisers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= 2'b00;
            end_sync   <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], ms_start};
            end_sync   <= {end_sync[0], ms_end};
        end
    end

    assign start_seen = start_sync[1];
    assign end_seen   = end_sync[1];

    // Next state
    always_comb begin
        state_next     = state;
        remaining_next = remaining[0] ? COUNT_DONE : remaining >> 1;
        timeout_next   = timeout;

        case (state)
            SLEEP: begin
                if (tail_wake) begin
                    state_next     = PRE_BOOST;
                    remaining_next = PRE_BOOST_COUNT;
                    timeout_next   = 1'b0;
                end
            end

            PRE_BOOST: begin
                if (!wake) begin
                    state_next     = SLEEP;
                    remaining_next = SLEEP_TAIL_COUNT;
                end else if (remaining[PRE_BOOST_CYCLES]) begin
                    state_next = PRE_BOOST;
                end else if (start_seen || end_seen || remaining[1]) begin
                    state_next     = NOISE_LIMIT;
                    remaining_next = NOISE_LIMIT_COUNT;
                    timeout_next   = !(start_seen || end_seen);
                end
            end

            NOISE_LIMIT: begin
                if (!wake) begin
                    state_next     = SLEEP;
                    remaining_next = SLEEP_TAIL_COUNT;
                end else if (end_seen || remaining[1]) begin
                    state_next     = POST_BOOST;
                    remaining_next = POST_BOOST_COUNT;
                    timeout_next   = timeout || !end_seen;
                end
            end

            POST_BOOST: begin
                if (!wake) begin
                    state_next     = SLEEP;
                    remaining_next = HELD_TAIL_COUNT;
                end else if (remaining[1]) begin
                    state_next     = ACTIVE;
                    remaining_next = COUNT_DONE;
                end
            end

            ACTIVE: begin
                if (!wake) begin
                    state_next     = SLEEP;
                    remaining_next = HELD_TAIL_COUNT;
                end
            end

            default: begin
                state_next     = SLEEP;
                remaining_next = COUNT_DONE;
            end
        endcase
    end

    // A wake is taken in every cycle of the sleep tail but the one in which
    // M2 starts to park, so det_en stays high straight into PRE_BOOST when
    // wake is already back
    assign tail_wake = wake && !remaining[SLEEP_TAIL_CYCLES];

    // det_en and nl_on of the next cycle, decoded from the present state
    // because through the next-state decode det_en missed setup at the slow
    // corner; the other outputs follow the next state
    logic det_en_next;
    logic nl_on_next;

    always_comb begin
        case (state)
            SLEEP: begin
                det_en_next = tail_wake || !(remaining[0] || remaining[1]);
                nl_on_next  = tail_wake || |remaining[HELD_TAIL_CYCLES:SLEEP_TAIL_CYCLES + 2];
            end
            PRE_BOOST, NOISE_LIMIT: begin
                det_en_next = 1'b1;
                nl_on_next  = wake;
            end
            POST_BOOST: begin
                det_en_next = !(wake && remaining[1]);
                nl_on_next  = !(wake && remaining[1]);
            end
            ACTIVE: begin
                det_en_next = !wake;
                nl_on_next  = !wake;
            end
            default: begin
                det_en_next = 1'b0;
                nl_on_next  = 1'b0;
            end
        endcase
    end

    // State and output registers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= SLEEP;
            remaining <= COUNT_DONE;
            det_en    <= 1'b0;
            nl_on     <= 1'b0;
            arm       <= 1'b0;
            post_on   <= 1'b0;
            ready     <= 1'b0;
            timeout   <= 1'b0;
        end else begin
            state     <= state_next;
            remaining <= remaining_next;
            timeout   <= timeout_next;

            det_en  <= det_en_next;
            nl_on   <= nl_on_next;
            arm     <= state_next == PRE_BOOST && !remaining_next[PRE_BOOST_CYCLES];
            post_on <= state_next == POST_BOOST || state_next == ACTIVE;
            ready   <= state_next == ACTIVE;
        end
    end

endmodule

// ============================================================================
// counter_reset_tb.sv    unknown output bits of the counter through a reset
// ============================================================================
// The counter starts with every flip-flop unknown, runs a few clocks so, and
// then rst_n falls while Q is undriven and then unknown, and READY is
// undriven, unknown, high and then low, a quarter of the reset each. The
// reset is released while READY holds the model, and READY rises 20 us
// later. The outputs are read 1 ns after the fall and at every falling clk
// edge while rst_n is low (asserted), then at every falling clk edge from
// the release through the hold and a stretch of words at 100 kOhm
// (running). Every X or Z bit of word, valid and overflow counts. Prints,
// with no equals sign:
//
//   reset asserted: U unknown bits in S samples of 22 bits
//   reset running: U unknown bits in S samples of 22 bits, W words
//   reset summary: U unknown bits
//
// Run by scripts/counter_bench.tcl (iverilog -g2012, vvp).
// ============================================================================
`timescale 1ns / 1ps

module counter_reset_tb;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    localparam real CLK_NS     = 62.5;    // 16 MHz
    localparam real PHASE_NS   = 41.9;    // first clk rise, fixed phase to Q
    localparam int  WIDTH      = 20;
    localparam int  BITS       = WIDTH + 2;
    localparam real ASSERT_NS  = 400.3;   // rst_n falls, flip-flops unknown till then
    localparam real HOLD_NS    = 2000.0;  // rst_n low: Q undriven, then unknown
    localparam real RUN_NS     = 300.0e3; // after the release: ten words at 100 kOhm
    localparam real HELD_NS    = 20.0e3;  // READY low after the release

    // ------------------------------------------------------------------------
    // DUT
    // ------------------------------------------------------------------------
    logic             clk   = 1'b0;
    logic             rst_n = 1'b1;
    logic             q_idle = 1'bz;      // Q while rst_n is low
    logic             q_on  = 1'b0;       // Q from the model once released
    logic             ready = 1'bz;       // READY of the macro
    wire              q_model, qn_model;
    wire              q = q_on ? q_model : q_idle;
    logic [WIDTH-1:0] word;
    logic             valid, overflow;

    goomho_model dut (.ready(ready), .q(q_model), .qn(qn_model));

    goomho_counter counter (
        .clk(clk), .rst_n(rst_n), .q(q), .ready(ready),
        .word(word), .valid(valid), .overflow(overflow)
    );

    initial begin
        #(PHASE_NS);
        forever begin
            clk = 1'b1;
            #(CLK_NS / 2.0);
            clk = 1'b0;
            #(CLK_NS / 2.0);
        end
    end

    // ------------------------------------------------------------------------
    // Probe
    // ------------------------------------------------------------------------
    // X or Z bits of the outputs
    function automatic int unknown_bits();
        logic [BITS-1:0] outputs;
        int              count;
        outputs = {word, valid, overflow};
        count   = 0;
        for (int k = 0; k < BITS; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                count = count + 1;
        return count;
    endfunction

    // stage 0: not counted yet, 1: asserted, 2: running
    int stage = 0;
    int unknown[3];
    int samples[3];
    int words = 0;

    always @(negedge clk) begin
        if (stage > 0) begin
            unknown[stage] = unknown[stage] + unknown_bits();
            samples[stage] = samples[stage] + 1;
            if (stage == 2 && valid === 1'b1)
                words = words + 1;
        end
    end

    // ------------------------------------------------------------------------
    // Control
    // ------------------------------------------------------------------------
    initial begin
        unknown = '{0, 0, 0};
        samples = '{0, 0, 0};
        dut.set_sensor(1.0e5);

        #(ASSERT_NS);
        rst_n = 1'b0;
        #1.0;
        stage = 1;
        unknown[1] = unknown_bits();
        samples[1] = 1;

        #(HOLD_NS / 4.0);
        ready = 1'bx;
        #(HOLD_NS / 4.0);
        q_idle = 1'bx;
        ready  = 1'b1;
        #(HOLD_NS / 4.0);
        ready = 1'b0;
        #(HOLD_NS / 4.0);
        rst_n = 1'b1;
        q_on  = 1'b1;
        stage = 2;

        #(HELD_NS);
        ready = 1'b1;
        #(RUN_NS - HELD_NS);
        stage = 0;
        $display("reset asserted: %0d unknown bits in %0d samples of %0d bits",
                 unknown[1], samples[1], BITS);
        $display("reset running: %0d unknown bits in %0d samples of %0d bits, %0d words",
                 unknown[2], samples[2], BITS, words);
        $display("reset summary: %0d unknown bits", unknown[1] + unknown[2]);
        $finish;
    end

endmodule

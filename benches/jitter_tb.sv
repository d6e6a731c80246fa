// ============================================================================
// jitter_tb.sv    eight-period words of the model with trip noise
// ============================================================================
// The model runs at one sensor resistance with its trip noise and seed, and
// the counter reads it on a 16 MHz clock of fixed phase. The first words
// after reset are dropped; then each word is printed as "word N".
`timescale 1s / 1fs

module jitter_tb #(
    // model, as the bench measured it at this corner
    parameter real    CF           = 2e-12,
    parameter real    VH_TRIP      = 1.1,
    parameter real    VL_TRIP      = 0.7,
    parameter real    RSRC_MID     = 1.0,
    parameter real    RSNK_MID     = 1.0,
    parameter real    TRIP_NOISE_V = 0.0,
    parameter integer SEED         = 1,

    // record
    parameter real    SENSOR_OHM   = 1e6,
    parameter integer WORDS        = 1000,
    parameter integer DROPPED      = 2
);

    localparam real CLOCK_HALF_S = 31.25e-9;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        q, qn;
    logic [19:0] word;
    logic        valid, overflow;

    always #(CLOCK_HALF_S) clk = ~clk;

    goomho_model #(
        .CF(CF), .VH_TRIP(VH_TRIP), .VL_TRIP(VL_TRIP),
        .RSRC_MID(RSRC_MID), .RSNK_MID(RSNK_MID),
        .TRIP_NOISE_V(TRIP_NOISE_V), .SEED(SEED)
    ) model (
        .q(q), .qn(qn)
    );

    // READY is high: the model is never held
    goomho_counter counter (
        .clk(clk), .rst_n(rst_n), .q(q), .ready(1'b1),
        .word(word), .valid(valid), .overflow(overflow)
    );

    // valid and word as sampled on the clock edge that follows the update
    task automatic next_word();
        do @(posedge clk); while (!valid);
    endtask

    initial begin
        model.set_sensor(SENSOR_OHM);
        #(1e-6) rst_n = 1'b1;

        repeat (DROPPED) next_word();
        for (int k = 0; k < WORDS; k++) begin
            next_word();
            if (overflow)
                $display("overflow at word %0d", k);
            else
                $display("word %0d", word);
        end
        $finish;
    end

endmodule

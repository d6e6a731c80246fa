// ============================================================================
// goomho_counter.sv    eight Q periods counted on the 16 MHz clock
// ============================================================================
// Q of the macro is asynchronous to clk. It passes two flip-flops, and each
// rising edge of the synchronised Q ends one period. The window runs from
// one rising edge to the eighth after it, and the next window starts on that
// same edge, so no period is lost; the word is the number of clk cycles in
// the window (4096 at 1 MOhm).
//
// After reset the first window opens only on a rising edge that follows a
// sampled low of the synchronised Q, so a reset released while Q is high
// cannot start a short window.
//
// The count runs in every state but the hold below. When it reaches
// 2^20 - 1 (about 256 MOhm) before the window closes, the word is published
// saturated with overflow and valid, and the next window waits for a rising
// edge. While waiting the count runs on, so a stopped Q is reported with
// overflow every 2^20 clocks (65.5 ms), from reset on as well.
//
// READY of the macro (high once VDD is good) passes its own two flip-flops,
// reset low by rst_n itself, so they fill while the reset is released and a
// counter released with READY high is ready from its first clock. While the
// synchronised ready is low (held) the counter closes an open window without
// publishing it, leaves word and overflow as they are, and stops the count
// at 0: a hold is no sensor fault and reports no overflow. When ready rises
// the count runs from 0, so the 2^20-clock timeout runs from the release as
// it runs from reset. After a hold the first rise of Q (the macro's release
// edge, whose half period ramps from the rail) is discarded with the whole
// period it begins, and the window opens on the second rise (DR-14).
//
// Ports
//   clk       16 MHz count clock
//   rst_n     asynchronous reset, active low, released synchronously
//   q         Q of the macro, asynchronous to clk
//   ready     READY of the macro, high once VDD is good, asynchronous to clk
//   word      clk cycles in the last eight Q periods
//   valid     one-cycle pulse when word is updated
//   overflow  word saturated at 2^20 - 1, held with word
// ============================================================================
module goomho_counter #(
    parameter int WIDTH   = 20,  // 2^20 - 1 cycles: 65.5 ms, about 256 MOhm
    parameter int PERIODS = 8    // Q periods in one window
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             q,
    input  logic             ready,
    output logic [WIDTH-1:0] word,
    output logic             valid,
    output logic             overflow
);

    localparam logic [WIDTH-1:0] FULL = '1;

    // reset release: asserted at once, released on a clock edge
    logic rst_meta, rst_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta <= 1'b0;
            rst_sync <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_sync <= rst_meta;
        end
    end

    // Q synchroniser and edge detector: the three flip-flops reset high, so
    // a rise needs a low of Q sampled after reset, and a Q already high at
    // release is no edge (DR-7)
    logic q_meta, q_sync, q_last;
    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            q_meta <= 1'b1;
            q_sync <= 1'b1;
            q_last <= 1'b1;
        end else begin
            q_meta <= q;
            q_sync <= q_meta;
            q_last <= q_sync;
        end
    end
    wire rise = q_sync & ~q_last;

    // READY synchroniser: reset low by rst_n, so the counter starts not
    // ready and has READY's level by the time rst_sync releases the rest
    logic ready_meta, ready_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
        end else begin
            ready_meta <= ready;
            ready_sync <= ready_meta;
        end
    end

    // window: open once a first rise is seen, closed by the eighth rise after
    // it or by a full count; after a hold the first rise only arms it
    localparam int                PW   = $clog2(PERIODS + 1);
    localparam logic [PW-1:0]     LAST = PW'(PERIODS - 1);
    logic                         open;
    logic                         discard;   // a hold was seen, its first rise not yet
    logic [PW-1:0]                periods;
    logic [WIDTH-1:0]             count;
    wire                          last = open && rise && periods == LAST;
    wire                          full = count == FULL;

    always_ff @(posedge clk or negedge rst_sync) begin
        if (!rst_sync) begin
            open     <= 1'b0;
            discard  <= 1'b0;
            periods  <= '0;
            count    <= '0;
            word     <= '0;
            valid    <= 1'b0;
            overflow <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (!ready_sync) begin
                // held: an open window is dropped unpublished, word and
                // overflow stay, and the count waits at 0 for the release
                open    <= 1'b0;
                discard <= 1'b1;
                periods <= '0;
                count   <= '0;
            end else if (last) begin
                // eighth rise: publish, and the same edge opens the next window
                word     <= count;
                valid    <= 1'b1;
                overflow <= 1'b0;
                periods  <= '0;
                count    <= WIDTH'(1);
            end else if (full) begin
                // saturated, in a window or waiting for its first edge
                word     <= FULL;
                valid    <= 1'b1;
                overflow <= 1'b1;
                open     <= 1'b0;
                periods  <= '0;
                count    <= '0;
            end else if (rise && !open && discard) begin
                // first rise after a hold: its period is dropped
                discard <= 1'b0;
                count   <= count + 1'b1;
            end else if (rise && !open) begin
                // first rise after reset, an overflow or a dropped period
                open    <= 1'b1;
                periods <= '0;
                count   <= WIDTH'(1);
            end else begin
                if (rise)
                    periods <= periods + 1'b1;
                count <= count + 1'b1;
            end
        end
    end

endmodule

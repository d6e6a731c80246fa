// ============================================================================
// counter_tb.sv    self-checking bench of the counter around the model
// ============================================================================
// The real-number model drives Q at the design values (T = 16 Cf R, no
// noise), and the counter counts it on a 16 MHz clock with a fixed phase to
// Q. The bench times the model's Q rising edges itself and checks each word
// against the clk cycles in the eight Q periods before it. One signal is
// the macro's READY: it holds the model and enters the counter. Each case
// prints one line, and the bench closes with a summary:
//
//   case NAME pass: what was seen
//   case NAME fail: what was seen
//   summary: N cases, F failures
//
// Cases, in two groups run as two processes (+group=running, +group=stopped)
//   words_100k, words_1m, words_20m   consecutive words at each resistance
//   release_q_high, release_q_low     first word after a release a quarter
//                                     period into a high or a low half (DR-7)
//   reset_mid_window                  outputs at 0 at once, whole window after
//   stop_mid_window                   Q stopped: overflow and 2^20 - 1 within
//                                     65.5 to 65.6 ms of the window start,
//                                     repeated 2^20 clocks apart (DR-8)
//   restart_after_overflow            whole windows once Q runs again
//   valid_pulse, word_held            valid one clock long; word and overflow
//                                     change only with it
//   stop_from_reset                   Q stopped from reset: overflow reports
//                                     from the release on, 2^20 clocks apart
//   release_from_hold                 counter released while READY holds the
//                                     model, then READY rises: the first word
//                                     is eight whole periods from the second
//                                     rise after the release (DR-14)
//   brownout_mid_window               READY low for 1 ms three periods into a
//                                     window at 1 MOhm: nothing published
//                                     while held, then whole windows (DR-14)
//   ready_toggle_stopped              Q stopped, READY low for 70, 1 and 1 ms
//                                     between stretches high: nothing
//                                     published until an overflow report
//                                     65.5 to 65.6 ms after the last release,
//                                     then whole windows once Q runs
//
// READY is high in every other case. Any publication more than four clocks
// into a READY-low interval (two for the synchroniser, one for the
// register, one of margin) counts against the case that held it.
//
// Run by scripts/counter_bench.tcl (iverilog -g2012, vvp), which reads
// these lines. No line holds an equals sign.
// ============================================================================
`timescale 1ns / 1ps

module counter_tb;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    localparam real CLK_NS   = 62.5;                 // 16 MHz
    localparam real PHASE_NS = 17.3;                 // first clk rise, fixed phase to Q
    localparam int  WIDTH    = 20;
    localparam real FULL_NS  = 1048576.0 * CLK_NS;   // 2^20 clocks, 65.536 ms
    localparam real OVER_MIN = 65.5e6;               // first overflow report after the
    localparam real OVER_MAX = 65.6e6;               // window start or the release, ns
    localparam real LIMIT_NS = 1.0e9;                // whole run, else no summary
    localparam real HELD_NS  = 4.0 * CLK_NS;         // READY low this long: nothing published
    localparam real BROWN_NS = 1.0e6;                // brown-out inside a window, 1 ms

    localparam logic [WIDTH-1:0] FULL = '1;

    // ------------------------------------------------------------------------
    // DUT
    // ------------------------------------------------------------------------
    logic             clk   = 1'b0;
    logic             rst_n = 1'b1;
    logic             ready = 1'b1;                  // READY of the macro
    wire              q, qn;
    logic [WIDTH-1:0] word;
    logic             valid, overflow;

    goomho_model dut (.ready(ready), .q(q), .qn(qn));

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
    // Every probe wakes on a change of Q or of the outputs, never on each
    // clock, so the 2^20-clock overflow runs cost the counter's events alone.

    // Q rising edges of the model, from a low to a high
    real  rises[$];
    logic q_was = 1'bx;
    always @(q) begin
        if (q_was === 1'b0 && q === 1'b1)
            rises.push_back($realtime);
        q_was = q;
    end

    // READY-low intervals: the time of the last fall
    real ready_fell = 0.0;
    always @(negedge ready)
        ready_fell = $realtime;

    // publications, read 0.1 ns after valid rises: time, word, overflow,
    // and the index of the last Q rise before; held counts those more than
    // HELD_NS into a READY-low interval
    int   held = 0;
    int   pubs = 0;
    real  pub_time[$];
    int   pub_word[$];
    bit   pub_over[$];
    int   pub_rise[$];
    always @(posedge valid) begin
        #0.1;
        pub_time.push_back($realtime);
        pub_word.push_back(word);
        pub_over.push_back(overflow === 1'b1);
        pub_rise.push_back(rises.size() - 1);
        if (ready === 1'b0 && $realtime - ready_fell > HELD_NS)
            held = held + 1;
        pubs = pubs + 1;
    end

    // valid pulses and their length, from the first reset on
    bit  watching = 1'b0;
    int  pulses = 0;
    int  long_pulses = 0;
    int  unknown_valid = 0;
    real valid_rose = 0.0;
    always @(valid) begin
        if (watching) begin
            if (valid === 1'b1) begin
                pulses     = pulses + 1;
                valid_rose = $realtime;
            end else if (valid === 1'b0) begin
                if ($realtime - valid_rose > CLK_NS + 0.5)
                    long_pulses = long_pulses + 1;
            end else
                unknown_valid = unknown_valid + 1;
        end
    end

    // a pulse still high at the end is long too
    function automatic int long_total();
        if (valid === 1'b1 && $realtime - valid_rose > CLK_NS + 0.5)
            return long_pulses + 1;
        return long_pulses;
    endfunction

    // word and overflow change only with valid, or by a reset
    int changes = 0;
    int silent_changes = 0;
    always @(word or overflow) begin
        if (watching && rst_n === 1'b1) begin
            #0.1;
            changes = changes + 1;
            if (valid !== 1'b1)
                silent_changes = silent_changes + 1;
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int cases = 0;
    int failures = 0;

    function automatic void report(input string name, input bit pass, input string seen);
        cases = cases + 1;
        if (!pass)
            failures = failures + 1;
        $display("case %s %s: %s", name, pass ? "pass" : "fail", seen);
    endfunction

    // word of publication k less the clk cycles in the eight Q periods that
    // end at its last rise; a huge value if fewer than eight were timed
    function automatic real word_error(input int k);
        int last;
        last = pub_rise[k];
        if (last < 8)
            return 1.0e9;
        return pub_word[k] - (rises[last] - rises[last - 8]) / CLK_NS;
    endfunction

    function automatic string level(input bit zero);
        string text;
        text = zero ? "at 0" : "not at 0";
        return text;
    endfunction

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // nominal period of the model at a sensor resistance, ns
    function automatic real period_ns(input real ohm);
        return 32.0e-12 * ohm * 1.0e9;
    endfunction

    // waits until publication k exists or limit_ns have passed; 1 if it came
    task automatic wait_pub(input int k, input real limit_ns, output bit came);
        fork
            wait (pubs > k);
            #(limit_ns);
        join_any
        disable fork;
        came = (pubs > k);
    endtask

    task automatic wait_rises(input int n);
        repeat (n) @(posedge q);
    endtask

    // a new sensor, one whole period at it, then the counter held in reset
    task automatic settle(input real ohm);
        rst_n = 1'b0;
        dut.set_sensor(ohm);
        wait_rises(2);
        #(10.0 * CLK_NS);
    endtask

    // a reset released at 1 MOhm, up to the first word after it
    task automatic release_at_1m(output int first, output bit came);
        settle(1.0e6);
        first = pubs;
        rst_n = 1'b1;
        wait_pub(first, 12.0 * period_ns(1.0e6), came);
    endtask

    // a third of a period into the third window period from here
    task automatic into_window();
        wait_rises(3);
        #(period_ns(1.0e6) / 3.0);
    endtask

    // checks count consecutive words from publication first on: each less
    // than one count from its eight periods (a whole number of clk cycles
    // between two sampled edges is never a count or more off), none an
    // overflow, eight Q rises apart, and the eight periods before the first
    // of them all after start_ns
    task automatic check_words(input int first, input int count, input real ohm,
                               input real start_ns, output bit pass, output string seen);
        bit  came;
        real error, worst;
        int  k, bad, lost;
        pass  = 1'b1;
        worst = 0.0;
        bad   = 0;
        lost  = 0;
        for (k = first; k < first + count; k++) begin
            wait_pub(k, 12.0 * period_ns(ohm), came);
            if (!came) begin
                pass = 1'b0;
                seen = $sformatf("word %0d of %0d never came", k - first + 1, count);
                return;
            end
            error = word_error(k);
            if (magnitude(error) > magnitude(worst))
                worst = error;
            if (pub_over[k] || magnitude(error) >= 1.0)
                bad = bad + 1;
            if (k > first && pub_rise[k] - pub_rise[k - 1] != 8)
                lost = lost + 1;
        end
        if (bad > 0 || lost > 0)
            pass = 1'b0;
        seen = $sformatf("%0d words from %0d, worst error %.3f counts, %0d a count or more off or overflowed, %0d not eight rises apart",
                         count, pub_word[first], worst, bad, lost);
        if (pub_rise[first] < 8 || rises[pub_rise[first] - 8] <= start_ns) begin
            pass = 1'b0;
            seen = {seen, "; the eight periods before the first word begin before the release"};
        end
    endtask

    // words at one sensor resistance, from a release at any level of Q
    task automatic case_words(input string name, input real ohm, input int count);
        bit    pass;
        string seen;
        int    first;
        settle(ohm);
        first = pubs;
        rst_n = 1'b1;
        check_words(first, count, ohm, $realtime, pass, seen);
        report(name, pass, seen);
    endtask

    // reset released a quarter period into a high or a low half of Q: the
    // first word is the first whole window, eight periods from the first
    // rise after the release
    task automatic case_release(input string name, input bit high);
        bit    pass;
        string seen;
        int    first, timed;
        real   released;
        settle(1.0e6);
        if (high)
            @(posedge q);
        else
            @(negedge q);
        #(period_ns(1.0e6) / 4.0);
        first    = pubs;
        timed    = rises.size();
        released = $realtime;
        rst_n    = 1'b1;
        check_words(first, 2, 1.0e6, released, pass, seen);
        if (pubs > first && pub_rise[first] - timed + 1 != 9) begin
            pass = 1'b0;
            seen = $sformatf("%s; first word at rise %0d after the release, not 9",
                             seen, pub_rise[first] - timed + 1);
        end
        report(name, pass, seen);
    endtask

    // reset asserted mid-window: word, valid and overflow at 0 at once and
    // through the reset; the next word after the release a whole window
    task automatic case_reset_mid_window();
        bit    pass, came, zero_at_once, zero_held;
        string seen, words_seen;
        int    first;
        logic [WIDTH-1:0] word_before;
        release_at_1m(first, came);
        into_window();
        word_before = word;
        rst_n = 1'b0;
        #0.1;
        zero_at_once = (word === '0 && valid === 1'b0 && overflow === 1'b0);
        #(20.0 * CLK_NS);
        zero_held = (word === '0 && valid === 1'b0 && overflow === 1'b0);
        first = pubs;
        rst_n = 1'b1;
        check_words(first, 1, 1.0e6, $realtime, pass, words_seen);
        pass = pass && came && word_before != '0 && zero_at_once && zero_held;
        seen = $sformatf("word %0d before the reset, outputs %s 0.1 ns after it and %s 20 clocks on; after the release %s",
                         word_before, level(zero_at_once), level(zero_held), words_seen);
        report("reset_mid_window", pass, seen);
    endtask

    // publications first to first + count - 1 are overflow reports with the
    // word at 2^20 - 1, the first within OVER_MIN to OVER_MAX of start_ns,
    // the next ones 2^20 clocks apart
    task automatic check_overflows(input int first, input int count, input real start_ns,
                                   output bit pass, output string seen);
        bit  came;
        real after, spacing;
        int  k, apart;
        pass  = 1'b1;
        apart = 0;
        for (k = first; k < first + count; k++) begin
            wait_pub(k, 1.1 * OVER_MAX, came);
            if (!came) begin
                pass = 1'b0;
                seen = $sformatf("overflow report %0d of %0d never came", k - first + 1, count);
                return;
            end
            if (!pub_over[k] || pub_word[k] != FULL)
                pass = 1'b0;
            if (k > first) begin
                spacing = pub_time[k] - pub_time[k - 1];
                if (magnitude(spacing - FULL_NS) < 1.0)
                    apart = apart + 1;
                else
                    pass = 1'b0;
            end
        end
        after = pub_time[first] - start_ns;
        if (after < OVER_MIN || after > OVER_MAX)
            pass = 1'b0;
        seen = $sformatf("first report %.4f ms after, %0d of %0d later ones 2^20 clocks apart, words %0d %0d, overflow %0d %0d",
                         after * 1.0e-6, apart, count - 1, pub_word[first], pub_word[first + count - 1],
                         pub_over[first], pub_over[first + count - 1]);
    endtask

    // Q stopped three periods into a window: overflow reports from the
    // window start on; then Q restarts and the next words are whole windows
    task automatic case_stop_mid_window();
        bit    pass, came;
        string seen;
        int    first;
        real   window_start;
        release_at_1m(first, came);
        window_start = came ? rises[pub_rise[first]] : 0.0;
        into_window();
        dut.set_sensor(0.0);
        check_overflows(first + 1, 2, window_start, pass, seen);
        report("stop_mid_window", pass && came, seen);

        first = pubs;
        dut.set_sensor(1.0e6);
        check_words(first, 2, 1.0e6, $realtime, pass, seen);
        report("restart_after_overflow", pass, seen);
    endtask

    // Q stopped before the reset: overflow reports from the release on,
    // each a one-clock pulse that alone changes the word
    task automatic case_stop_from_reset();
        bit    pass;
        string seen;
        int    first;
        real   released;
        settle(1.0e6);
        dut.set_sensor(0.0);
        #(5.0 * period_ns(1.0e6));
        first    = pubs;
        released = $realtime;
        rst_n    = 1'b1;
        check_overflows(first, 2, released, pass, seen);
        pass = pass && long_total() == 0 && unknown_valid == 0 && silent_changes == 0;
        seen = $sformatf("%s; %0d valid pulses longer than one clock or unknown, %0d changes without valid",
                         seen, long_total() + unknown_valid, silent_changes);
        report("stop_from_reset", pass, seen);
    endtask

    // the first word after READY rises: within one count of eight nominal
    // periods, and eight whole periods from the second Q rise after the
    // release on (timed is the count of rises timed before the release, so
    // the release edge is rise 1 and the first word ends at rise 10 or later)
    task automatic check_first_after_release(input int first, input int timed, input real ohm,
                                             inout bit pass, inout string seen);
        real error;
        int  at;
        if (pubs <= first)
            return;
        error = pub_word[first] - 8.0 * period_ns(ohm) / CLK_NS;
        at    = pub_rise[first] - timed + 1;
        if (magnitude(error) >= 1.0 || pub_over[first] || at < 10)
            pass = 1'b0;
        seen = $sformatf("%s; first word %.3f counts from eight nominal periods, at rise %0d after the release",
                         seen, error, at);
    endtask

    // counter released from reset while READY holds the model (Q low, VINT
    // at the rail), then READY rises and Q rises with it
    task automatic case_release_from_hold();
        bit    pass;
        string seen;
        int    first, timed, held_before;
        real   released;
        settle(1.0e6);
        ready = 1'b0;
        #(2.0 * period_ns(1.0e6));
        first       = pubs;
        held_before = held;
        rst_n       = 1'b1;
        #(3.0 * period_ns(1.0e6));
        timed    = rises.size();
        released = $realtime;
        ready    = 1'b1;
        check_words(first, 2, 1.0e6, released, pass, seen);
        check_first_after_release(first, timed, 1.0e6, pass, seen);
        pass = pass && held == held_before;
        seen = $sformatf("%s; %0d published while held", seen, held - held_before);
        report("release_from_hold", pass, seen);
    endtask

    // READY low for 1 ms three periods and a third into a window at 1 MOhm:
    // nothing published while held, word and overflow unchanged, and the
    // words after the release whole windows that begin after it
    task automatic case_brownout_mid_window();
        bit    pass, came, kept;
        string seen, kept_text;
        int    first, timed, during;
        real   released;
        logic [WIDTH-1:0] word_before;
        logic             over_before;
        release_at_1m(first, came);
        into_window();
        word_before = word;
        over_before = overflow;
        first       = pubs;
        ready       = 1'b0;
        #(BROWN_NS);
        during   = pubs - first;
        kept     = (word === word_before && overflow === over_before);
        timed    = rises.size();
        released = $realtime;
        ready    = 1'b1;
        check_words(pubs, 2, 1.0e6, released, pass, seen);
        check_first_after_release(first + during, timed, 1.0e6, pass, seen);
        pass = pass && came && during == 0 && kept && word_before != '0;
        kept_text = "changed";
        if (kept)
            kept_text = "kept";
        seen = $sformatf("%0d published while held, word %0d and overflow %0d %s; after the release %s",
                         during, word_before, over_before, kept_text, seen);
        report("brownout_mid_window", pass, seen);
    endtask

    // Q stopped (open sensor) from reset; READY high 40 ms, low 70 ms (more
    // than the timeout), high 40 ms, low 1 ms, high 10 ms, low 1 ms, then
    // high: nothing published before an overflow report 65.5 to 65.6 ms
    // after the last release; then Q runs and the words are whole windows
    task automatic case_ready_toggle_stopped();
        bit    pass, came, words_pass;
        string seen, words_seen;
        int    first, quiet, held_before;
        real   released;
        settle(1.0e6);
        dut.set_sensor(0.0);
        #(5.0 * period_ns(1.0e6));
        first       = pubs;
        held_before = held;
        rst_n       = 1'b1;
        #(40.0e6);  ready = 1'b0;
        #(70.0e6);  ready = 1'b1;
        #(40.0e6);  ready = 1'b0;
        #(1.0e6);   ready = 1'b1;
        #(10.0e6);  ready = 1'b0;
        #(1.0e6);
        quiet    = pubs - first;
        released = $realtime;
        ready    = 1'b1;
        check_overflows(first, 1, released, pass, seen);
        if (pubs > first && pub_time[first] < released) begin
            pass = 1'b0;
            seen = {seen, "; a publication came before the last release"};
        end
        dut.set_sensor(1.0e6);
        check_words(pubs, 2, 1.0e6, $realtime, words_pass, words_seen);
        pass = pass && words_pass && quiet == 0 && held == held_before;
        seen = $sformatf("%0d published before the last release, %0d while held; %s; once Q runs %s",
                         quiet, held - held_before, seen, words_seen);
        report("ready_toggle_stopped", pass, seen);
    endtask

    // ------------------------------------------------------------------------
    // Control
    // ------------------------------------------------------------------------
    // Two groups, run as two processes so that the four 2^20-clock waits
    // share the time: +group=running and +group=stopped.
    string group;

    initial begin
        if (!$value$plusargs("group=%s", group) || (group != "running" && group != "stopped")) begin
            $display("counter_tb: give +group=running or +group=stopped");
            $fatal(1);
        end
        #1.0;
        rst_n = 1'b0;
        #(3.0 * CLK_NS);
        watching = 1'b1;

        if (group == "running") begin
            case_words("words_100k", 1.0e5, 6);
            case_words("words_1m", 1.0e6, 4);
            case_words("words_20m", 2.0e7, 3);
            case_release("release_q_high", 1'b1);
            case_release("release_q_low", 1'b0);
            case_reset_mid_window();
            case_stop_mid_window();
            case_release_from_hold();
            case_brownout_mid_window();
            report("valid_pulse", pulses > 0 && long_total() == 0 && unknown_valid == 0,
                   $sformatf("%0d pulses, %0d longer than one clock, %0d changes to an unknown",
                             pulses, long_total(), unknown_valid));
            report("word_held", changes > 0 && silent_changes == 0,
                   $sformatf("%0d changes of word or overflow out of reset, %0d without valid",
                             changes, silent_changes));
        end else begin
            case_stop_from_reset();
            case_ready_toggle_stopped();
        end

        $display("summary: %0d cases, %0d failures", cases, failures);
        $finish;
    end

    initial begin
        #(LIMIT_NS);
        $display("counter_tb: run time limit reached, no summary");
        $fatal(1);
    end

endmodule

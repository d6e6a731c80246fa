// ============================================================================
// goomho_model.sv    real-number model of the resistance-to-period oscillator
// ============================================================================
// Q = 0: the source current Isrc flows into VG and VINT falls toward VL.
// Q = 1: the sink current Isnk is drawn from VG and VINT rises toward VH.
//
// The steered currents are the sensor current V(SENSE)/R through the mirror,
// 10:1 with the ratio error of each output, plus the signed leakage into VG
// of that latch state:
//
//   If = rsrc(R) V(SENSE)(R) / (10 R) + Lsrc       VINT falls at sf = If / Cf
//   Ir = rsnk(R) V(SENSE)(R) / (10 R) - Lsnk       VINT rises at sr = Ir / Cf
//
// A comparator trips when VINT crosses its trip point; the current reverses
// a loop delay d(s) later, and VINT lags the integrated charge by the
// integrator lag g(s). The integrated charge x (as a voltage on Cf) so turns
// round beyond each trip point by the slope times delay and lag:
//
//   xtop = VH' + sr (dH(sr) + g(sr))        xbot = VL' - sf (dL(sf) + g(sf))
//
// Each switch edge puts a charge Q into VG, a step of -Q/Cf in x. Each half
// period is the window charge over the steered current:
//
//   Tfall = (Cf (xtop - xbot) - Qsrc) / If         (Q low)
//   Trise = (Cf (xtop - xbot) + Qsnk) / Ir         (Q high)
//
// d(s) and g(s) are read at three slopes and interpolated in ln s, carried
// on beyond the ends; V(SENSE)
// and the mirror ratios are read at three resistances and interpolated in
// ln R, held beyond the ends. A noise voltage drawn at each trip, with rms
// TRIP_NOISE_V referred to VINT, gives the period jitter. With no sensor
// current (R open) Q holds its level.
//
// READY low holds the macro: the latch and the steering stay with Q low and
// QN high, the source current drives VINT to its bottom rail (HOLD_RAIL_V)
// and comparator L's output is set. At release the latch takes that set at
// once, so Q rises with the release, the switch edge puts its charge, and
// the first half period ramps from the rail to the turning point above VH;
// the periods after it are the normal ones. READY is released by default.
//
// The defaults are the design's values: Cf = 2 pF, trips at 1.1 and 0.7 V,
// V(SENSE) = 0.5 V, exact mirrors, no delay, leakage, charge or noise, which
// give T = 16 Cf R. The model bench fits every parameter from the blocks.
// ============================================================================
`timescale 1s / 1fs

module goomho_model #(
    // window
    parameter real CF       = 2e-12,   // feedback capacitance, F
    parameter real VH_TRIP  = 1.1,     // VINT where comparator H trips, V
    parameter real VL_TRIP  = 0.7,     // VINT where comparator L trips, V

    // V-to-I and mirror, at three sensor resistances
    parameter real R_LOW         = 1e5,  // ohm
    parameter real R_MID         = 1e6,
    parameter real R_HIGH        = 2e7,
    parameter real SENSE_LOW     = 0.5,  // V(SENSE), V
    parameter real SENSE_MID     = 0.5,
    parameter real SENSE_HIGH    = 0.5,
    parameter real RSRC_LOW      = 1.0,  // source output against Is/10
    parameter real RSRC_MID      = 1.0,
    parameter real RSRC_HIGH     = 1.0,
    parameter real RSNK_LOW      = 1.0,  // sink output against Is/10
    parameter real RSNK_MID      = 1.0,
    parameter real RSNK_HIGH     = 1.0,

    // loop delay and integrator lag, at three slopes of VINT
    parameter real S_FAST        = 2.5e5,  // V/s (100 kOhm)
    parameter real S_MID         = 2.5e4,  // V/s (1 MOhm)
    parameter real S_SLOW        = 1.25e3, // V/s (20 MOhm)
    parameter real DH_FAST       = 0.0,    // trip of H to current reversal, s
    parameter real DH_MID        = 0.0,
    parameter real DH_SLOW       = 0.0,
    parameter real DL_FAST       = 0.0,    // trip of L to current reversal, s
    parameter real DL_MID        = 0.0,
    parameter real DL_SLOW       = 0.0,
    parameter real LAG_FAST      = 0.0,    // VINT behind the integrated charge, s
    parameter real LAG_MID       = 0.0,
    parameter real LAG_SLOW      = 0.0,

    // leakage and switch charge, signed, into VG
    parameter real LEAK_SRC      = 0.0,  // with the source on (Q low), A
    parameter real LEAK_SNK      = 0.0,  // with the sink on (Q high), A
    parameter real CHARGE_SRC    = 0.0,  // at the edge that turns the source on, C
    parameter real CHARGE_SNK    = 0.0,  // at the edge that turns the sink on, C

    // jitter
    parameter real    TRIP_NOISE_V = 0.0,  // rms noise at each trip, referred to VINT
    parameter integer SEED         = 1,

    // hold
    parameter real    HOLD_RAIL_V  = 0.0   // VINT while READY holds the macro, V
) (
    input  logic ready = 1'b1,  // READY of the macro; 0 holds it
    output logic q,
    output logic qn
);

    // ------------------------------------------------------------------------
    // Sensor
    // ------------------------------------------------------------------------
    // set by the bench with set_sensor(); 0 or less is an open sensor
    real  sensor_ohm = 1e6;
    event sensor_changed;

    task automatic set_sensor(input real ohm);
        sensor_ohm = ohm;
        -> sensor_changed;
    endtask

    // ------------------------------------------------------------------------
    // Interpolation
    // ------------------------------------------------------------------------
    // y at x from three points, linear in ln x, held beyond the ends
    function automatic real held(input real x, input real x1, input real y1,
                                 input real x2, input real y2,
                                 input real x3, input real y3);
        real lo, hi;
        lo = (x1 < x3) ? x1 : x3;
        hi = (x1 < x3) ? x3 : x1;
        if (x <= lo) return (x1 < x3) ? y1 : y3;
        if (x >= hi) return (x1 < x3) ? y3 : y1;
        return line_in_log(x, x1, y1, x2, y2, x3, y3);
    endfunction

    // y at x from three points, linear in ln x on the nearer pair, carried on
    // beyond the ends
    function automatic real line_in_log(input real x, input real x1, input real y1,
                                        input real x2, input real y2,
                                        input real x3, input real y3);
        if ((x - x2) * (x1 - x2) > 0)
            return y2 + (y1 - y2) * $ln(x / x2) / $ln(x1 / x2);
        return y2 + (y3 - y2) * $ln(x / x2) / $ln(x3 / x2);
    endfunction

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------
    function automatic real sensor_tenth(input real ohm);
        return held(ohm, R_LOW, SENSE_LOW, R_MID, SENSE_MID, R_HIGH, SENSE_HIGH) / ohm / 10.0;
    endfunction

    // current into VG that makes VINT fall, source on
    function automatic real current_fall(input real ohm);
        if (ohm <= 0.0) return 0.0;
        return held(ohm, R_LOW, RSRC_LOW, R_MID, RSRC_MID, R_HIGH, RSRC_HIGH)
               * sensor_tenth(ohm) + LEAK_SRC;
    endfunction

    // current out of VG that makes VINT rise, sink on
    function automatic real current_rise(input real ohm);
        if (ohm <= 0.0) return 0.0;
        return held(ohm, R_LOW, RSNK_LOW, R_MID, RSNK_MID, R_HIGH, RSNK_HIGH)
               * sensor_tenth(ohm) - LEAK_SNK;
    endfunction

    // delay and lag at slope s; none with no slope, where ln s has no value.
    // A delay may be negative: it runs from the trip point of the block
    // bench, so it also holds what moves the trip in the loop (the VCM
    // divider's current through the reference pins)
    function automatic real at_slope(input real s, input real fast, input real mid,
                                     input real slow);
        if (s <= 0.0)
            return 0.0;
        return line_in_log(s, S_FAST, fast, S_MID, mid, S_SLOW, slow);
    endfunction

    // turning points of the integrated charge, as a voltage on Cf
    function automatic real x_top(input real ohm, input real noise);
        real sr;
        sr = current_rise(ohm) / CF;
        return VH_TRIP + noise + sr * (at_slope(sr, DH_FAST, DH_MID, DH_SLOW)
                                     + at_slope(sr, LAG_FAST, LAG_MID, LAG_SLOW));
    endfunction

    function automatic real x_bottom(input real ohm, input real noise);
        real sf;
        sf = current_fall(ohm) / CF;
        return VL_TRIP + noise - sf * (at_slope(sf, DL_FAST, DL_MID, DL_SLOW)
                                     + at_slope(sf, LAG_FAST, LAG_MID, LAG_SLOW));
    endfunction

    // half periods at a fixed sensor, for the benches and the long sweeps
    function automatic real half_fall(input real ohm);
        return (CF * (x_top(ohm, 0.0) - x_bottom(ohm, 0.0)) - CHARGE_SRC) / current_fall(ohm);
    endfunction

    function automatic real half_rise(input real ohm);
        return (CF * (x_top(ohm, 0.0) - x_bottom(ohm, 0.0)) + CHARGE_SNK) / current_rise(ohm);
    endfunction

    function automatic real period(input real ohm);
        return half_fall(ohm) + half_rise(ohm);
    endfunction

    // ------------------------------------------------------------------------
    // Noise
    // ------------------------------------------------------------------------
    integer seed = SEED;

    // one normal draw, Box-Muller on two uniform draws in (0, 1)
    function automatic real normal();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // ------------------------------------------------------------------------
    // Oscillation
    // ------------------------------------------------------------------------
    // x runs between the turning points; a change of sensor mid-way is taken
    // at once for the rest of the half period
    real x;        // integrated charge on Cf, V
    real noise;    // trip noise of this half's threshold

    assign qn = ~q;

    // turning point of this half: the top with the sink on (Q high), the
    // bottom with the source on
    function automatic real turning_point(input logic rising);
        return rising ? x_top(sensor_ohm, noise) : x_bottom(sensor_ohm, noise);
    endfunction

    // |dx/dt| of this half, V/s
    function automatic real half_slope(input logic rising);
        return (rising ? current_rise(sensor_ohm) : current_fall(sensor_ohm)) / CF;
    endfunction

    // x runs to the turning point of this half at the steered current's
    // slope, waiting where there is none
    task automatic run_half(input logic rising);
        real     direction, target, slope;
        realtime since;
        logic    changed;  // the sensor changed before the turning point
        direction = rising ? 1.0 : -1.0;
        target = turning_point(rising);
        while (direction * (target - x) > 0.0) begin
            slope = half_slope(rising);
            since = $realtime;
            if (slope > 0.0) begin
                changed = 1'b0;
                fork : half
                    #(direction * (target - x) / slope);
                    begin @(sensor_changed); changed = 1'b1; end
                join_any
                disable half;
                if (changed) x = x + direction * slope * ($realtime - since);
                else x = target;
            end else
                @(sensor_changed);
            target = turning_point(rising);
        end
    endtask

    // one half period after another, from the present Q and x
    task automatic oscillate();
        forever begin
            noise = TRIP_NOISE_V * normal();
            run_half(q);
            // the switch edge puts its charge into VG: a step of -Q/Cf in x
            x = x - (q ? CHARGE_SRC : CHARGE_SNK) / CF;
            q = ~q;
        end
    endtask

    // ------------------------------------------------------------------------
    // Hold
    // ------------------------------------------------------------------------
    // READY low stops the oscillation at once: Q low, x at the bottom rail.
    // At release comparator L has the latch set, so Q rises with the sink's
    // switch charge and the first half ramps up from the rail.
    initial begin
        q = 1'b1;
        x = VL_TRIP;
        forever begin
            if (ready !== 1'b0) begin
                fork
                    oscillate();
                    wait (ready === 1'b0);
                join_any
                disable fork;
            end
            q = 1'b0;
            x = HOLD_RAIL_V;
            wait (ready !== 1'b0);
            x = x - CHARGE_SNK / CF;
            q = 1'b1;
        end
    end

endmodule

Goomho datasheet
================

Every figure in this datasheet names its run and its view. "CI" is
`bash .ci/run` on a fresh clone of commit 1938e4f, which runs `make
check`: the own tests, then `signoff run` on both configurations.
"Sign-off" is the earlier `make signoff` on commit 1e4932d, before the
power-up hold was added; sections 4 and 6 to 11 keep its figures where
they name it, and section 3 shows that CI reprints every row within a
few units of its last digit. Both runs simulate the whole circuit with
the drawn core extracted (capacitance only) and the bias, V-to-I buffer,
comparators, latch and supply-good detector on the schematic with
estimated wire loads; block benches named as such run the schematic
cells. Model figures are marked as the model's. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high)
and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

1. Description and block diagram
--------------------------------

Goomho converts the resistance of a conductive-polymer gas sensor of
100 kOhm to 20 MOhm into the period of a square wave. A V-to-I buffer
forces VREF = 0.5 V across the sensor, a low-voltage cascode mirror copies
a tenth of the sensor current as a source and a sink current, and a
latch steers one of them into a Miller integrator with Cf = 2 pF. Two
comparators turn the integrator output around at VL = 0.7 V and
VH = 1.1 V. An idle output is
steered into VINT by a dump switch, so its mirror units stay saturated
and return no charge to VG when it is switched back. The period is

    T = 16 Cf R + 2 (dH + dL)

where dH and dL are the loop delays at the two thresholds. The law
16 Cf R is 32 ps/ohm, 3.2 us at 100 kOhm and 640 us at 20 MOhm. The
macro runs from 1.62 to 1.98 V over 0 to 70 C on SKY130 1.8 V devices,
except where the supply-good detector holds it (section 13.1). A fast
die does not start at 1.62 V from 0 C to about room temperature. A die
with fast NMOS and slow PMOS does not start at 1.62 V at any
temperature, nor at 1.8 V from 0 C to above room temperature.

A supply-good detector holds the latch reset, with Q still, until VDD
is good, and tells the counter through the pin READY (section 13). The
blocks and their signals are drawn below. The counter is logic on the
MCU side of Q.

::

    VREF -> [vtoi: OTA + nfet_01v8_lvt follower] -> SENSE -- R || 5 pF -- VSS
                         | Is (follower drain, ID)
                         v
      [mirror: PMOS LV cascode 10:1:1, replica cascode bias] --Is/10--> [NMOS 1:1]
                         | source Is/10                                  | sink Is/10
          [steer: PMOS switch, idle into VINT]        [steer: NMOS switch, idle into VINT]
                         +--------------------> VG <----------------------+
                                                |
                     VH, VL -> [divider: VCM = 0.9 V, 1.2 MOhm a side]
                                                v
                                   [integrator: OTA, Cf = 2 pF] -> VINT
        VINT > VH -> [comparator H] -> R --+
        VINT < VL -> [comparator L] -> S --+-> [NOR SR latch] -> Q, QN -> steer, pins
                                                    ^ HOLD        |
                       VDD -> [supply_good: hysteresis] -> READY  |
                                                           |      |
                  clk 16 MHz, rst_n -> [counter: 2-flop syncs on q and ready, 8 periods]
                                                                  -> word, valid, overflow

2. Pins
-------

The analog macro has the pins listed below.

======  =========  ==============  ==========================================
Pin     Direction  Nominal         Bench source
======  =========  ==============  ==========================================
VDD     supply     1.62 to 1.98 V  ramp or DC, 10 ohm series
VSS     ground     0 V
VREF    input      0.5 V           1 kOhm series, 2 pF pin load
VH      input      1.1 V           1 kOhm series, 2 pF pin load
VL      input      0.7 V           1 kOhm series, 2 pF pin load
IBIAS   input      100 nA in       current source, 1 GOhm and 1 pF across
SENSE   analog     0.5 V           sensor R to VSS with 5 pF across
Q, QN   output     CMOS levels     20 fF each, plus a counter input on Q
READY   output     CMOS levels     20 fF, plus a counter input; high once
                                   VDD is good
======  =========  ==============  ==========================================

The counter's pins are listed in section 7.

3. Electrical characteristics
-----------------------------

Every row of the specification is listed below with its figure at each
corner from CI on commit 1938e4f, with its view. That run came before
the comparators, the bias lines, the V-to-I buffer and the steer's sink
switch were changed for a 1.50 V good supply (section 14). A whole CI run
of this release did not finish within its work; the rows that were run
again on this release, with their runs, are listed in the README
(Results) and in section 14. The figures below are the earlier ones. The analog rows are whole-circuit runs
with the core extracted unless the view says otherwise; the phase
margins are AC runs of the schematic blocks, and leakage is taken at
70 C at every corner with the schematic mirror, switches and integrator,
whose pieces of VG only the schematic keeps apart. The logic rows run
once, as the limits say, and the enob row comes from the jitter bench.
The CI figures equal those of sign-off on commit 1e4932d to the digits
shown, except power (26.48 uW then, 26.64 uW now with the detector's
0.09 uA), linearity at ss_cold (0.315 then, 0.314 % now), linearity_high
(0.148 then, 0.144 %), the start-up row, which now takes three ramps
(section 13), and the flow, which now carries the ready input
(section 7). Linearity is the largest error against each corner's own
least-squares line weighted by 1/T^2, that is, the line fitted on the
error in percent of reading. A line fitted without weights minimises the
error in seconds, where 0.1 % at 20 MOhm weighs as much as 20 % at
100 kOhm, so the long periods set it.

=========================================  ========  ========  ========  ============  ===================
Row and figure                             tt        ss_cold   ff_hot    Limit         View
=========================================  ========  ========  ========  ============  ===================
function, period at 1 MOhm (us)            32.33     36.42     28.48     25.6 to 38.4  core extracted
linearity, 100k to 20M (% of reading)      0.291     0.314     0.263     2 max         core extracted
gain against 32 ps/ohm (%)                 -0.11     +12.47    -12.06    +-20          core extracted
gain_mismatch, 40 samples, lowest (%)      -2.57     +9.71     -14.21    -20 min       core extracted
gain_mismatch, 40 samples, highest (%)     +1.81     +14.56    -10.29    +20 max       core extracted
power at 100 kOhm (uW)                     26.64                         40 max        core extracted
supply, period shift 1.62 to 1.98 V (%)    0.058     0.137     0.041     1 max         core extracted
pm_vtoi_100k (deg)                         89.9      91.3      87.7      55 min        schematic
pm_vtoi_20m (deg)                          68.6      72.5      63.8      55 min        schematic
pm_integrator (deg)                        79.1      83.9      73.6      55 min        schematic
startup, worst of three ramps (%)          0.0028    0.0005    0.0546    1 max         core extracted
leakage into VG at 70 C (pA)               1.94      1.76      2.12      25 max        schematic blocks
model, agreement at 1 MOhm (%)             0.064     0.096     0.097     2 max         model against core
                                                                                       extracted
model_unfitted, 300k, 3M, 10M (%)          0.296     0.258     0.192     2 max         model against core
                                                                                       extracted
counter, bench failures                    0                             0             RTL, Icarus
counter_reset, unknown output bits         0                             0             RTL, Icarus
flow_violations                            0                             0             routed counter
flow setup slack, slow corner (ns)         4.112                         0 min         routed counter
flow hold slack, slow corner (ns)          0.245                         0 min         routed counter
flow setup slack, fast corner (ns)         4.629                         0 min         routed counter
flow hold slack, fast corner (ns)          0.109                         0 min         routed counter
linearity_high, 20M to 100M (%, stretch)   0.144                         5 max         core extracted
enob at 1 MOhm (bits, stretch)             10.99     11.15     10.79     12 min        model, .noise
                                                                                       estimate
=========================================  ========  ========  ========  ============  ===================

The project's own rows on the model and on the power-up hold are listed
below (CI). The supply-good rows hold 40 mismatch samples at every
corner; two of them are open (section 13).

=========================================  ========  ========  ========  ============  ===================
Project row and figure                     tt        ss_cold   ff_hot    Limit         View
=========================================  ========  ========  ========  ============  ===================
model_unfitted, 300k, 3M, 10M (%)          0.296     0.258     0.192     2 max         model against core
                                                                                       extracted
supply_good_release, 40 samples, high (V)  1.5916    1.5682    1.6022    1.60 max      schematic
supply_good_release, 40 samples, low (V)   1.5722    1.5480    1.5833    1.56, 1.55,   schematic
                                                                         1.52 min
supply_good_hysteresis, 40 samples (mV)    66.7      72.3      64.8      30 min        schematic
supply_good_current at 1.8 V (uA)          0.087                         0.3 max       schematic
READY release on 1 ms, highest case (V)    1.5857    1.5615    1.5970    as release    core extracted
READY release spread over the cases (mV)   0.07      0.00      1.99      5 max         core extracted
brownout_held_edges, dip to 1.2 V          0         0         0         0             core extracted
brownout_recovery, fourth period (%)       0.0006    0.0004    0.00002   1 max         core extracted
=========================================  ========  ========  ========  ============  ===================

The function row at tt is the row function_typical. The project row
gain_mismatch_margin holds the same 40 samples within 17 % (worst
+14.56 % at ss_cold, sample 23), and the project rows on sensor faults
are in section 5. The logic rows are one run each; the flow's slow and
fast corners are the standard cells' ss_100C_1v60 and ff_n40C_1v95, each
with a 5 % derate (section 7). The stretch row enob is not met; section 8
gives the estimate and the attempts. supply_good_release misses 1.60 V at
ff_hot by 2.2 mV (sample 17) and supply_good_release_ss_cold misses
1.55 V by 2.0 mV (sample 36, five samples under); both stand in
signoff/pending after three recorded attempts, so `signoff run` on
signoff/goomho.toml ends in SIGNOFF OPEN.

The typical gain lies 0.11 % below the law of 32 ps/ohm, so the corners
read nearly the same against the simulated typical: +12.59 % at ss_cold
and -11.96 % at ff_hot. The Cf corner sets most of the corner spread: the
MIM units alone give 1.998, 2.247 and 1.763 pF at tt, ss_cold and
ff_hot (mismatch bench), and with the extracted wiring between VG and
VINT 2.022, 2.269 and 1.788 pF (model bench).

The mismatch rows run the whole circuit at 100 kOhm, 1 MOhm and 20 MOhm
for each of 40 fixed-seed samples and fit the same line as the gain row.
The locked row holds every sample within 20 %, and the project row
gain_mismatch_margin within 17 %, which leaves 3 points for wiring beyond
the drawn core. The same run prints the block figures of each sample,
read off the 20 MOhm run. Their spread over the 40 samples is listed
below (one sigma, sign-off).

=====================================  =======  =======  =======
Block figure (mismatch bench)          tt       ss_cold  ff_hot
=====================================  =======  =======  =======
Gain (%)                               1.11     1.25     0.98
V(SENSE) (mV)                          1.46     1.48     1.45
Trip point H, VINT at the Q edge (mV)  1.51     1.45     1.74
Trip point L, VINT at the Q edge (mV)  1.78     2.71     1.86
Source ratio (%)                       0.83     0.84     0.79
Sink ratio (%)                         1.17     1.23     1.06
=====================================  =======  =======  =======

The source and sink ratios are each output's current, from the VINT ramp
rate and Cf, against V(SENSE)/10R. Cf comes from a second integrator in
the same deck, because the oscillating circuit has no operating point for
an AC run; MIM units vary with the corner far more than between samples.

4. Plots
--------

The plots below are drawn by scripts/plots.tcl (`make plots`) from
sign-off (commit 1e4932d) and from `make sweep` (section 6); each names
its run in its lower right corner.

.. image:: plots/period.png
   :width: 80 %

Period against sensor resistance at tt: the transistors at the six
points of the linearity bench (core extracted), the line fitted to them,
T = 303.8 ns + 31.96 ps/ohm x R, and the model fitted at tt from 100 kOhm
to 100 MOhm.

.. image:: plots/linearity.png
   :width: 80 %

Error in percent of reading against each corner's own least-squares
line weighted by 1/T^2, core extracted (linearity bench). The largest is
0.315 % at 300 kOhm, ss_cold.

.. image:: plots/mismatch.png
   :width: 80 %

Gain against 16 Cf R of the 40 mismatch samples at each corner, core
extracted (mismatch bench, bins of 0.5 %). The corners sit apart by the
Cf corner; the spread within a corner is about 1 % sigma.

5. Sensor faults
----------------

A current limit in the V-to-I buffer holds Is near 16 uA, so a low or
shorted sensor always reads shorter than any sensor in range, and an open
sensor stops Q. The sensor bench sweeps from 100 kOhm down to SENSE
shorted through 1 ohm; the figures are from CI.

==============================  =======  =======  =======  ===========
Figure (sensor benches)         tt       ss_cold  ff_hot   Limit
==============================  =======  =======  =======  ===========
Period at 100 kOhm (us)         3.497    3.944    3.087
Period at 50 kOhm (us)          1.889    2.131    1.673
Period at 30 kOhm (us)          1.399    1.750    1.112
Period with SENSE shorted (us)  1.373    1.724    1.082
Longest below 50 kOhm (%)       54.0     54.0     54.2     80 max
Rises as R falls                0        0        0        0
Supply current, shorted (uA)    27.9     24.7     32.8     100 max
Q edges, SENSE open             0        0        0        0
Supply current, open (uA)       7.96     7.47     8.67     10 max
==============================  =======  =======  =======  ===========

Firmware reads each fault as follows. A period shorter than 80 % of the
shortest in-range period at the slow corner means a low or shorted
sensor; the period clamps near 1.1 to 1.7 us. An open sensor leaves Q
still, with the supply current near its idle value; the counter reports it as an overflow word every 65.5 ms; the counter bench
shows that it does (section 7).

6. Real-number model
--------------------

model/goomho_model.sv is a real-number SystemVerilog model of the
oscillator that runs in Icarus. With Q low the source current flows into
VG and VINT falls; with Q high the sink current is drawn from VG and VINT
rises. Its equations are:

::

    If = rsrc(R) V(SENSE)(R) / (10 R) + Lsrc     sf = If / Cf   (Q low)
    Ir = rsnk(R) V(SENSE)(R) / (10 R) - Lsnk     sr = Ir / Cf   (Q high)

    xtop = VH' + sr (dH(sr) + g(sr))      xbot = VL' - sf (dL(sf) + g(sf))

    Tfall = (Cf (xtop - xbot) - Qsrc) / If
    Trise = (Cf (xtop - xbot) + Qsnk) / Ir

x is the charge on Cf as a voltage, which turns round beyond each trip
point VH', VL' by the slope times the loop delay d (trip to the source
switch gate at mid supply) and the integrator lag g (VINT behind the
charge). L is the signed leakage into VG of each latch state, and Q the
charge that the switch edge puts into VG. V(SENSE), the mirror ratios
rsrc and rsnk (each against Is/10) are read at 100 kOhm, 1 MOhm and
20 MOhm and interpolated in ln R; the delays and lag at the three slopes
of those resistances, in ln s. With the design values (Cf = 2 pF, trips
at 1.1 and 0.7 V, exact mirrors, no delay, leakage or charge) the model
gives 16 Cf R.

The bench `model` (scripts/model_bench.tcl) simulates at each corner,
through the corner's header and netlist, every figure that the model
takes: V(SENSE) and the steered current of each latch state at three
resistances with the integrator held in DC feedback (benches/
model_dc.spice, core extracted); the leakage of the off switch and the
integrator input in each latch state at the corner's temperature
(model_leak.spice, schematic blocks, since only they keep the pieces of
VG apart); both trip points on a 1.25 mV/us ramp (trip.spice,
schematic comparators); Cf from an AC run of the extracted core
(model_cf.spice); the loop delay, lag and switch charge at the three
slopes in the whole loop (model_chain.spice, core extracted); and the
whole circuit at 1 MOhm (osc.spice). It fits the parameters, runs the
model at 1 MOhm in Icarus and prints ``|Tm - Tt| / Tt``. The parameters at
each corner are listed below (sign-off).

The switch charges, delays and lag come from the chain at 1 MOhm, so the
agreement there is partly the model's own fit. The same bench therefore
also runs the whole circuit at 100k, 300k, 3M, 10M and 20M
(model_point.spice, core extracted, with the start, length and step limit
of linearity.spice, one ngspice process each, side by side with the block
runs); no fit reads these periods. The project row model_unfitted holds
the largest ``|Tm - Tt| / Tt`` at 300k, 3M and 10M within 2 %; the 100k
and 20M points are printed and held by no row.

=============================  ========  ========  ========
Model parameter                tt        ss_cold   ff_hot
=============================  ========  ========  ========
Cf (pF)                        2.0224    2.2685    1.7877
VH' (V)                        1.09990   1.10002   1.09944
VL' (V)                        0.70012   0.69999   0.70061
V(SENSE) at 1 MOhm (V)         0.50046   0.50047   0.50045
rsrc at 100k / 1M / 20M        0.9999 /  0.9999 /  1.0000 /
                               1.0000 /  1.0000 /  1.0001 /
                               1.0013    1.0008    1.0019
rsnk at 100k / 1M / 20M        1.0010 /  1.0005 /  1.0012 /
                               1.0013 /  1.0011 /  1.0014 /
                               1.0029    1.0025    1.0035
dH at 100k / 1M / 20M (ns)     27.7 /    31.8 /    24.6 /
                               41.5 /    43.7 /    46.3 /
                               -31.0     -24.7     -2.7
dL at 100k / 1M / 20M (ns)     28.8 /    33.0 /    25.2 /
                               34.8 /    41.2 /    25.1 /
                               -253.8    -255.9    -142.9
lag at 100k / 1M / 20M (ns)    43.5 /    48.6 /    40.5 /
                               42.2 /    47.4 /    39.2 /
                               55.7      67.9      50.3
Lsrc, Lsnk (pA)                -0.90,    -0.90,    -0.97,
                               +0.90     +0.72     +1.15
Qsrc, Qsnk (fC)                +3.90,    +2.19,    +5.40,
                               -11.00    -8.69     -10.57
Model period at 1 MOhm (us)    32.314    36.390    28.454
Whole circuit at 1 MOhm (us)   32.335    36.425    28.482
Agreement (%)                  0.064     0.096     0.097
=============================  ========  ========  ========

Model and whole-circuit periods at each point, and the signed error
``(Tm - Tt) / Tt``, from `signoff sim signoff/goomho.toml model --corner
CORNER` on commit c6fb65c (model against core extracted):

==========  ==========================  ==========================  ==========================
R           tt: Tm / Tt (us), error     ss_cold: Tm / Tt, error     ff_hot: Tm / Tt, error
==========  ==========================  ==========================  ==========================
100k        3.4882 / 3.4965, -0.236 %   3.9297 / 3.9442, -0.368 %   3.0782 / 3.0871, -0.288 %
300k        9.9042 / 9.9178, -0.137 %   11.154 / 11.183, -0.258 %   8.7279 / 8.7410, -0.150 %
1M (fit)    32.314 / 32.335, -0.064 %   36.390 / 36.425, -0.096 %   28.454 / 28.482, -0.097 %
3M          96.006 / 96.291, -0.296 %   108.17 / 108.43, -0.239 %   84.561 / 84.724, -0.192 %
10M         319.42 / 319.49, -0.023 %   359.88 / 359.52, +0.100 %   281.16 / 281.31, -0.052 %
20M         638.77 / 637.74, +0.161 %   719.65 / 718.02, +0.228 %   562.08 / 561.61, +0.083 %
==========  ==========================  ==========================  ==========================

model_unfitted reads 0.296, 0.258 and 0.192 % at tt, ss_cold and ff_hot,
the row's worst at 3M or 300k. The whole-circuit periods equal those of
the linearity bench to its five printed digits (`signoff sim` at tt). The
five points add about 55 s of CPU to the bench at each corner and no wall
time: at tt the bench took 88.9 s wall and 89.6 s CPU before and 87.6 s
wall and 146.4 s CPU after, at ss_cold 90.5 and 90.9 s before and 86.8
and 141.1 s after (each run alone on the 8-core machine).

The negative delays at the 20 MOhm slope are real: the delay runs from
the trip point of the comparator bench, and in the whole circuit the VCM
divider draws 167 nA through each 1 kOhm reference pin, which moves the
trip in the loop by up to 0.3 mV (failures, entry 36). The leakage at the
corner's temperature is about 0.9 pA each way, the size of ngspice's
junction gmin of 1 pS across 0.9 V, so the simulator sets its floor; the
leakage row at 70 C reads 1.8 to 2.1 pA for both switches together.

Long sweeps run on the model, never in place of a transistor row. `make
sweep` runs the model bench at each corner and then the model from
100 kOhm to 100 MOhm in 61 points (doc/model_sweep.md, model figures,
parameters fitted with the core extracted):

=========  ======  ==========================  ======  ============  ==================================
Corner     Points  Largest error against line  At      Gain vs law   Period at 100k, 1M, 10M, 100M (us)
=========  ======  ==========================  ======  ============  ==================================
tt         61      -0.2941 %                   100k    -0.168 %      3.4882, 32.314, 319.42, 3199.5
ss_cold    61      -0.2615 %                   100k    +12.461 %     3.9297, 36.39, 359.88, 3603.7
ff_hot     61      -0.3278 %                   100k    -12.123 %     3.0782, 28.454, 281.16, 2815.3
=========  ======  ==========================  ======  ============  ==================================

The model's largest error against its own line is at 100 kOhm at every
corner, as on the transistors (0.110 to 0.136 % there, and 0.263 to
0.315 % at worst over 100 kOhm to 20 MOhm, sign-off); from 20 to
100 MOhm the model carries the 20 MOhm delays and ratios on, so its
figures there are an extrapolation of the block runs. No sweep point
failed.

The planted fault that draws the source output with two mirror units
moves the model's figures as expected (`make model_fault`,
doc/model_fault.md, tt): rsrc reads 2.222 and rsnk 1.113 at 1 MOhm,
since one of the ten input units now serves the source output, and the
model's period falls from 32.314 to 21.927 us against 21.917 us for the
whole circuit, an agreement of 0.044 %.

7. Counter
----------

rtl/goomho_counter.sv turns eight Q periods into a word for the MCU. Its
ports are the following.

========  =========  =====  ================================================
Port      Direction  Width  Function
========  =========  =====  ================================================
clk       input      1      16 MHz count clock, 1 ns edges
rst_n     input      1      asynchronous reset, active low, released on a
                            clock edge through two flip-flops
q         input      1      Q of the macro, asynchronous to clk, through a
                            two-flop synchroniser
ready     input      1      READY of the macro, asynchronous to clk,
                            through its own two-flop synchroniser, reset
                            low by rst_n
word      output     20     clk cycles in the last eight Q periods
valid     output     1      one-cycle pulse when word is updated
overflow  output     1      word saturated at 2^20 - 1, held with word
========  =========  =====  ================================================

Timing, from the RTL:

- Each rising edge of the synchronised Q ends one period. The window runs
  from one rising edge to the eighth after it, and the next window starts
  on that same edge, so no period is lost. The word is the number of clk
  cycles between them: 8 T x 16 MHz, 4096 at 1 MOhm and 32 us, within
  one count of quantisation.
- valid rises two to three clock cycles (125 to 188 ns) after the rising
  edge of Q that closes the window, for one cycle; word and overflow
  change only with it and hold until the next.
- rst_n low clears word, valid and overflow at once. After its release
  (two clocks) the first window opens on a rising edge of Q that follows
  a sampled low of Q, so a reset released while Q is high cannot start a
  short window (DR-7); the first word comes eight to nine periods after
  release.
- The count runs in every state. When it reaches 2^20 - 1 before the
  window closes (8 T of 65.5 ms, about 256 MOhm at tt), the word is
  published as 2^20 - 1 with overflow and valid, and the next window waits
  for a rising edge. While waiting the count runs on, so a stopped Q, an
  open sensor, is reported with overflow every 2^20 clocks (65.536 ms),
  from reset on as well (DR-8, case 2-2). A window of exactly 2^20 - 1
  cycles is published without overflow.
- While the synchronised ready is low the counter drops an open window
  without publishing it, keeps word and overflow, and holds its count at
  0, so a hold publishes nothing and reports no overflow. After ready
  rises the count runs from 0, so the 2^20-clock timeout runs from the
  release. The first rise of Q after a hold, whose half period ramps from
  the rail, only arms the counter: that whole period is discarded and the
  window opens on the second rise (DR-14). A counter released from reset
  with READY already high opens on the first rise after a sampled low, as
  before; where rst_n releases on a clock edge the ready flip-flops may
  see it one clock late, which costs one more discarded period, never a
  wrong word.

The bench `counter` (scripts/counter_bench.tcl) runs two self-checking
SystemVerilog benches in Icarus around the model at its design values,
on a 16 MHz clock with a fixed phase to Q. The model holds Q low with
VINT at its bottom rail while its ready input is low, and at release Q
rises at once and the first half period ramps from the rail.
benches/counter_tb.sv checks fourteen cases, each a pass or a failure:

- words at 100 kOhm (6 words of 409), 1 MOhm (4 of 4096) and 20 MOhm (3
  of 81920), each less than one count from the model's eight periods
  times 16 MHz, timed from Q's edges by the bench (worst -0.60 counts at
  100 kOhm);
- reset released a quarter period into a high and into a low half of Q:
  the first word is a whole window and comes on the ninth rise;
- reset asserted mid-window: outputs at 0 within 0.1 ns and after 20
  clocks, then a whole window after release;
- Q stopped mid-window and from reset: overflow with word 2^20 - 1 between
  65.5 and 65.6 ms after the window start or the release (65.5361 ms),
  then again 2^20 clocks later;
- the first word after an overflow, valid a one-cycle pulse, and word and
  overflow changing only with valid;
- a release from the hold, a 1 ms brown-out inside a window at 1 MOhm,
  and ready toggling while Q is stopped (70 ms, 1 ms and 1 ms low): the
  first word after each release is 0.000 counts from eight periods and
  comes on the tenth rise after it, nothing is published while ready is
  low, and the first overflow report comes 65.5361 ms after the last
  release.

benches/counter_reset_tb.sv starts the flip-flops unknown, with q floating
and then unknown, and ready undriven, unknown, high and then low, while
rst_n is low, releases the reset while held, and counts the unknown output bits
1 ns after reset, at every clock in reset, and at every clock for 300 us
of operation after release. CI: counter.failures = 0 and
counter.reset_unknowns = 0.

The planted fault tests/faults/counter_seven_periods.patch closes the
window after seven periods (3584 at 1 MOhm); the counter bench then
reads 10 failures, three of them the hold cases. The planted fault
tests/faults/counter_ignores_ready.patch feeds a constant high into the
ready synchroniser; the bench then reads 3 failures: the first word after
the hold is 4544 counts, 448 high, the interrupted window is published as
20203 counts, and an overflow is reported during the 70 ms hold. Row
counter fails under both (CI, faults check).

The flow bench (scripts/flow_bench.tcl) takes the RTL through the stock
OpenROAD flow on sky130hd (flow/config.mk: CORNERS = slow fast with the
kit's ss_100C_1v60 and ff_n40C_1v95 Liberty, HOLD_SLACK_MARGIN = 0.1,
OR_SEED = 1, two threads) and times the routed design at each corner
alone, with the kit's extraction rules (max RC at the slow corner, min
RC at the fast one) and a derate of 0.95 early and 1.05 late on cells
and nets. flow/constraint.sdc gives the 62.5 ns clock with 0.2 ns of
setup and 0.05 ns of hold uncertainty, a 5 ns bound from q, ready and
rst_n to their first flip-flops and no hold check on them, and outputs to an MCU
on the same clock with 25 ns of output delay, a 0.5 ns hold and 50 fF.
The figures below are from CI; the cells and area from `make flow` on
commit 1f856a9, the same RTL.

==================================  =========
Figure (flow bench)                 Value
==================================  =========
Route violations                    0
Setup slack, ss_100C_1v60 (ns)      4.112
Hold slack, ss_100C_1v60 (ns)       0.245
Setup slack, ff_n40C_1v95 (ns)      4.629
Hold slack, ff_n40C_1v95 (ns)       0.109
Cells, taps and buffers, no fill    283
Core area (um^2)                    4723
==================================  =========

The worst setup path is the 5 ns bound from ready to the first
synchroniser flip-flop; register-to-register paths keep about 55 ns. The worst hold
at the fast corner is the reset synchroniser's removal check to the
counter flip-flops.

8. Jitter estimate
------------------

The stretch row enob asks for 12 effective bits of the eight-period word
at 1 MOhm, on the model, with the period jitter estimated from .noise.
ngspice has no periodic noise analysis and its devices are silent in a
transient, so this is an estimate from .noise at the bias of each
decision, carried into the model as a noise voltage drawn at every trip.
The bench `jitter` (scripts/jitter_bench.tcl) makes every simulation
that it uses, through the corner's header and netlist:

- Trip noise (benches/jitter_trip.spice): for each threshold, VINT is set
  at the comparator's trip point by bisection, with both switches open,
  and the noise density at the comparator's decision node is referred to
  VINT. The integrator OTA, the VCM divider and its MIM bypass come from
  the extracted core; bias, V-to-I, comparators and latch from the
  schematic. The density is weighted by one pole with a noise bandwidth
  of 1/(2 td), td being the comparator's delay at the 1 MOhm slope
  (jitter_delay.spice): the decision is taken as an average over that
  delay. It is integrated from 1/(record length), about 2 Hz, to 1 GHz.
- Current noise (jitter_current.spice): the source and sink current
  noise at 1 MOhm with VG and VINT held at 0.9 V, weighted by the window
  of eight periods, sin^2(pi f T8)/(pi f)^2, gives a charge noise over
  the window.
- Resistor noise (jitter_poly.spice): the kit's res_high_po and the
  extraction's res_high_po_0p35 make 1.00 of their 4kTR at every corner,
  so the divider's noise is in the sum.
- The window moves by twice each inner turning point and once at each
  end, 62 terms in all, so the model's TRIP_NOISE_V is
  sqrt((32 vH^2 + 30 vL^2 + (Qn/Cf)^2) / 62). The model and the counter
  then count 2000 words at 1 MOhm in Icarus, seed 1, and the effective
  bits are log2(mean word / rms deviation of the words): the resolution
  of one reading at 1 MOhm, quantisation included. The bench fails if
  the words miss the estimate by more than 0.2 % in mean or 15 % in rms.

Left out: the latch and switch drivers after the decision, clock jitter,
supply noise beyond the 10 ohm bench source, mismatch, and
cyclostationary effects; 1/f trip noise is drawn independently at each
trip. The figures of the jitter bench (commit 240af5e) are:

===================================  ========  ========  ========
Figure (jitter bench)                tt        ss_cold   ff_hot
===================================  ========  ========  ========
Slope at 1 MOhm (mV/us)              24.68     22.03     27.90
Comparator delay H / L (ns)          51.9 /    54.7 /    56.3 /
                                     44.5      51.4      34.3
Noise at decision H / L (uV rms)     332 /     303 /     357 /
                                     360       313       454
Current noise over the window (ns)   51.4      55.5      48.0
TRIP_NOISE_V (uV rms)                381       345       441
Jitter per trip (ns rms)             15.45     15.65     15.81
Word mean (counts)                   4142.1    4643.0    3654.0
Word rms (counts)                    2.033     2.045     2.071
Effective bits                       10.99     11.15     10.79
===================================  ========  ========  ========

The row is not met at any corner. At tt the window's rms of about
127 ns has 51 ns from the current noise and the rest from the trip noise;
12 bits needs the word's rms near one count, 62.5 ns, so the trip noise
would have to fall about ten-fold in power. At the H decision, from a
one-off per-device run outside the bench, the comparator's transistors
give about 51 % of the noise power, the integrator OTA 37 %, the poly
resistors 7 % and the bias 2 %.

Three design attempts were made on the noise at the decision, each on
the jitter bench at tt (failures, entries 41 to 43): a band limit on the
comparator's first stage (10.67 bits), eight times its first-stage gain
(11.54 bits, with linearity at 1.20 %), and a quieter integrator within
its budget (11.01 bits, and 11.29 bits with four times the comparator's
gain, schematic). None reached 12 bits. With no trip noise at all, mirror
current noise and quantisation alone give 12.14 bits at tt; 12 bits
leaves about 83 uV per decision, 17 times less noise power than now,
which would cost some 200 uW of extra current against the 40 uW budget.
The row stays printed as unmet with its best figure.

9. Blocks
---------

Each block is one subcircuit in cells/. The figures below come from
`make blocks` (doc/block_figures.md) on the schematic at tt, 1.8 V.

===================  ==========================================  ============
Block                Function                                    Current
===================  ==========================================  ============
goomho_bias          100 nA master, NB and PB gate lines         0.2 uA
goomho_vtoi          Miller OTA with tracking tail, slew boosts  0.53 uA + Is
                     and current limit
goomho_mirror        PMOS 10:1:1 and NMOS 1:1 LV cascodes,       Is/5 + 0.2 uA
                     256 um^2 units
goomho_steer         switches into VG, dump switches into VINT,  dynamic
                     gate drivers
goomho_integrator    Miller OTA, Cf, VCM divider                 2.86 uA
goomho_comparator    three-stage continuous-time, two instances  4.32 uA with
                                                                 the latch
goomho_latch         NOR SR latch with buffers and hold input    leakage
goomho_supply_good   supply-good detector (supply_good bench)    0.087 uA
===================  ==========================================  ============

The comparator trip points spread by 1.84, 1.78 and 2.00 mV (H) and
1.62, 1.57 and 1.72 mV (L) at tt, ss_cold and ff_hot (trip bench, 40
samples at 1.25 mV/us, schematic). The loop delay from a threshold to the
source switch gate is 27.6 ns (H) and 28.4 ns (L) at
the 100 kOhm slope and 37.5 and 29.8 ns at the 1 MOhm slope (chain bench,
tt, extracted core), and 22.5 to 32.6 ns at the 100 kOhm slope over the
three corners; at the
20 MOhm slope the reading is dominated by the comparator's offset over the
slope. The mirror ratio spreads by 0.73 % (source) and 1.10 % (sink) at
5 uA and 1.07 % and 1.54 % at 25 nA (mirror bench, tt, 40 samples, schematic, run once outside CI).

10. Layout
----------

goomho_core (mirrors, switches and integrator with its MIM capacitors) is
drawn by layout/goomho_core.tcl from the kit's device generators in
Magic, 318 x 125 um (39,846 um^2). `signoff run signoff/goomho_core.toml`
reports no DRC error (KLayout and Magic's full rules), an LVS match of
104 devices and 11 ports, and the core_mirror row on the extracted core
(source and sink against Is/10 at 1 MOhm) within 0.14 % at every corner.

The PMOS mirror is one row of 58 fingers of W = 16 um, L = 4 um, four
to a unit, with a dummy unit at each end. Its columns run
J I H G N S F E D C B A R A B C D E F S N G H I J, so every unit's
centroid lies at the array centre and a linear gradient cancels. The
NMOS mirror is one row of fingers of W = 4 um, L = 16 um in the pattern
I O R O I with dummies. The Cf units sit at the top of the core, about
30 um from the switch gate lines.

.. image:: goomho_core.png
   :width: 100 %

The picture is drawn by scripts/layout_png.py (`make layout_png`). The
extracted wiring capacitance of the nets that the schematic estimated is
listed below (signoff extract, capacitance to VSS and total).

=====  ===========  ==========  ==================
Net    To VSS (fF)  Total (fF)  Schematic estimate
=====  ===========  ==========  ==================
VG     10.1         44.4        5 fF
VINT   38.5         86.5        10 fF
ISRC   8.1          29.2        3 fF
ISNK   23.3         55.2        3 fF
ID     38.2         398.0       20 fF
=====  ===========  ==========  ==================

VG couples 20.4 fF to VINT, which adds 1 % to Cf; most of it is Magic
counting metal4 over a MIM top plate as wiring (failures, entry 23).
At tt the extracted core lengthens the period at 1 MOhm from 32.22 to
32.33 us against the schematic core, and linearity reads 0.291 %
against 0.195 % (osc and linearity benches, `signoff sim --schematic`
for the schematic core).

11. Verification notes and corner crossings
-------------------------------------------

Every simulation runs with reltol 1e-5 and trtol 1, and each
whole-circuit bench limits its step to T/500, capped at 256 ns. `make
halfstep` reruns each whole-circuit bench at tt with every step limit
halved; no period moved by more than 0.05 % (doc/halfstep.md, largest
0.0076 % at 100 MOhm). The period measurement drops Q pulses shorter than
200 ns, far under the shortest half period of about 0.5 us at the
current limit.

The kick bench reads VG and the charge that each switch edge carries
beyond the steered current at 100 kOhm, tt, on the schematic core. With
the first-cut steering (cells of commit ebfa0f7) VG jumped by +173 and
-169 mV and the edges carried 30 fC (source) and 55 fC (sink); with the
dump switches it reads +22 and -22 mV, and 0.17 and 1.8 fC.

The headroom bench reads Vds - Vdsat of the follower, every mirror unit
and cascode, and the drop of each switch, at 100 kOhm and 20 MOhm
(doc/block_figures.md and doc/crossings.md). Every margin is 38 mV or
more, except the follower at ss and 1.62 V with 100 kOhm, 2.8 mV over
Vdsat. The follower's current is set by the sensor and its source, not
by its drain, so a follower near triode costs only a higher gate voltage,
which the OTA supplies; the sensor bench and the gain row at ss_cold show
no error from it. The NMOS input cascode keeps 38 mV at 20 MOhm and
ff_hot, and the unit below it 52 mV at 100 kOhm; a larger share for one
costs the other (failures, entry 18). The source switch drops 0.2 to
0.37 V at 100 kOhm, which leaves the source cascode 173 mV or more.

Each block's shortest bench was run once, outside CI, at the crossings
of the ranges (`make crossings`, doc/crossings.md): ss at 0 C and 1.98 V,
ff at 70 C and 1.62 V, ss with resistors and capacitors low, ff with
them high. Every block keeps working and the whole circuit oscillates at
1 MOhm with periods of 28.48 to 36.38 us, inside the function row. Two
margins lie under the plan's 100 mV across a tail: the second-stage tail
of comparator L has 82 mV at ff, 70 C and 1.62 V, and the first-stage
tail of comparator L 116 mV at ss and 0 C. The comparator's trip point
there stays within 0.55 mV of its threshold (trip bench).

12. Changes from the 2007 design
--------------------------------

The design follows the resistance-to-period architecture of Grassi,
Malcovati and Baschirotto (IEEE JSSC, July 2007) with these changes.

- The range is 100 kOhm to 20 MOhm instead of 1 kOhm to 100 MOhm. At
  1 kOhm the sensor current alone would be 500 uA, 900 uW at 1.8 V,
  against a budget of 40 uW for the whole macro.
- Supply and currents are scaled to 1.8 V and microwatts, so the
  amplifiers run in weak inversion.
- The V-to-I buffer carries a second input pair whose tail follows the
  sensor current, so its crossover follows the follower pole, and two slew
  boosts set its large-signal speed apart from that crossover. A current
  limit near 16 uA keeps a shorted sensor from drawing milliamperes and
  from reading as an in-range resistance.
- VCM is taken from VH and VL through a 1.2 MOhm res_high_po divider, so
  the integrator needs no supply-derived reference.
- The mirror cascodes are biased from replicas of the signal current,
  because one fixed bias cannot span 200:1.
- Each idle mirror output is steered into VINT rather than left open, so
  the untrimmed gain at tt lies within 1 % of the law.
- The digital output is a 20-bit count of the 16 MHz clock over eight Q
  periods, with an overflow word every 65.5 ms for a stopped Q, where the
  paper's title names a 16-bit word; the narrower range needs 4096 counts
  at 1 MOhm and 81920 at 20 MOhm.

13. Power-up hold and brown-out
-------------------------------

A supply-good detector (goomho_supply_good) holds the latch reset, Q low
and QN high, with the source current steered, until VDD passes its
release, and holds it again when VDD falls below the release less its
hysteresis. Its output leaves the macro as READY, high once VDD is good,
and the counter takes it on its ready input (section 7). The detector
takes no reference or bias input, so its release does not move when VREF,
VH, VL and IBIAS arrive. The hold gates the latch's set input and pulls
its reset node, so Q stays still whatever the comparators say; with VDD
good the latch switches as before, and the period at 1 MOhm and tt reads
32.3348 us with and without the detector (osc bench, core extracted).

13.1 Window
~~~~~~~~~~~

The kit has no reference that is flat over the corners without a
bandgap, so the threshold tracks the devices: Vsg(P) + Vgs(Nlvt) +
Vgs(N) - Vsg(Plvt) of kit devices in weak inversion over a 9 MOhm poly
resistor, where the lvt PMOS moves about twice as far over the corners
as the others. Each device in the sum or in a current ratio is a series
stack of wide units, which cuts the release's sigma from about 18 mV to
about 4.6 mV. The release must lie below 1.60 V, so that a 1.62 V supply
always releases, and above the supply from which that corner's 1 MOhm
period lies within 0.2 % of its settled value. The detector as built
does not meet the first aim on fast dies below about room temperature,
nor on dies with fast NMOS and slow PMOS, whose release lies above
1.62 V (end of this section). That good supply comes
from the low-supply sweep (`make low_supply`, doc/low_supply.md: the
whole circuit at 1 MOhm on DC supplies with the hold forced off, core
extracted). With the first comparators it lay at 1.56, 1.55 and 1.52 V at
tt, ss_cold and ff_hot, set by comparator H, whose input pair at 1.1 V
ran out of drain voltage below about 1.55 V. Section 14 brings it to
1.50 V at every corner at 0 and 70 C; the detector's rows below still
hold its release against the earlier values.

The figures below come from the supply_good bench (the detector alone,
loaded by the latch and the READY pin, 1 V/ms up and down, schematic)
and the supply_good_refs bench (the whole macro with SENSE open on a 1 ms
ramp, core extracted). The samples, the tt nominal and the READY figures
are from CI; the nominal release, hold and current at ss_cold and ff_hot
are from `signoff sim signoff/goomho.toml supply_good` at each corner on
commit ad9c972, the same detector, since CI runs only the samples there.

=====================================  =======  =======  =======  ===========
Figure                                 tt       ss_cold  ff_hot   Limit
=====================================  =======  =======  =======  ===========
Good supply, first comparators (V)     1.56     1.55     1.52
Release, nominal (V)                   1.579    1.555    1.590    1.60 max
Release, 40 samples, lowest (V)        1.572    1.548    1.583    good supply
Release, 40 samples, highest (V)       1.592    1.568    1.602    1.60 max
Release, 40 samples, sigma (mV)        4.6      4.8      4.5
Hold, nominal (V)                      1.510    1.480    1.522
Hysteresis, 40 samples (mV)            66.7 to  72.3 to  64.8 to  30 min
                                       70.6     76.6     68.8
Supply current at own supply (uA)      0.087    0.049    0.246    0.3 at tt
READY release, references present (V)  1.586    1.561    1.597
READY release, references ramping (V)  1.586    1.561    1.597
READY release, references late (V)     1.586    1.561    1.595
=====================================  =======  =======  =======  ===========

The window is not met at every sample. At ss_cold five of 40 samples
release below the 1.55 V good supply, the lowest at 1.548 V, and at
ff_hot one sample releases at 1.602 V against 1.60 V. The corners sit
35 mV apart in the wrong order, ss_cold low and ff_hot high, so with
+-7 mV of samples at each end no one level fits both windows. Three
recorded attempts (failures, entries 48 to 50) did not close it; both
rows stand in signoff/pending with these figures. The hysteresis is
near 70 mV, so on a falling supply the hold comes up to 70 mV below the
good supply (ss_cold; at ff_hot it lies just above it), and between the
two the period can be up to about 0.6 % long (doc/low_supply.md) while
READY is still high.

The paired corners hide dies that never release. The threshold is a sum
of NMOS and PMOS voltages, whose process shifts cancel only where slow
is paired with cold and fast with hot (RV-9). The nominal release on a
0.1 V/ms ramp at ff (ff_hot's transistors, resistors and capacitors) and
at fs (fast NMOS, slow PMOS, typical resistors and capacitors) is listed
below. It comes from the supply_good bench with its ramp slowed from
1 V/ms, run by `signoff sim` on commit 4631303 with an fs corner added
(schematic, no mismatch), a design run outside CI that is not recorded
in doc/.

=========  ============  ============
Temp (C)   ff (V)        fs (V)
=========  ============  ============
0          1.651         1.842
15         1.634         1.824
20         1.628         1.818
27         1.621         1.811
40         1.608         1.797
70         1.580         1.768
=========  ============  ============

A fast die therefore stays held at 1.62 V from 0 C to about room
temperature. A die with fast NMOS and slow PMOS stays held at 1.62 V at
every temperature, and at 1.8 V from 0 C to above room temperature. On
such a die Q and READY stay low. The release falls by about 1 mV/K, so
the nominal edge lies near 28 C at ff for 1.62 V and near 37 C at fs for
1.8 V, and the 4.5 mV sigma of the samples above moves it by about 4 K
from die to die. A detector with a threshold flat over process and
temperature would release these dies. It is not built on main
(signoff/pending, flat_supply_good).

13.2 Power-up
~~~~~~~~~~~~~

While the supply ramps, READY is low, Q is low and still, and VINT runs
to its bottom rail with comparator L's output set. At release Q rises at
once and the first half period ramps from the rail to VH, about 2.6
times a normal half period; the counter discards that whole period. The
start-up bench ramps the supply from zero in 10 us, 100 us and 1 ms at
1 MOhm, the references and IBIAS ramping from zero with the supply in
the 100 us run and present from the start in the other two, and counts
periods from the first Q edge. Its figures, from CI (core extracted),
are listed below.

=====================================  =======  =======  =======  ===========
Figure (startup bench)                 tt       ss_cold  ff_hot   Limit
=====================================  =======  =======  =======  ===========
Supply at first Q edge, 10 us (V)      1.797    1.618    1.976
Supply at first Q edge, 100 us (V)     1.678    1.618    1.660
Supply at first Q edge, 1 ms (V)       1.584    1.560    1.595
Fourth period error, 10 us (%)         0.0011   0.0001   0.0004   1 max
Fourth period error, 100 us (%)        0.0028   0.0005   0.0032   1 max
Fourth period error, 1 ms (%)          0.0005   0.0005   0.0546   1 max
Settled period (us)                    32.335   36.425   28.482
=====================================  =======  =======  =======  ===========

On fast ramps the detector's nodes lag the supply, so it releases late,
never early: at 10 us the first edge comes at the end of the ramp. On
the 1 ms ramp at ff_hot the release comes at 1.595 V, 0.2 ms before the
supply reaches 1.98 V, and the fourth period reads 0.055 % short while
the supply still climbs. Before the hold, the same 1 ms ramp started Q
at 0.81 V at tt (start-up bench, commit 335214d).

13.3 Brown-out
~~~~~~~~~~~~~~

The brown-out bench drops the supply at 1 MOhm from the corner's own
value to 1.2 V in 20 us, holds it there for 200 us and returns it in
20 us. Its figures, from CI (core extracted), are listed below.

=====================================  =======  =======  =======  ===========
Figure (brownout bench)                tt       ss_cold  ff_hot   Limit
=====================================  =======  =======  =======  ===========
Supply when READY falls (V)            1.200    1.200    1.267
Supply when READY rises again (V)      1.698    1.619    1.709
READY low (us)                         215.8    217.5    214.9
Q edges while READY is low             0        0        0        0
Fourth period after the release (%)    0.0006   0.0004   0.00002  1 max
=====================================  =======  =======  =======  ===========

READY falls 6 to 19 us after the supply passes the static hold point on
this 20 to 39 mV/us fall (11 us at tt), so the hold follows a fast dip
late: a dip that stays below the hold point for less than about 20 us
may not be held, and Q then runs on through it with a long period while
READY stays high. Q falls with the hold and stays low until the
release, and the periods after it match a power-up. The counter drops
the window that the dip interrupted and publishes nothing while READY is
low (counter bench, case brownout_mid_window, section 7).

14. Low supply and start-up across the range
--------------------------------------------

The window of the supply-good detector rests on the good supply: the
lowest supply from which every 1 MOhm period up to the corner's own
supply lies within 0.2 % of the period there, with the hold forced off.
Three changes bring it to 1.50 V and hold the bottom of the range steady
over the supply. The comparators' level shift is a pfet_01v8 diode, the
loads' own type, so the first stage sits 0.36 to 0.44 V below VDD at any
supply and the second-stage tails keep 0.35 V or more at 1.45 V. The
bias copies are cascoded, so the tails no longer rise 6 % over the
supply range. The steer's NMOS switch pair is lvt, so the sink node
settles near VG at any supply, where a standard device left it at
VDD - Vgs and moved the charge of each lower turn with the supply.

14.1 Good supply
~~~~~~~~~~~~~~~~

The row good_supply runs the low_supply bench (the whole circuit at
1 MOhm on DC supplies of 1.45, 1.50, 1.55, 1.60 V, then every 0.1 V up
to the corner's own, hold forced off, core extracted) at each corner at
0 C and at 70 C. `make low_supply` runs the same bench at 1 MOhm and at
100 kOhm and records every period in doc/low_supply.md. The good supply
at each point is listed below, from `make low_supply` on commit 8dcd16c
(core extracted); the 1 MOhm column is the row's figure, and no row
holds the 100 kOhm column.

===============  ==========  ==============  ==============  ==========
Corner           Temp (C)    1 MOhm (V)      100 kOhm (V)    Limit
===============  ==========  ==============  ==============  ==========
tt               0           1.50            1.60            1.50 max
tt               70          1.45            1.55            1.50 max
ss_cold          0           1.50            1.60            1.50 max
ss_cold          70          1.45            1.50            1.50 max
ff_hot           0           1.50            1.60            1.50 max
ff_hot           70          1.45            1.50            1.50 max
===============  ==========  ==============  ==============  ==========

The figure is the lowest point of the sweep, so 1.50 V means that 1.45 V
misses. At 1.50 V the 1 MOhm period lies within 0.13 % of its own-supply
value at every point, and at 1.45 V it is up to 0.61 % long (ss_cold,
0 C). At 100 kOhm and 0 C the period holds within 0.2 % only from
1.60 V, and at 1.50 V it is 8 to 12 % long: the mirror input falls below
SENSE and the follower leaves saturation. No row holds it, and it stands
in signoff/pending as low_supply_100k, since a release near 1.50 V
would let a 100 kOhm sensor run long until the supply passes 1.60 V.

.. image:: plots/low_supply.png

The plot (doc/plots/low_supply.png, drawn by scripts/plots.tcl from
`make low_supply` on commit 3212f99, whose circuits are those of
8dcd16c) gives the shift of each period against its own-supply value.

14.2 Period against the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row supply_100k holds the 100 kOhm period over 1.62, 1.8 and 1.98 V
at each corner at 0 C and 70 C, beside the locked row supply at 1 MOhm.
Its figures, from `signoff sim` of the supply_100k bench on commit
fae0f2d (core extracted), are listed below.

===============  =================  =================  ==========
Corner           0 C (%)            70 C (%)           Limit
===============  =================  =================  ==========
tt               0.142              0.075              0.5 max
ss_cold          0.189              0.116              0.5 max
ff_hot           held at 1.62 V     0.042              0.5 max
===============  =================  =================  ==========

At ff the supply-good detector still holds the latch at 1.62 V from 0 C
to about room temperature (RV-9, section 13.1), so no period is read at
the row's ff_hot, 0 C point, and the row stands in signoff/pending until
the detector is redesigned. At
1.8 and 1.98 V that point reads 3.0785 and 3.0778 us (make low_supply).
Before these changes the 100 kOhm period moved 0.72, 0.79 and 1.06 %
at tt, ss_cold and ff_hot. The comparators and latch carried only 5 to
6 ns of the 25 to 31 ns of shift at tt and ss_cold; most of it came from
the sink switch (failure 55).

14.3 Start-up across the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The counter's first published word after READY rises holds periods 2 to
9. The start-up bench reads it against eight settled periods later in
the same run, 17 periods of the law past the time that VDD reaches
1.62 V. Below about 1.5 V at 100 kOhm the follower has no drain headroom,
and the V-to-I used to wind its gate up to VDD and overshoot for some
80 us after the ramp. An anti-windup pair now compares ID with SENSE and,
below about 30 mV of headroom, lifts the OTA's first stage, so the
follower gate waits at the edge of saturation; it draws about 47 nA. The
follower is 32 um wide, so it leaves triode with little overshoot.

The row startup_word reads the 1 MOhm run: 0.0125, 0.0009 and 0.066 %
at tt, ss_cold and ff_hot (`signoff sim` of the start-up bench on commit
fae0f2d), beside the locked row's fourth period at 0.0049, 0.0015 and
0.0285 %. The
100 kOhm and 20 MOhm points take over 100 CPU minutes at the three
corners, more than CI's time, and run as `make startup_word`, recorded
in doc/startup_word.md (commit 8dcd16c, core extracted). Their first-word
errors are listed below, in percent.

=======================  =======  =======  =======  ==========
Point                    tt       ss_cold  ff_hot   Limit
=======================  =======  =======  =======  ==========
100 kOhm, 10 us ramp     1.50     0.027    3.54     1 max
100 kOhm, 100 us ramp    1.03     0.055    4.31     1 max
100 kOhm, 1 ms ramp      0.0020   0.168    0.0138   1 max
20 MOhm, each ramp       <0.0001  <0.0001  <0.0001  1 max
=======================  =======  =======  =======  ==========

After the 1 ms ramp the first word at 100 kOhm read -9.70 % at ss_cold
before the anti-windup. After the fast ramps it misses at tt and ff_hot:
READY rises near the end of the ramp while the V-to-I still settles with
a time constant of 8 to 10 us, its loop's own at 100 kOhm, and the
periods after the release run 6.5 % long and fall to the settled period
over some 40 us (tt, 10 us ramp). The buffer before the anti-windup
settles the same way, so this is not new. It stands in signoff/pending
as startup_word_ends after three recorded attempts (failures 59 to 63);
a crossover near 80 kHz at 100 kOhm, or a release held about 50 us past
a good supply, would close it. A brown-out at 100 kOhm recovers alike:
after a 20 us return from 1.2 V, SENSE reads 7 % low and takes some
30 us to come within 0.3 % (V-to-I, bias and mirror alone, schematic,
ss_cold).

15. Records and open items
--------------------------

The design review findings DR-1 to DR-9, the cases 2-1 to 2-3 of the
second reading, the findings RV-1 to RV-6 of the review of the first
cut, RV-7 and RV-8 of the review of the signed-off design, DR-13 and
DR-14 of the review of revision 3, and RV-9 to RV-14 of the review of
the power-up hold, each with its test or run and latest result, are in
doc/design_review.rst. Each design failure, with its cause and fix, is
in doc/failures.rst. The recorded design runs are doc/block_figures.md
(`make blocks`), doc/crossings.md (`make crossings`), doc/halfstep.md
(`make halfstep`), doc/low_supply.md (`make low_supply`),
doc/startup_word.md (`make startup_word`), doc/model_sweep.md (`make
sweep`) and doc/model_fault.md (`make model_fault`), each with its
generator. The low-supply and start-up records were made on commit
8dcd16c, with the circuits of this release. The block figures,
crossings, half-step check, model sweep and model fault records were
made before the power-up hold and were not run again; `make halfstep`
was run on the mismatch deck alone (periods within 0.0003 % at tt), and
its record was not rewritten.

Every binding row of the locked limits is met at tt, ss_cold and ff_hot,
but the macro does not yet run over the specification's whole supply and
temperature range on every die. signoff/pending, which CI prints, holds
the open items:

- the whole circuit does not oscillate at ff and 1.62 V from 0 C to
  about room temperature, nor at fs and 1.62 V, nor at fs and 1.8 V from
  0 C to above room temperature, because the supply-good detector holds
  it (section 13.1); the ff point at 0 C fails the project row
  supply_100k (section 14.2), and the flat detector that would release
  these dies is not built on main (flat_supply_good);
- the project rows supply_good_release (ff_hot, one sample at 1.602 V
  against 1.60 V) and supply_good_release_ss_cold (five samples under
  1.55 V, the lowest 1.548 V), unmet after three recorded attempts
  (section 13);
- the stretch row enob, estimated at 10.79 to 11.15 bits against 12
  (section 8), which gates nothing;
- the first word at 100 kOhm after the 10 us and 100 us ramps, 1.50 and
  1.03 % at tt and 3.54 and 4.31 % at ff_hot against 1 %, which runs
  outside CI (startup_word_ends, section 14.3);
- the 100 kOhm period below 1.60 V at 0 C, which no row holds
  (low_supply_100k, section 14.1);
- the second mirror ratio down to 10 kOhm (RANGE) and the drawn macro,
  not built yet.

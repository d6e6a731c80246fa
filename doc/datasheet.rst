Goomho datasheet
================

1. Description
--------------

Goomho converts the resistance of a conductive-polymer gas sensor of
100 kOhm to 20 MOhm into the period of a square wave. A V-to-I buffer
forces VREF = 0.5 V across the sensor, a low-voltage cascode mirror copies
a tenth of the sensor current as a source and a sink current, and a
latch steers one of them into a Miller integrator with Cf = 2 pF. Two
comparators turn the integrator output around at VL = 0.7 V and
VH = 1.1 V. The period is

    T = 16 Cf R + 2 (dH + dL)

where dH and dL are the loop delays at the two thresholds. The law
16 Cf R is 32 ps/ohm, 3.2 us at 100 kOhm and 640 us at 20 MOhm. The
macro runs from 1.62 to 1.98 V over 0 to 70 C on SKY130 1.8 V devices.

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
======  =========  ==============  ==========================================

3. Electrical characteristics
-----------------------------

The figures below come from the sign-off run of the whole configuration
(``make check``) on 2026-12-23, on the schematic with estimated wire
loads; the core is not drawn yet, so no figure is from an extracted
layout. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors
and capacitors low). Leakage is taken at 70 C at every corner.

=====================================  =======  =======  =======  ===========
Figure                                 tt       ss_cold  ff_hot   Limit
=====================================  =======  =======  =======  ===========
Period at 1 MOhm (us)                  30.71    34.78    27.02    25.6 to 38.4
Linearity, 100k to 20M (% of reading)  0.248    0.078    0.259    2 max
Gain against 32 ps/ohm (%)             -4.58    +7.86    -16.11   +-20
Gain, 40 mismatch samples (%)          -8.6 to  +2.4 to  -18.9 to +-20
                                       +5.8     +19.2    -6.8
Analog power at 100 kOhm (uW)          26.76                      40 max
Period shift over 1.62 to 1.98 V (%)   0.286    0.073    0.256    1 max
V-to-I phase margin, 100 kOhm (deg)    94.2     94.8     92.5     55 min
V-to-I phase margin, 20 MOhm (deg)     72.6     76.2     67.9     55 min
Integrator phase margin (deg)          83.0     86.8     78.5     55 min
Fourth period after the ramp (%)       0.050    0.084    0.127    1 max
Leakage into VG at 70 C (pA)           2.91     2.43     3.65     25 max
Linearity, 20M to 100M (%, stretch)    0.296                      5 max
=====================================  =======  =======  =======  ===========

The gain against the simulated typical is +13.0 % at ss_cold and -12.1 %
at ff_hot. The mismatch row combines, for each of 40 fixed-seed samples,
the MIM capacitance, both mirror ratios, V(SENSE) and both comparator trip
points into one gain; its spread (sigma 3.0 to 4.0 %) comes mostly from the
comparator trip points, and the worst samples lie within 0.8 % of the
limit.

4. Blocks
---------

Each block is one subcircuit in cells/. The currents below are from VDD at
tt, 1.8 V, from the block benches recorded in doc/block_figures.md.

=================  ==========================================  ============
Block              Function                                    Current
=================  ==========================================  ============
goomho_bias        100 nA master, NB and PB gate lines         0.2 uA
goomho_vtoi        Miller OTA with tracking tail, slew boosts  0.47 uA + Is
goomho_mirror      PMOS 10:1:1 and NMOS 1:1 LV cascodes        Is/5 + 0.2 uA
goomho_steer       switches and their gate drivers             dynamic
goomho_integrator  Miller OTA, Cf, VCM divider                 2.86 uA
goomho_comparator  two-stage continuous-time, two instances    2 x 1.9 uA
goomho_latch       NOR SR latch with buffers                   leakage
=================  ==========================================  ============

5. Corner crossings
-------------------

The whole-circuit benches were run once outside CI on 2026-12-23 at the
crossings of the ranges, on the schematic: the supply crossings with
``make sim`` and ``--at vdd=...``, the passive crossings with a scratch
copy of the configuration whose two extreme corners had their resistor and
capacitor corners swapped. All figures stay within their limits, as the
table below shows.

=====================  =======  =========  ======  =======  =========
Crossing               Period   Linearity  Gain    Startup  PM 20M
                       (us)     (%)        (%)     (%)      (deg)
=====================  =======  =========  ======  =======  =========
ss_cold at 1.98 V      34.73    0.264      +7.83   0.065    75.7
ff_hot at 1.62 V       26.99    0.291      -16.16  0.069    68.5
ss, 0 C, R and C low   26.96    0.162      -16.26  0.148    71.0
ff, 70 C, R and C high 34.72    0.272      +7.97   0.138    73.6
=====================  =======  =========  ======  =======  =========

The block benches were run at the same crossings, once, outside CI, on
the schematic (columns: ss_cold at 1.98 V, ff_hot at 1.62 V, ss at 0 C
with R and C low, ff at 70 C with R and C high). Every block keeps
working; the integrator's f_u is lowest, 3.07 MHz, at ff with R and C
high, and the comparators carry most current, 4.42 uA for both with the
latch, at ss_cold with 1.98 V. The table below lists the figures.

======  ===================  ===========  ==========  =========  =========
Bench   Figure               ss_cold_198  ff_hot_162  ss_rclow   ff_rchigh
======  ===================  ===========  ==========  =========  =========
integ   fu_mhz               3.503        3.625       4.079      3.071
integ   pm_deg               87.16        75.63       75.23      86.93
integ   lag_ns               45.11        42.53       37.85      51.27
integ   lag_1m_ns            43.93        40.99       36.47      49.99
integ   lag_20m_ns           43.68        40.91       36.4       49.66
integ   stage1_pct           13.1         12.8        13.69      12.43
integ   current_ua           2.865        2.868       2.712      3.002
integ   vcm_mv               900          900         900        900
comp    delay_h_100k_ns      19.63        24.57       19.84      25.39
comp    delay_h_1m_ns        18.36        42.36       15.85      46.68
comp    delay_h_20m_ns       -175.8       245.9       -252.9     352.2
comp    delay_l_100k_ns      19.29        23.59       19.54      24.4
comp    delay_l_1m_ns        8.197        26.12       5.697      31.35
comp    delay_l_20m_ns       -390.9       -88.28      -468.3     22.47
comp    trip_h_mv            -0.215       0.312       -0.32      0.475
comp    trip_l_mv            0.4838       0.1054      0.5892     -0.0603
comp    current_ua           4.417        3.323       4.109      3.594
vtoi    sense_error_100k_mv  0.2282       0.1854      0.2223     0.1821
vtoi    sense_error_20m_mv   0.4353       0.3669      0.4381     0.3513
vtoi    current_ua           0.4784       0.4703      0.4518     0.4932
vtoi    slew_v_per_us        0.02324      0.03096     0.03403    0.02215
vtoi    settle_us            93.45        79.3        76.5       98.52
mirror  source_pct_25n       0.01544      0.006586    -0.00265   0.02456
mirror  sink_pct_25n         0.1051       0.2484      0.08806    0.2751
mirror  source_pct_5u        0.001264     -0.004148   -0.009007  0.004836
mirror  sink_pct_5u          0.0773       0.1028      0.07104    0.1071
mirror  input_node_v_25n     1.209        1.023       0.8488     1.383
mirror  input_node_v_5u      0.9519       0.7505      0.5919     1.111
chain   delay_h_100k_ns      18.09        20.97       18.39      23.79
chain   delay_l_100k_ns      22.47        24.7        21.25      27.2
chain   delay_h_1m_ns        -16.03       21.79       -10.53     30.2
chain   delay_l_1m_ns        19.58        29.67       19.38      34.2
chain   delay_h_20m_ns       -289.5       182.1       -356       472.8
chain   delay_l_20m_ns       -579.4       -217.3      -538.8     -184.3
======  ===================  ===========  ==========  =========  =========

6. Changes from the 2007 design
-------------------------------

The design follows the resistance-to-period architecture of Grassi,
Malcovati and Baschirotto (IEEE JSSC, July 2007) with these changes.

- The range is 100 kOhm to 20 MOhm instead of 1 kOhm to 100 MOhm. At
  1 kOhm the sensor current alone would be 500 uA, 900 uW at 1.8 V.
- Supply and currents are scaled to 1.8 V and microwatts, so the
  amplifiers run in weak inversion.
- The V-to-I buffer carries a second input pair whose tail follows the
  sensor current, so its crossover follows the follower pole, and two slew
  boosts set its large-signal speed apart from that crossover.
- VCM is taken from VH and VL through a 1.2 MOhm res_high_po divider, so
  the integrator needs no supply-derived reference.
- The mirror cascodes are biased from replicas of the signal current,
  because one fixed bias cannot span 200:1.

7. Not yet built
----------------

The drawn and extracted core, the real-number model, the counter with its
bench and flow, the jitter estimate and the planted faults are not built.
They are listed in signoff/pending. The typical gain is 4.6 % below the
law against the plan's 1 % target (doc/failures.rst, entry 11).

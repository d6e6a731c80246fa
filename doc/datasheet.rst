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
VH = 1.1 V. An idle output is
steered into VINT by a dump switch, so its mirror units stay saturated
and return no charge to VG when it is switched back. The period is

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

The figures below come from `make signoff` on commit d7c576b: the whole
circuit with the drawn core extracted (capacitance only) and the bias,
V-to-I buffer, comparators and latch on the schematic with estimated wire
loads. The phase margins are AC runs of the schematic blocks. The corners
are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors
high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low).
Leakage is taken at 70 C at every corner.

======================================  =======  =======  =======  ============
Figure                                  tt       ss_cold  ff_hot   Limit
======================================  =======  =======  =======  ============
Period at 1 MOhm (us)                   32.33    36.42    28.48    25.6 to 38.4
Linearity, 100k to 20M (% of reading)   0.291    0.315    0.263    2 max
Gain against 32 ps/ohm (%)              -0.11    +12.47   -12.06   +-20
Gain, 40 mismatch samples, lowest (%)   -2.57    +9.71    -14.21   -17 min
Gain, 40 mismatch samples, highest (%)  +1.81    +14.56   -10.29   +17 max
Analog power at 100 kOhm (uW)           26.48                      40 max
Period shift over 1.62 to 1.98 V (%)    0.058    0.137    0.041    1 max
V-to-I phase margin, 100 kOhm (deg)     89.9     91.3     87.7     55 min
V-to-I phase margin, 20 MOhm (deg)      68.6     72.5     63.8     55 min
Integrator phase margin (deg)           79.1     83.9     73.6     55 min
Fourth period after the ramp (%)        0.0010   0.0001   0.0004   1 max
Leakage into VG at 70 C (pA)            1.94     1.76     2.12     25 max
Linearity, 20M to 100M (%, stretch)     0.148                      5 max
======================================  =======  =======  =======  ============

The typical gain lies 0.11 % below the law of 32 ps/ohm, so the corners
read nearly the same against the simulated typical: +12.59 % at ss_cold
and -11.96 % at ff_hot. The Cf corner (1.763 pF and 2.247 pF against
1.998 pF) sets most of the corner spread.

The mismatch rows run the whole circuit at 100 kOhm, 1 MOhm and 20 MOhm
for each of 40 fixed-seed samples and fit the same line as the gain row.
The locked row holds every sample within 20 %, and the project row
gain_mismatch_margin within 17 %, which leaves 3 points for wiring beyond
the drawn core. The same run prints the block figures of each sample,
read off the 20 MOhm run. Their spread over the 40 samples is listed
below (one sigma).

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

4. Sensor faults
----------------

A current limit in the V-to-I buffer holds Is near 16 uA, so a low or
shorted sensor always reads shorter than any sensor in range, and an open
sensor stops Q. The sensor bench sweeps from 100 kOhm down to SENSE
shorted through 1 ohm; the figures are from the same sign-off run.

==============================  =======  =======  =======  ===========
Figure (sensor benches)         tt       ss_cold  ff_hot   Limit
==============================  =======  =======  =======  ===========
Period at 100 kOhm (us)         3.497    3.944    3.087
Period at 50 kOhm (us)          1.889    2.131    1.673
Period at 30 kOhm (us)          1.399    1.750    1.112
Period with SENSE shorted (us)  1.373    1.724    1.082
Longest below 50 kOhm (%)       54.0     54.0     54.2     80 max
Rises as R falls                0        0        0        0
Supply current, shorted (uA)    27.8     24.7     32.6     100 max
Q edges, SENSE open             0        0        0        0
Supply current, open (uA)       7.88     7.42     8.49     10 max
==============================  =======  =======  =======  ===========

Firmware reads each fault as follows. A period shorter than 80 % of the
shortest in-range period at the slow corner means a low or shorted
sensor; the period clamps near 1.1 to 1.7 us. An open sensor leaves Q
still, with the supply current near its idle value; the counter is meant
to report it as an overflow word every 65.5 ms.

5. Blocks
---------

Each block is one subcircuit in cells/. The figures below come from
`make blocks` (doc/block_figures.md) on the schematic at tt, 1.8 V.

=================  ==========================================  ============
Block              Function                                    Current
=================  ==========================================  ============
goomho_bias        100 nA master, NB and PB gate lines         0.2 uA
goomho_vtoi        Miller OTA with tracking tail, slew boosts  0.53 uA + Is
                   and current limit
goomho_mirror      PMOS 10:1:1 and NMOS 1:1 LV cascodes,       Is/5 + 0.2 uA
                   256 um^2 units
goomho_steer       switches into VG, dump switches into VINT,  dynamic
                   gate drivers
goomho_integrator  Miller OTA, Cf, VCM divider                 2.86 uA
goomho_comparator  three-stage continuous-time, two instances  4.32 uA with
                                                               the latch
goomho_latch       NOR SR latch with buffers                   leakage
=================  ==========================================  ============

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

6. Layout
---------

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

7. Verification notes
---------------------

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

8. Corner crossings
-------------------

Each block's shortest bench was run once, outside CI, at the crossings
of the ranges (`make crossings`, doc/crossings.md): ss at 0 C and 1.98 V,
ff at 70 C and 1.62 V, ss with resistors and capacitors low, ff with
them high. Every block keeps working and the whole circuit oscillates at
1 MOhm with periods of 28.48 to 36.38 us, inside the function row. Two
margins lie under the plan's 100 mV across a tail: the second-stage tail
of comparator L has 82 mV at ff, 70 C and 1.62 V, and the first-stage
tail of comparator L 116 mV at ss and 0 C. The comparator's trip point
there stays within 0.55 mV of its threshold (trip bench).

9. Changes from the 2007 design
-------------------------------

The design follows the resistance-to-period architecture of Grassi,
Malcovati and Baschirotto (IEEE JSSC, July 2007) with these changes.

- The range is 100 kOhm to 20 MOhm instead of 1 kOhm to 100 MOhm. At
  1 kOhm the sensor current alone would be 500 uA, 900 uW at 1.8 V.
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

10. Records and open items
--------------------------

The design review findings DR-1 to DR-9 and RV-1 to RV-6, each with its
test or run and latest result, are in doc/design_review.rst, and each
design failure with its cause and fix in doc/failures.rst. The
real-number model, the counter with its bench and flow, the jitter
estimate and the counter's planted fault are not built yet; they stand in
signoff/pending, which CI prints.

Design failures
===============

Each entry is a failure met while the first cut was designed, with its
cause and its fix. Figures name the bench and corner, all on the schematic.

1. Bias copies off by the narrow-width effect
---------------------------------------------
Tails scaled by width from the W = 1 um NB unit carried 25 to 48 % more or
less than their ratio (integrator, V-to-I and comparator benches, tt). The
narrow unit has a higher threshold than a wide copy. Tails are now whole
units repeated as separate instances, or set from simulated currents.

2. Mirror input node too low at ss_cold
---------------------------------------
With pfet_01v8 W = 8 um, L = 8 um units the mirror input (ID) sat at 0.41 V
with 5 uA in at ss_cold (mirror bench), below SENSE. The slow PMOS threshold
at 0 C needs about 1.1 V of Vsg at that density. pfet_01v8_lvt units fixed
the headroom but carried 22 % extra current at 25 nA in ff_hot from their
low threshold. The units are now pfet_01v8 W = 32 um, L = 2 um, which leave
0.59 V at 5 uA in ss_cold for 0.73 mV of threshold sigma a unit.

3. Replica diodes too weak at narrow width
------------------------------------------
The cascode replicas at W = 0.42 um left the PMOS mirror unit 80 mV of
Vsd at 5 uA in ss_cold (mirror bench). The narrow device's threshold shift
ate the intended nUt ln 24. They are now W = 1 um, L = 6 um, for 135 mV.

4. Comparator delay from a rail-bound first stage
-------------------------------------------------
A plain high-gain mirror load gave 59 and 96 ns at the 100 kOhm slope and
111 and 193 ns at 1 MOhm (comp bench, tt). The first-stage output sat at a
rail and climbed back on the overdrive current alone. Diode clamps on the
load hold the first-stage gain near 10 to 19, which brought the delay to
22 ns.

5. Comparator first stage in triode at ss_cold
----------------------------------------------
With pfet_01v8 loads and the input at 1.1 V, the first-stage output sat at
0.57 V with the tail node at 0.51 V, so the pair left saturation and the
gain fell to 3 (comp bench, ss_cold). The loads are pfet_01v8_lvt.

6. Comparator offset from a width-scaled second stage
-----------------------------------------------------
The second-stage PMOS sized by a width ratio gave -19 mV of systematic
offset (comp bench, tt). It is now an exact copy of the load device, and
the sink width is set by simulation.

7. Integrator runaway at the current reversal
---------------------------------------------
A 1 uA step at VG drove VINT to 1.52 V and lost the virtual ground for
about 1 us (integ bench, tt). The first stage saturated, its output slewed
to VDD, and Cc pushed the whole tail into VINT, more than the 1.2 uA sink
could remove. The sink is now 1.8 uA against a 0.9 uA tail.

8. Integrator f_u below 3 MHz at ss_cold
----------------------------------------
With the corrected tail currents, f_u fell to 2.84 MHz at ss_cold (integ
bench). The pair at W/L = 10 sat in moderate inversion. W/L = 16 and a
smaller Cc restored 3.28 MHz.

9. V-to-I offset from the tracking pair
---------------------------------------
The crossover of the V-to-I loop follows the follower pole through a
second input pair whose tail is taken from ID. With L = 2 um devices the
first-stage gain of about 60 let that current move the offset to -1.78 mV
at 100 kOhm (vtoi bench, tt). L = 8 um pairs and mirror and a centred
second-stage device brought it below 0.5 mV.

10. V-to-I start-up overshoot
-----------------------------
SENSE overshot to 0.93 V after the supply ramp and came within 1 mV only
after about 130 us (startup bench, tt), so the fourth period was 8.3 %
short at tt and ss_cold. The mirror's cascode gate VCP stayed near VDD for
20 us, fed only by its 10 nA start-up current, so the follower starved
while the OTA wound its output up to the rail with the tracking tail fully
on; when the mirror woke, SENSE jumped. Three fixes together brought the
fourth period to 0.05 to 0.13 %: one PMOS unit limits the tracking tail,
a falling slew boost pushes current into the second-stage input once FB
is 40 mV above VREF, and the mirror's start-up currents are now 100 nA.
Clamps on the follower gate were tried first and dropped: a clamp that
takes the load current off the gate moves the wind-up into the first
stage, and every clamp on the first-stage output leaked enough in steady
state to move SENSE by 1.7 to 167 mV.

11. Gain 3.9 % below the law at tt
----------------------------------
The whole circuit reads a gain of -4.6 % at tt (linearity bench) against
-0.5 % from the block figures (mismatch bench). Each time an output unit is
switched off, its lower device drops out of saturation and its drain rises
to the rail; the channel charge of the large mirror units (W L = 64 um^2)
then returns into VG when the switch closes, about 4 % of Cf (VH - VL) a
period. The plan's idle-node budget counted only the output node. The row
gain holds at every corner (-16.1 % at ff_hot), so the first cut keeps the
plan's switches. Steering the idle current into a dump node would keep the
units saturated; that change would need its own review.

12. Stalled mismatch sweeps
---------------------------
A DC sweep of the comparator inputs with the latch and the integrator in
the same deck needed gmin stepping at every point and took 9.5 minutes a
sample (mismatch bench, tt). The latch flipped inside the sweep. Trip
points are now read from a 1 mV/us ramp in a transient, 6 s a sample.

13. Comparator trip mismatch
----------------------------
The mismatch row holds, but its worst samples lie within 0.8 % of the
limit (+19.2 % at ss_cold, -18.9 % at ff_hot, mismatch bench). The trip
sigma is about 6.7 mV a comparator, mostly from the small pfet_01v8_lvt
load, against about 2 mV in the plan. Three larger designs were tried on
the comp bench at tt and none kept the loop delay near 25 ns at the
100 kOhm slope: larger loads and pair (estimated sigma 1.5 mV, 142 ns),
poly resistors in the load sources (the pair left saturation at ss_cold),
and resistor loads with a differential second stage (estimated sigma
1.2 mV, 70 ns and 2.7 uA a comparator). The first cut keeps the original
comparator; the resistor-load design is the starting point of the next attempt.

14. Idle mirror outputs dumped their charge into VG
---------------------------------------------------
Each idle output and the unit under its cascode fell to a rail while its
switch was open, and the charge came back through VG when the switch
closed. On the kick bench at 100 kOhm, tt, on the schematic, VG jumped by
+173 and -169 mV at the two edges and each edge carried 30 fC (source) and
55 fC (sink) beyond the steered current; the whole circuit read a gain of
-4.6 % (linearity bench, tt). Each output now has a second switch that
steers its idle current into VINT, which stays within 0.2 V of VG, so both
units stay saturated. The same bench reads +22 and -27 mV, 0.26 and
2.1 fC, and the gain at tt is within 1 % of the law.

15. Periods that moved with the time step
-----------------------------------------
With the default truncation tolerance, the period at 1 MOhm (osc bench,
tt) read 32.06, 32.05, 32.09 and 32.10 us at step limits of T/500 to
T/4000, so halving the step moved it by up to 0.1 %. The period is set by
charge integrated on Cf, and the truncation error at the switch edges
was controlled too loosely. trtol = 1 in every simulation brings the same
runs to 32.120 us within 0.001 % from T/250 to T/1000, at about 1.7 times
the run time. The period measurement also drops Q pulses shorter than
200 ns.

16. Mismatch row blind to the whole circuit
-------------------------------------------
The first mismatch bench combined static block figures, whose mean at tt
was +0.1 % while the whole circuit read -4.6 %. The bench now runs the
whole circuit at 100 kOhm, 1 MOhm and 20 MOhm with each sample's
mismatch and reads the same line-fit gain as the row gain. Its first run
(ff_hot, schematic, first-cut comparator) spread from -18.1 to -5.7 %
with a sigma of 3.1 %.

17. Mirror ratio spread from weak-inversion units
-------------------------------------------------
Units of 64 um^2 gave a ratio sigma of 2.2 % (source) and 3.1 % (sink) at
25 nA (mirror bench, tt, 40 samples), because a unit in weak inversion
turns its threshold offset into current at 1/(n Ut). Units of 256 um^2 at
the same W/L (PMOS W = 64, L = 4; NMOS W = 16, L = 16) bring this to 1.1 %
and 1.5 %, and to 0.7 % and 1.1 % at 5 uA.

18. NMOS input cascode in triode at 20 MOhm
-------------------------------------------
At ff_hot and 20 MOhm the NMOS input cascode had Vds 20 mV below Vdsat
(headroom bench, schematic). The fixed 100 nA start-up current into the
NMOS replica dominated its 1.25 nA share of Is, so VCN stayed high while
the unit's Vgs fell. The start-up current on that side is now about
12 nA (eight PB units in series) and the replica diode is L = 8 um. The
worst margins are now 38 mV on that cascode and 52 mV on the unit below it
at 100 kOhm, both at ff_hot; the start-up row still reads at most 0.17 %.
A 25 nA current alone left the unit below 39 mV at 100 kOhm.

19. Cascode nodes split in the first layout
-------------------------------------------
Each drawn column of a mirror unit took its drain only to its own cascode
half, so a unit's two stacks were not in parallel and LVS found 52 PMOS
against 28. A metal3 track now joins the two columns of each unit.

20. Paint landed inside a MIM cell
----------------------------------
After getcell, Magic named the selected MIM cell as the current one, and
later paint went into it. The layout script keeps the block's name itself
and clears the selection.

21. Resistor implant lost before the GDS was written
----------------------------------------------------
Magic's DRC run before the GDS write dropped the resistor implant, so the
divider extracted as generic poly. The GDS is now written before any DRC.

22. MIM spacing in the first layout
-----------------------------------
A neighbouring bottom plate and a metal3 bridge lay within 1.34 um of a
MIM top plate. The capacitors now sit at a 25.3 um pitch and the two Cf
bottom plates are joined by a metal4 strap over the top.

23. Extraction counted the MIM top plate as wiring
--------------------------------------------------
Magic counts metal4 over metal3 inside a MIM as wiring capacitance,
although the top plate shields it. Full metal4 plates added 92 fF between
VG and VINT, 4.6 % of Cf. Each top plate is now contacted by a strip 15 %
of its width, which leaves 20.4 fF from VG to VINT in the extraction;
most of that is the same over-count.

24. Small metal1 pads on the driver gates
-----------------------------------------
The unused top gate contacts of the L = 0.15 um drivers were below the
minimum metal1 area. They are grown in place.

25. Drawn core out of step with the resized mirror
--------------------------------------------------
After the mirror units grew (entry 17), the drawn core failed LVS (37
PMOS against 44). The mirror rows were redrawn with fingers of the new
size and the eight-finger start-up stack, and every offset that depended
on W or L is now worked out from the finger sizes.

26. Short-circuit current of the V-to-I buffer
----------------------------------------------
With SENSE shorted the OTA drove the follower gate to the rail, and the
supply current reached 0.48 to 1.03 mA (sensor bench, three corners,
schematic); below about 30 kOhm the period also folded back toward that
of an in-range sensor. A current limit now copies the current on ID
against a fixed NMOS unit and, past about 16 uA, steals the 300 nA
pull-up of the follower gate.

27. Current limit injected into the first stage
-----------------------------------------------
A first limit that pulled on the first-stage output n1 made Is oscillate
between 1 and 14 uA with SENSE shorted (block bench, tt). Above the Miller
zero the nulling resistor left a loop gain far above one, and the tracking
tail closed a positive loop. The limit now acts on the follower gate g,
with 1.8 pF on g to set its speed.

28. Spread of the current-limit threshold
-----------------------------------------
With a W = 2 um, L = 2 um copy the clamp spanned 6.1 to 13.5 uA over
20 samples at tt, too near the 5 uA of 100 kOhm. Each bias line spreads
about 15 %, so larger devices do not help; an L = 3 um copy puts the
clamp near 16 uA.

29. Current limit at the Miller node
------------------------------------
Stealing at the Miller node with 0.3 pF on the limit node had 80 degrees
of small-signal margin, but powering up into a short locked into a 6 us
cycle, longer than the 100 kOhm period. n1 is held only by about 225 nA
against the 300 nA load of g. Stealing at g fixed it.

30. Falling slew boost on in steady state
-----------------------------------------
One of 40 mismatch samples at tt (vtoi bench, schematic) left SENSE
16 mV below VREF. The falling slew boost carried a third of its tail on
the VREF side at balance, only half the current of its threshold sink, so
a spread of the bias lines turned it on for good. Its FB side is now
eight times the VREF side, and the input pairs and the first-stage load
have four times the area. The same 40 samples read a sigma of 1.2 mV
and at most 3.4 mV from VREF, against 3.4 mV and 16 mV before; the
20 MOhm phase margin at ff_hot fell from 67 to 64 degrees and the
start-up row at ss_cold reads 0.31 %.

31. Comparator trip spread
--------------------------
The first-cut comparator spread its trip point by about 10 to 12 mV (one
sigma) in the whole circuit (mismatch bench, ff_hot), mostly from its
small pfet_01v8_lvt load and from a second stage whose offset the gain of
15 of the clamped first stage hardly divided. The comparator now has a
large weak-inversion input pair, strong-inversion loads with long L,
poly-resistor differential loads, and two more gain stages; its trip
sigma is 1.6 to 2.0 mV on the trip bench (40 samples, every corner).

32. Comparator attempts that were too slow or offset
----------------------------------------------------
On a single-comparator ramp bench at tt, several steps toward entry 31
failed. A resistor-tapped first stage with a mirror-loaded second stage
took 61 ns at 0.25 V/us and 128 ns at 25 mV/us, because the first-stage
gain of 5 left the second stage needing about 70 mV; a lighter second
stage and a third stage that switches at the mirror level fixed it. That
first stage in front of the old stages took 33 to 40 ns within the
current budget and was dropped. A W = 0.42 um, L = 0.5 um second-stage
pair gave 4.0 to 4.5 mV of sigma, since the kit's mismatch grows for
narrow short devices; the pair is W = L = 1 um. An input pair of
W = 8 um, L = 5 um delayed the stage by 4 to 5 ns through its drain
share of the gate charge; it is W = 12 um, L = 2 um. A wide lvt mirror
put the mirror node 0.18 V below VDD at ff_hot with 2 to 3 mV of
systematic offset; its W/L is now 1. A third stage sized as a true copy
of the mirror took 35 to 41 ns from its gate load; it is minimum width
with L = 0.75 um. A resistor across the second-stage output (-2.7 to
-5 mV of offset) and positive feedback from the third stage (1.5 mV of
hysteresis) were dropped, and a cascode on the second-stage pair changed
nothing.

33. Larger slope-dependent delay of the new comparator
------------------------------------------------------
With the offset taken out, the new comparator's delay is 28, 45 and
85 ns at the slopes of 100 kOhm, 1 MOhm and 20 MOhm (ramp bench, tt),
against 22.5, 31 and 33 ns before, from the time constants of its second
and third stages at slow ramps. Linearity of the whole circuit with the
extracted core reads 0.46 % at tt (linearity bench), against 0.31 % with
the first-cut comparator: within the 2 % row, so it was kept for its
matching.

34. Short first window after a reset released with Q high
---------------------------------------------------------
The first counter reset its Q synchroniser to 0 and set a flag on the
first low it sampled, which was that reset value. With Q high at release
a false rise appeared three clocks later and the first word came on the
eighth rise, short by the part of a period already gone: 130 counts
short at 1 MOhm released a quarter period into a high half (counter
bench, release_q_high, Icarus). This is the failing case of DR-7. The
three synchroniser flip-flops now reset high, so a rise needs a low of Q
sampled after release; the bench holds the first word to a whole window.

35. Model: Q toggled in zero time with an open sensor
-----------------------------------------------------
With the sensor open the model's slope is zero, and the delay and lag
were interpolated at ln 0. With delays that grow toward slow slopes that
gave an infinite delay, a turning point of NaN, and a half period that
ended at once, so Q toggled when the sensor opened and, with such delays
on both comparators, the simulation hung in a zero-time loop (model with
delays of 50, 100 and 400 ns, set_sensor(0), Icarus). A slope of zero now
has no delay or lag, and Q holds its level.

36. Model: negative loop delays clamped to zero
-----------------------------------------------
The first model held every delay at zero or above. The model bench reads
the delay from the trip point of the block bench, and at the 20 MOhm
slope the loop trips up to 0.3 mV before it (delay -25 ns at VH and
-254 ns at VL, tt), because the VCM divider draws 167 nA through each
1 kOhm reference pin in the whole circuit and not on the trip bench. The
clamp would have dropped that part of the window. The model takes the
delay as measured, sign included.

37. Counter clock edge lost in the flow's constraints
-----------------------------------------------------
The first SDC held both set_drive and set_input_transition on the clock
and inputs; OpenSTA's set_drive replaces the transition, so the ports had
0 ns edges and the clock latency at the slow corner read 0.49 ns instead
of 0.91 ns (flow bench). The constraints give the 1 ns edge alone; 100
ohm on a 20 fF pin adds about 2 ps.

38. The stock flow passes with route violations left
----------------------------------------------------
With the detailed router stopped after its first iteration, 87
violations remained and the flow's make still exited 0 (flow bench,
exploratory run). The bench reads the router's last count from its log
and requires it to match the entries of its violation report, rather
than trusting the exit code.

39. The test run passed with test files stopped at an error
-----------------------------------------------------------
A merge dropped one closing brace in scripts/measure.tcl, so every test
file that sources it stopped at its first line with "missing
close-brace". tests/all.tcl counted only the 19 tests that ran and
exited 0, because it read the counts of tests run and not whether every
file ran. It now takes tcltest's own answer, which is true where a test
file stopped with an error, and fails on it; a test file with an
unbalanced procedure was run once to see it fail.

40. Jitter bench: traps of the .noise runs
------------------------------------------
Building the jitter bench, .noise aborted with "Too many iterations
without convergence" while its input source had no AC value; a
one-point .noise made no integrated plot, so the next read landed on the
previous plot's resistor density; a current-source servo holding the
comparator at balance gave a singular matrix and then a false operating
point with VG at -4.5 V; and a 1 TOhm DC path sent every operating point
into gmin stepping, ten minutes a sweep. The bench gives its probes an AC
value, runs two frequency points, holds the decision by bisection on a
DC source behind a noiseless resistor, and uses a noiseless 100 MOhm
path.

41. Stretch row enob, attempt 1: a band limit on the comparator
----------------------------------------------------------------
The jitter bench reads 11.00 bits at tt against the stretch row's 12
(core extracted): 332 and 360 uV rms at the H and L decisions, 15.5 ns a
trip, and 51 ns of mirror current noise over the window. A 0.25 pF MIM
capacitor across the comparator's first-stage outputs, to narrow the
noise bandwidth of each decision, slowed the decision from 52 to 257 ns
but raised the noise to 345 and 545 uV: above the new pole the first
stage gives less gain, so the second and third stages, referred to VINT,
grew to about 75 % of the noise. 10.67 bits at tt (jitter bench), a trip
of 25 mV at the fast slope (trip bench). Dropped: a band limit helps only
behind enough gain.

42. Stretch row enob, attempt 2: more first-stage gain in the comparator
------------------------------------------------------------------------
The comparator's first-stage load was raised from 0.42 to 3.4 MOhm a
side, eight times the gain, so that the later stages add less noise at
each decision. The jitter bench read 11.54 bits at tt (noise 202 and
200 uV, delay 168 and 174 ns), but the delay now depends on the slope
(107 ns at 100 kOhm, 166 ns at 1 MOhm, comp bench), and linearity of the
whole circuit rose from 0.29 to 1.20 % at tt; the first stage also
saturates and pushes its pair into triode. Four times the load gave
11.26 bits with linearity 0.27 %. Still 0.46 bit short at best, with the
other corners not run; dropped.

43. Stretch row enob, attempt 3: a quieter integrator within its budget
-----------------------------------------------------------------------
The integrator's tail was raised to 1.0 uA with a tenth unit, 0.2 MOhm
of source degeneration was put on each mirror load, the VCM bypass was
doubled to 2 pF and Cc enlarged by 8 % to hold f_u (schematic, the core
not redrawn). The jitter bench read 11.01 bits at tt against 10.99 on the
schematic, and f_u fell to 3.006 MHz at ss_cold against the 3 MHz floor
(integ bench). With the four-fold comparator load of attempt 2 it read
11.29 bits. In weak inversion the integrator's white noise is set by its
pair's gm and its bandwidth by the f_u floor, both by current. Dropped.

The three attempts show the row out of reach within the budgets: with no
trip noise at all, mirror current noise and quantisation alone give
12.14 bits at tt, so 12 bits leaves about 83 uV per decision, 17 times
less noise power than now. Noise between 10 kHz and 1 MHz (128 uV) and
flicker below it (49 uV) already exceed that, so no slower decision can
reach it. Buying it with current would take the integrator to about
50 uA and the comparators' first two stages to about 35 uA each, some
200 uW more against the 40 uW budget (26.5 uW now). The best figure that
keeps every limit is 11.29 bits at tt on the schematic (attempt 3 with
the four-fold load), and the design as built reads 10.79 to 11.15 bits
(jitter bench, core extracted, every corner).

44. Model bench: the chain's columns read as adjacent
-----------------------------------------------------
The first model bench read VINT, VG and the switch gate of the chain run
from columns 1 to 6, but ngspice's wrdata writes a time column before
each vector, so the gate of the falling loop was column 11 and the bench
stopped with "column 6 never crosses 0.9" (model bench, tt). The loop
figures now read columns 1, 3, 5, 7, 9 and 11, and the test loop-known in
tests/model.test builds the file as wrdata writes it, with unequal delays
at the two thresholds, so a swapped or shifted column fails.

45. Planted fault counter_seven_periods: context lost under the READY change
----------------------------------------------------------------------------
Adding READY to rtl/goomho_counter.sv changed two context lines around
the window's last-period index (the comment above it and the discard
flag beside open), so tests/faults/counter_seven_periods.patch applied
only with fuzz 2 under patch and not at all under git apply ("patch does
not apply"). Its hunk was rebased on the new file with its text
unchanged; applied to a copy of the commit it now reads failures = 10
(counter bench, three of them the new hold cases).

46. Supply-good detector: a threshold that tracks the devices
-------------------------------------------------------------
The low-supply sweep puts the good supply of every corner between 1.52
and 1.56 V (tt 1.56 V, ss_cold 1.55 V, ff_hot 1.52 V), so the release
must sit within about 40 mV of 1.58 V at tt and ss_cold. The first
detector, a PMOS diode and an NMOS diode over a poly resistor with an
NMOS on the stack deciding against a copy of its current, released near
Vsg(P) + 2 Vgs(N): on a 2 ms ramp its hold points read 1.31, 1.42 and
1.14 V at tt, ss_cold and ff_hot, a spread of 0.28 V (schematic, detector
alone). No level of that sum fits all three windows. The sum now carries
a lvt PMOS follower, Vsg(P) + Vgs(Nlvt) + Vgs(N) - Vsg(Plvt); the lvt
PMOS moves about twice as far over the corners as the other devices and
cancels their drift.

47. Supply-good detector: the follower over-corrected
-----------------------------------------------------
With the lvt follower, dense stack devices (W/L = 2) and a dense follower
(W/L = 4), the release read 1.727, 1.655 and 1.773 V at tt, ss_cold and
ff_hot: ss_cold 72 mV low and ff_hot 46 mV high (schematic, detector
alone, 2 ms ramp). The stack current is the voltage on the resistor, which
is the follower's output less its Vsg, so the lvt PMOS's swing reached
the stack a second time through its current. The stack diodes now run at
W/L = 8 in weak inversion, whose lower density adds temperature drift of
the right sign, the follower at W/L = 20, and the deciding NMOS at
L = 8 um, which raises the resistor's voltage and so halves the current's
share. The release reads 1.582, 1.559 and 1.593 V.

48. Supply-good detector: long devices for matching lost the corner balance
---------------------------------------------------------------------------
With mismatch the first cut's release spread from 1.5398 to 1.6136 V over
20 samples at tt (supply_good bench, schematic), about 18 mV of sigma: the
follower's current source (W = 0.5, L = 0.5 um), the copy PMOS and the
stack diodes are small, and in weak inversion a few mV of Vt is a large
current error. Every device whose threshold enters the sum was made
longer at the same W/L (stack and mirror at L = 2 um, then 4 um, the
follower at L = 2 to 4 um, the deciding NMOS at W = 1, L = 19 um). Sigma
fell to 4.7 mV (12 samples, tt, L = 2 um), but the release read 1.590, 1.644 and
1.690 V at ss_cold, tt and ff_hot (L = 4 um, nominal). An operating point
of each device near 50 nA gives the cause: long and wide devices move 15 to
25 mV a process corner, the lvt PMOS 85 mV, so the sum turns against the
process; at tt the release moves only -0.63 mV/K. The first cut's
balance came from its short and narrow devices, whose thresholds move
25 to 36 mV a corner.

49. Supply-good detector: series stacks of wide units
-----------------------------------------------------
To keep the short-channel corner shift with more area, each device was
drawn as four units in series at four times the width (same W/L, 16
times the area), the deciding NMOS as four units of W = 1.68, L = 8 um.
The release read 1.585, 1.631 and 1.665 V at ss_cold, tt and ff_hot
(nominal): the wide NMOS lost the narrow-width shift that pulls the
corners together. With the NMOS back at W = 0.42 um the spread from
ss_cold to ff_hot fell to 44 mV, still above the first cut's 34 mV.
Lower density in the stack (W/L = 24) and a denser follower narrow it a
few mV each; a larger stack current widens it.

50. Supply-good detector: the window is narrower than corner spread and mismatch
--------------------------------------------------------------------------------
The design as built (stacks at W/L = 24 of 96 um2, follower at a 24th of
the stack current from 16 um2, copy at 5/8, deciding NMOS W = 0.42,
L = 8 um, hysteresis copy at a third) releases at 1.5549, 1.5789 and
1.5899 V at ss_cold, tt and ff_hot, with a sigma of 4.5 to 4.8 mV over
40 samples at each corner (supply_good bench, schematic). The 40 samples
read 1.5480 to 1.5682 V at ss_cold, 1.5722 to 1.5916 V at tt and 1.5833
to 1.6022 V at ff_hot: tt holds its window, ss_cold misses its 1.55 V
floor by 2.0 mV and ff_hot the 1.60 V ceiling by 2.2 mV. The corners sit
35 mV apart in the wrong order (ss_cold low, ff_hot high), so with
+-7 mV of samples at each end no level fits both. What remains is the
sum's process slope: a term that moves with the threshold by about 25 mV
a corner more than the present sum, or a CTAT term of about -0.7 mV/K
(the parasitic PNP), would centre both ends; neither was tried.

51. Supply-good rows: a mismatch set at tt alone
------------------------------------------------
The rows supply_good_release (at most 1.60 V) and supply_good_hysteresis
were given 40 samples but no corner list, and a row with samples and no
corners draws its samples at the typical corner alone. The first CI run
on commit b742f03 therefore held the 1.60 V ceiling only over the tt
samples (1.5722 to 1.5916 V), never ran the detector at ss_cold and
ff_hot nominal, and failed on its own pending row for the ff_hot
samples: "nothing fails under the pending row". Both rows now list every
corner, so the samples run at ss_cold and ff_hot too, and the ff_hot
samples read 1.5833 to 1.6022 V against 1.60 V (CI on 1938e4f), which the
pending row records. CI still runs the detector at nominal only at tt;
the nominal figures at ss_cold and ff_hot come from `signoff sim`.

52. Brown-out bench: the release edge read as a held edge
---------------------------------------------------------
The first brown-out post counted Q edges from 2 us after READY's fall up
to READY's rise, and read one held edge at tt (brownout bench, schematic
blocks, core extracted). Q is released by the hold signal itself and
rises a few nanoseconds before the READY pin, which is one inverter and
its load further on, so the count took the release edge, and the periods
counted from READY's rise skipped it. Held edges now stop, and periods
start, 2 us before READY's rise; the test brownout-1.2b in
tests/startup.test puts Q's release 0.2 us ahead of READY.

53. Comparator second stage without headroom at a low supply
------------------------------------------------------------
With the level shift of the first stage in an lvt PMOS, the first-stage
outputs sat 0.78 V (ss_cold) to 0.99 V (ff_hot) below VDD, so the
second-stage tail kept 35 mV at ss_cold and 8 mV at ff_hot at 1.45 V,
and only 75 mV at ff_hot, 1.62 V, inside the range; comparator H's input
pair kept 12 mV of Vds at ff_hot, 1.45 V (trip bench, schematic). Its
slow trip moved 3.4 mV at ff_hot between 1.45 and 1.62 V. The shift is
now a pfet_01v8 diode, the loads' own type, so the outputs sit 0.36 to
0.44 V below VDD at any supply; at 1.45 V the second-stage tails keep
0.35 to 0.38 V, H's pair 0.49 V or more, and the slow trips move under
0.04 mV from 1.62 V. Trip sigma over 20 samples at ss_cold is unchanged
(1.75 and 1.79 mV against 1.76 and 1.80 mV).

54. Bias lines rising with the supply
-------------------------------------
The NB and PB copies in goomho_bias had no cascode, so channel-length
modulation raised every tail 6.1 % from 1.62 to 1.98 V at ss_cold (NB
copy 95.6 to 101.4 nA), and every block grew faster at the higher
supply: half of the 100 kOhm period shift at ss_cold (0.735 % with the
new comparators alone, 0.386 % with cascoded lines; low_supply bench at
100 kOhm, core extracted). The copies and both diodes now carry lvt
cascodes, so the lines hold 96.04 to 96.21 nA over the range at no added
current; the tails sit 3 to 4 % lower at tt, 1.8 V.

55. The 100 kOhm supply shift lay in the sink switch
----------------------------------------------------
The comparators and latch, held on 1.62 V while the rest of the circuit
ran on 1.98 V, made only 5.3, 5.9 and 21.1 ns of the 31.1, 25.1 and
32.6 ns that the 100 kOhm period moved at ss_cold, tt and ff_hot (whole
circuit, core extracted). The rest was the steer's NMOS sink switch: its
gate swings to VDD but its source sits near VG, so a standard NMOS ran
saturated, ISNK settled VDD - Vgs (0.752 V at 1.50 V, 0.849 V at 1.62 V,
VG 0.898 V, ss_cold, 1 MOhm), and the charge of its step from the idle
level at each lower turn moved with the supply; the bottom turn took
115 ns longer at 1.50 than at 1.62 V. The switch pair, one two-finger
device with the sink dump, is now nfet_01v8_lvt, which sits in triode
near VG at every supply. The 1 MOhm period at 1.50 V then lies 0.126 %
from that at 1.62 V at ss_cold (0.330 % before), and the 100 kOhm period
moves 0.188 % from 1.62 to 1.98 V at ss_cold (0.386 % before; low_supply
bench, core extracted, with goomho_core drawn anew, DRC and LVS clean).

56. Start-up bench past its time limit at 100 kOhm
--------------------------------------------------
With the three ramps in one run and 360 us after each, the start-up bench
at 100 kOhm and ss_cold was still running at its 30-minute limit. The
whole circuit at 100 kOhm costs 2 to 3 CPU seconds a simulated
microsecond whatever the step limit (25.6, 12.8 and 6.4 ns cost the
same), because its edges set the step. The bench now runs one ramp a
case, so the cases run side by side, and the run after VDD reaches
1.62 V is 17 periods of the law with a floor of 150 us.

57. Twice the steps at 20 MOhm
------------------------------
The repeating source that puts a step corner at every tick added two
steps a tick over the 11 ms of a 20 MOhm start-up run. Above 3 MOhm the
tran step limit is now the tick itself, and no corners are added: 15.1
against 5.6 CPU minutes a ramp with the same periods (561.61 us at
ff_hot, 10 us ramp). The same holds at 1 MOhm, where the tick is now the
step limit from the start as well: the three ramps took 586 against 886
CPU seconds at tt, with every figure equal to four digits (start-up
bench, commits fae0f2d and 8dcd16c side by side).

58. Start-up run too short for the first word
---------------------------------------------
At ss_cold after the 10 us ramp READY rises up to about 50 us after VDD
reaches 1.62 V, and the first counted Q rise comes about 1.6 periods
after READY, so the first word and a settled period after it need about
510 us at 1 MOhm; the 360 us run held no settled period after the word.
The run is now 17 periods of the law (544 us at 1 MOhm).

59. V-to-I anti-windup overpowered by the slew boost
----------------------------------------------------
The first anti-windup, a pair at L = 4 um with its ID side two thirds of
its SENSE side and an eightfold output into n1, left the follower gate at
VDD at 1.45 V DC (SENSE 0.4204 V, ss_cold, a copy of the low_supply bench
with SENSE saved, core extracted): the rising slew boost, up to 100 nA,
and the first stage pulled n1 down harder than the excess lifted it. The
excess now also takes the boost's current from its diode, and its output
is sixteenfold; the first word at 100 kOhm after a 1 ms ramp then read
-0.78 %.

60. V-to-I anti-windup pair with too little excess
--------------------------------------------------
An L = 1 um pair with the ID side at half width carried only about
12.8 nA at zero follower headroom against its 12 nA sink, so the gate
still wound to VDD on the ramp and SENSE overshot to 0.575 V (ss_cold,
100 kOhm, 1 ms ramp). The two halves are now equal, which sets the
threshold near 30 mV of drain headroom.

61. Overshoot of SENSE as the follower leaves triode
----------------------------------------------------
With the W = 4 um follower, SENSE overshot 5.6 mV for about 40 us after
the anti-windup let go (first word -0.78 %, ss_cold, 100 kOhm, 1 ms
ramp), because the gate voltage that the follower needs falls steeply as
it leaves triode and the loop is slow at 100 kOhm. At W = 32 um it runs
near weak inversion: the overshoot fell to 1.8 mV (2.4 mV at W = 64 um)
and the first word to -0.157 %.

62. A frozen OTA drifts through a dip
-------------------------------------
Taking the first-stage tail currents away while the follower lacked
headroom, in place of lifting n1, let the follower gate drift up 52 mV
during a 200 us dip: SENSE overshot 7 % on the supply's return, and
after the 1 ms ramp it sat 14 mV low near the release (ss_cold,
100 kOhm). The design lifts n1 instead (entry 59).

63. First word at 100 kOhm after a fast ramp
--------------------------------------------
After the 10 us and 100 us ramps the first word at 100 kOhm reads 1.50
and 1.03 % long at tt and 3.54 and 4.31 % at ff_hot, against 1 % (make
startup_word on 8dcd16c, core extracted); at ss_cold, where READY rises
57 us into the run, it reads 0.027 to 0.168 %. On a fast ramp READY
rises near the end of the ramp (19 us at tt) while the V-to-I still
settles: the periods after it run 3.73, 3.65, 3.60 ... us and reach the
settled 3.5036 us only some 40 us later. SENSE alone (V-to-I, bias and
mirror at 100 kOhm on a 10 us ramp, schematic) reads 0.426, 0.478 and
0.493 V at 20, 30 and 40 us at tt, with the buffer before the
anti-windup 0.381, 0.474 and 0.492 V, so the fault predates it. The
anti-windup (entries 59 to 61) cured the slow ramp only. Two probes of
the same bench did not move the settling: four limit units on the
tracking tail (0.417, 0.479, 0.494 V) and a rising boost that acts at
n Ut ln 4 in place of ln 8 (0.433, 0.482, 0.495 V). The settling is the
loop's own, a crossover of 16 to 20 kHz at 100 kOhm (time constant 8 to
10 us); a word within 1 % needs a crossover near 80 kHz at 100 kOhm, or
a release held about 50 us past a good supply. Neither was tried.

64. A start kick read as a period under mismatch
------------------------------------------------
CI on 444dfa6 failed row gain_mismatch_margin: ss_cold sample 23 read
-17.23 % against 17 %. The mismatch deck starts VINT and VG at the
common mode; on that sample the integrator's first step kicked VINT to
0.589 V, below VL, within 56 ns, so the latch set Q at once. The post
took that rise as the start of a period. Runs of 2.4 laws had left a
whole period after it; at 1.8 laws (entry of the shorter runs, CI time)
the last rise-to-rise interval ran from the kick, 528.8 us in place of
709.9 us at 20 MOhm, and the block figures read VL as 0.590 V and the
sink ramp twice as fast. The circuit was right: its ramps and turns in
that run are those of the other samples. Fix: the post reads each run's
last whole period between like edges (rise to rise or fall to fall),
with edges before a tenth of the law left out; sample 23 reads 11.13 %
(sample 1 unchanged at 13.68 %), tests/measure.test, whole-*.

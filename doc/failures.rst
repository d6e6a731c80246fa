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

Design review
=============

The plan was reviewed before any circuit was drawn, in one round on
revision 1 of the architecture, and a second set of cases was read against
the plan later. Each finding below has the test or run that covers it and
its latest result. Results name the run: "sign-off" means `make signoff`
on commit 1e4932d (whole circuit with the core extracted, capacitance
only, and the other blocks on the schematic; the model fitted from the
blocks; the counter's RTL and its routed flow) at tt, ss_cold and ff_hot;
"make blocks", "make crossings" and "make halfstep" are the recorded
design runs of the same circuits, on the schematic except where a bench
holds the whole circuit, which carries the extracted core.

The findings of the first round are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - DR-1
     - V-to-I slew tied to its crossover; slow or overshooting start-up,
       margin at 20 MOhm near 53 degrees in ff_hot
     - serious
     - rising and falling slew boosts, a second input pair whose tail
       tracks Is (limited to one unit), crossover 8.5 to 10.2 kHz at
       20 MOhm; 100 nA start-up currents in the mirror replicas
     - rows startup and pm_vtoi_20m (sign-off); vtoi bench (make blocks); the
       start-up bench at ff_hot with R and C high, outside CI
     - startup met, worst 0.0010 % at tt (sign-off), 0.0013 % at ff with
       R and C high (crossings configuration, once); pm_vtoi_20m met, worst
       63.8 degrees at ff_hot (sign-off). SENSE settles to 0.5 mV of its final
       value 52 to 104 us after the ramp start (vtoi bench, make blocks
       and make crossings), later than the plan's third period
   * - DR-2
     - Cf corner of +12.4/-11.4 % and the divider load left out of the gain
       budget
     - serious
     - Cf as two 22.2 um MIM units; res_high_po divider of 1.2 MOhm a side
     - rows gain and gain_mismatch (sign-off)
     - gain -0.11 % at tt, +12.47 % at ss_cold, -12.06 % at ff_hot
       against the law (sign-off); gain_mismatch worst +14.56 % at ss_cold
       and -14.21 % at ff_hot over 40 whole-circuit samples
   * - DR-3
     - sensor-open leakage bench sees no voltage across the off switches
     - serious
     - mirrors at the 20 MOhm current, idle outputs at their rails, VG at
       0.9 V
     - row leakage (sign-off); model bench, which reads the leakage of
       each switch in each latch state in the same way
     - met, worst 2.12 pA at ff_hot, 70 C (sign-off), with the idle
       outputs on the dump node at 0.7 V and 1.1 V; the model takes
       -0.90 and +0.90 pA at tt for its two latch states
   * - DR-4
     - loop delay counts twice at each threshold
     - serious
     - period law with 2 (dH + dL); chain bench at three slopes
     - chain bench (make blocks); row linearity and the model bench,
       which turns the loop round by slope times delay at each threshold
       (sign-off)
     - loop delay 23 to 33 ns at the 100 kOhm slope (comp bench, make
       blocks and make crossings); linearity met with the core extracted,
       worst 0.315 % at ss_cold; model within 0.097 % of the whole
       circuit at 1 MOhm at every corner (sign-off)
   * - DR-5
     - 1 MHz integrator too slow for the 100 kOhm ramp
     - serious
     - f_u at least 3 MHz at ss_cold; first stage at most 20 % of its tail
     - integ bench (make blocks); row pm_integrator and the model
       bench, whose lag term reads VG against the slope in the whole loop
       (sign-off)
     - f_u 3.28 MHz at ss_cold, stage one 13.9 % of its tail, lag 48 ns;
       pm_integrator met, worst 73.6 degrees at ff_hot; the model takes a
       lag of 42 to 47 ns at 1 MOhm and agrees within 0.097 %
   * - DR-6
     - fixed cascode bias cannot span the 200:1 current
     - serious
     - cascode gates from replica stacks fed by half units; start-up
       current on the NMOS replica cut to 12 nA (failures, entry 18)
     - mirror and headroom benches (make blocks); row linearity (sign-off)
     - ratio error within 0.16 % from 25 nA to 5 uA at every corner;
       input node 0.58 V at 5 uA in ss_cold; every mirror margin 38 mV or
       more
   * - DR-7
     - reset released while Q is high starts a short window
     - serious
     - first window opens on an edge after a sampled low
     - counter bench, cases release_q_high and release_q_low (sign-off)
     - fixed: the first cut still took the synchroniser's reset value as
       a sampled low and read 130 counts short (failures, entry 34); the
       synchroniser now resets high, and both cases pass; counter.failures
       = 0
   * - DR-8
     - open sensor never reports overflow
     - minor
     - window closes at saturation
     - counter bench, case stop_mid_window (sign-off)
     - fixed: overflow with word 2^20 - 1 65.536 ms after the window start,
       and again 2^20 clocks later
   * - DR-9
     - transient lengths leave out the lead-in from a rail
     - minor
     - function and linearity benches start inside the window with .ic
     - wall time of make signoff
     - 24 minutes on 8 cores, 157 CPU minutes, with the model, counter and
       flow benches (sign-off, while other design runs shared the cores)

The cases of the second reading are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 24 14 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - 2-1
     - the net leakage current lets the two switch leakages cancel
     - serious
     - each piece of VG held by its own source; the figure is the sum of
       the magnitudes
     - leak bench (sign-off); post procedure tested in tests/measure.test
     - fixed; source switch +1.15 pA, sink switch -0.97 pA, sum 2.12 pA
       at ff_hot, the same with the dump node at 0.7 V and 1.1 V
   * - 2-2
     - a stopped oscillator is reported once or never
     - serious
     - timeout count also runs while waiting for an edge
     - counter bench, case stop_from_reset (sign-off)
     - fixed: with Q stopped from reset, overflow 65.536 ms after release
       and again 2^20 clocks later
   * - 2-3
     - supply, startup and model rows pass negative errors
     - serious
     - supply is (longest - shortest) / period at 1.8 V; startup and model
       are magnitudes
     - tests spread-falling and error-signs in tests/measure.test;
       tests agreement-known and agreement-order in tests/model.test
     - fixed: the model's agreement is ``|Tm - Tt| / Tt``, 0.064, 0.096 and
       0.097 % at tt, ss_cold and ff_hot (sign-off)

The findings of the review of the first cut are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - RV-1
     - the mismatch row combined static block figures and left out the
       whole circuit's own gain error
     - serious
     - the mismatch bench runs the whole circuit at 100 kOhm, 1 MOhm and
       20 MOhm with each sample's mismatch and fits the same line as the
       row gain; V(SENSE), both trip points, both mirror ratios and Cf of
       the same sample are printed beside it; a project row holds every
       sample within 17 %
     - rows gain_mismatch and gain_mismatch_margin (sign-off, 40 samples
       at each corner)
     - met: -2.57 to +1.81 % at tt, +9.71 to +14.56 % at ss_cold, -14.21
       to -10.29 % at ff_hot
   * - RV-2
     - idle mirror outputs fell to a rail and returned their charge
       through VG
     - serious
     - a dump switch on each output steers the idle current into VINT,
       within 0.2 V of VG
     - kick bench at 100 kOhm, tt, schematic core, before (commit
       ebfa0f7 cells) and after; row gain at tt
     - VG kick +173 / -169 mV before, +22 / -22 mV after; edge charge 30
       and 55 fC before, 0.17 and 1.8 fC after; gain -0.11 % at tt
       (sign-off)
   * - RV-3
     - periods moved with the time step, and a one-step glitch read as a
       Q edge
     - serious
     - reltol 1e-5 and trtol 1 in every simulation, step limit T/500
       capped at 256 ns; periods drop Q pulses under 200 ns
     - make halfstep (doc/halfstep.md); tests period-glitch-high,
       period-glitch-low and period-short-kept
     - every whole-circuit bench within 0.05 % at half step; the largest
       move is 0.0076 % (linearity_high at 100 MOhm)
   * - RV-4
     - comparator trip sigma of about 6.7 mV against the plan's 2 mV
     - serious
     - new comparator: large weak-inversion pair, strong-inversion loads,
       poly differential loads, two more stages
     - trip bench, 40 samples at each corner; chain and comp benches
       (make blocks)
     - trip sigma 1.6 to 2.0 mV on the trip bench; 1.4 to 2.7 mV read off
       VINT in the whole circuit (mismatch bench), the 2.7 mV for L at
       ss_cold; the slope-dependent delay grew (failure 33)
   * - RV-5
     - thin headroom at the range ends
     - moderate
     - NMOS start-up current cut to 12 nA and replica at L = 8 um; the
       follower margin is explained in the datasheet, section 8
     - headroom bench (make blocks, make crossings)
     - NMOS input cascode at 20 MOhm, ff_hot: -20 mV before, +38 mV
       after; follower 3 mV over Vdsat at ss_cold, 100 kOhm
   * - RV-6
     - below the range the transfer folded back, and a short drew up to
       1 mA
     - serious
     - current limit in the V-to-I buffer near 16 uA
     - rows sensor_ratio, sensor_rises, sensor_short_supply,
       sensor_open_edges and sensor_open_supply (sign-off)
     - met: at most 54.2 % of the 100 kOhm period from 50 kOhm to a
       short, no rise, at most 32.6 uA shorted and 8.5 uA open

The review of the signed-off design found the two faults below. Their
latest results come from "CI", `bash .ci/run` on a fresh clone of commit
1938e4f (`make check`: the own tests, then `signoff run` on both
configurations), with the whole circuit carrying the extracted core and
the other blocks, the supply-good detector among them, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - RV-7
     - the start-up row held only for a fast supply ramp: on a 400 us
       ramp Q started near 0.81 V and the fourth period was 1.38 % short;
       a counter released early published a first word 27 % high
     - serious
     - supply-good detector (goomho_supply_good) holding the latch reset
       until VDD is good, its output the pin READY into the counter; the
       start-up row takes the worst of 10 us, 100 us and 1 ms ramps
     - row startup over the three ramps, the references and bias ramping
       in the 100 us one (CI); rows supply_good_* and brownout_* (project,
       CI)
     - met: worst fourth-period error 0.0028 % at tt (100 us ramp), 0.0005 % at ss_cold and 0.055 % at ff_hot (1 ms ramp); first Q edge at
       1.797, 1.678 and 1.584 V at tt on the 10 us, 100 us and 1 ms ramps, 1.560 V at ss_cold and 1.595 V at ff_hot on the 1 ms ramp; Q held through a 200 us dip to 1.2 V and within
       0.0007 % on the fourth period after it; the release under mismatch
       is open (DR-13)
   * - RV-8
     - the model's agreement is taken at 1 MOhm, where its switch charges,
       delays and lag are read, so it is partly its own fit
     - moderate
     - the model bench also runs the whole circuit at 100k, 300k, 3M,
       10M and 20M, periods that no fit reads
     - row model_unfitted (project, CI); tests in tests/model.test
     - met: 0.296, 0.258 and 0.192 % at tt, ss_cold and ff_hot against
       2 %; 100k reads -0.24 to -0.37 %, 20M +0.08 to +0.23 %

The review of revision 3 of the plan found DR-10 to DR-15. DR-10, DR-11,
DR-12 and DR-15 belong to the second mirror ratio, which is not built yet
and stands in signoff/pending; the two that the power-up hold carries are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - DR-13
     - no reference on the kit meets the release window; a MOS threshold
       moves about 0.25 V over the corners, and a divider against the
       references releases at once or never when they ramp
     - serious
     - a threshold of four device voltages whose corner shifts cancel
       (Vsg(P) + Vgs(Nlvt) + Vgs(N) - Vsg(Plvt)), no reference or bias
       input; each device drawn as stacks of wide units for matching;
       the window from the low-supply sweep (make low_supply,
       doc/low_supply.md): good supply 1.56, 1.55 and 1.52 V
     - rows supply_good_release, _tt, _ss_cold, _ff_hot and
       supply_good_hysteresis, 40 samples at every corner;
       supply_good_refs rows with the references present, ramping and
       200 us late (project, CI); failures 46 to 51
     - open: nominal release 1.579, 1.555 and 1.590 V at tt, ss_cold and ff_hot (supply_good bench, commit ad9c972); 40 samples 1.5722 to 1.5916 V at
       tt (met), 1.5480 to 1.5682 V at ss_cold (1.55 V missed by 2.0 mV)
       and 1.5833 to 1.6022 V at ff_hot (1.60 V missed by 2.2 mV), both in
       signoff/pending after three recorded attempts (failures 48 to 50);
       READY of the macro on a 1 ms ramp 1.5857, 1.5615 and 1.5950 to
       1.5970 V, the three reference cases within 2.0 mV
   * - DR-14
     - a hold and release published wrong words flagged valid: the first
       half period from the rail (8.8 T, 10 % high), and a 1 ms brown-out
       inside a window (4096 + 16000 counts)
     - serious
     - the counter takes READY through its own synchroniser, drops an
       open window unpublished while READY is low, stops its count, and
       discards the first whole period after the release; the model holds
       Q low with VINT at the rail while READY is low
     - counter bench cases release_from_hold, brownout_mid_window and
       ready_toggle_stopped, the reset test with ready unknown, low and
       high (CI); the planted fault counter_ignores_ready (faults check,
       CI)
     - fixed: 0 failures in 14 cases, first words 0.000 counts from eight
       periods, nothing published while held, 0 unknown bits; with the
       fault the bench reads 3 failures (first word 4544 counts, an
       interrupted window published as 20203, an overflow during a 70 ms
       hold)

The review of the power-up hold as built found RV-9 to RV-14. RV-9 to
RV-11 belong to the supply-good detector, which the next step redesigns;
they stand open, with the detector's two release rows in
signoff/pending. RV-12 to RV-14 are listed below. Their results come
from `signoff sim` runs of each bench on commit fae0f2d and from the
recorded runs "make low_supply" and "make startup_word" on commit
8dcd16c, with the same circuits; a whole CI run on fae0f2d did not
finish within this work (README, Results).

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 24 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Latest result
   * - RV-9
     - the detector's threshold tracks the devices, so a die at ff, 0 C,
       1.62 V never releases
     - serious
     - not built yet: a threshold flat over process and temperature
     - rows supply_good_* with 40 samples at 0 and 70 C, good_supply,
       startup_floor (to come)
     - open; at 0.1 V/ms the nominal release reads 1.651 V at ff, 0 C,
       1.621 V at ff, 27 C and 1.768 to 1.842 V at fs over 0 to 70 C, so
       those dies stay held at 1.62 V (supply_good bench slowed, schematic,
       on 4631303); good_supply is met (RV-12 row below)
   * - RV-10
     - a falling supply is caught 10 us late
     - serious
     - not built yet: a fast path on a falling supply
     - brownout rows over dips of 2 to 200 us (to come)
     - open
   * - RV-11
     - thresholds read on a moving supply
     - moderate
     - not built yet: release and hold read at 0.05 V/ms or at two rates
     - supply_good bench (to come)
     - open
   * - RV-12
     - after a slow ramp the V-to-I winds up below the hold point, and
       the first word at 100 kOhm is published several percent off
     - serious
     - anti-windup in the V-to-I: a pair compares ID with SENSE and,
       below about 30 mV of follower headroom, lifts the OTA's first
       stage so the follower gate stays at the edge of saturation;
       follower widened to W = 32 um; comparators and sink switch
       brought to 1.50 V (RV-14)
     - row startup_word on the 1 MOhm start-up run; the 100 kOhm
       and 20 MOhm points over the three ramps (make startup_word,
       doc/startup_word.md); row good_supply, at 0 and 70 C (make
       low_supply)
     - after the 1 ms ramp the first word at 100 kOhm reads 0.0020,
       0.168 and 0.0138 % at tt, ss_cold and ff_hot (-9.70 % at
       ss_cold before), and 20 MOhm reads under 0.0001 %; after the 10 us
       and 100 us ramps 100 kOhm is open: 1.50 and 1.03 % at tt, 3.54
       and 4.31 % at ff_hot, where READY rises while the V-to-I still
       settles (failure 63, pending startup_word_ends); at 1 MOhm
       0.0125, 0.0009 and 0.066 % at tt, ss_cold and ff_hot (start-up bench, `signoff sim` on fae0f2d); good supply 1.50 V at every corner at 0 C and 1.45 V at 70 C (make low_supply)
   * - RV-13
     - CI over its 30-minute aim
     - moderate
     - the mismatch deck's Cf run on its own supply with the main
       supply at 0 V (its operating point converges at once) and runs
       of 1.8 periods; the brown-out step grows while the hold keeps Q
       still; the start-up step limit set by the tran line in place of
       step corners; the low-supply sweep reads row good_supply; the
       start-up points at 100 kOhm and 20 MOhm, over 100 CPU minutes,
       run as make startup_word
     - CI wall time; the half-step check of the mismatch deck at tt
     - not met: CI on 444dfa6 ran 3946 s (66 minutes) on 8 cores and
       failed one mismatch sample (failure 64); the aim stays open; the
       mismatch periods move at most 0.0003 % when the step is halved
       (tt)
   * - RV-14
     - the 100 kOhm period moves up to 1.06 % over 1.62 to 1.98 V
     - moderate
     - comparator level shift in pfet_01v8, so the first stage sits
       0.36 to 0.44 V below VDD at any supply; cascoded bias lines, which
       rose 6 % over the supply; the steer's NMOS switch pair in lvt,
       which carried most of the shift (failures 53 to 55)
     - row supply_100k, every corner at 0 and 70 C (`signoff sim`)
     - 0.142 / 0.075 % at tt, 0.189 / 0.116 % at ss_cold and 0.042 % at
       ff_hot, 70 C, at 0 / 70 C (0.72 to 1.06 % before); at ff_hot, 0 C the
       detector holds at 1.62 V (RV-9) and no period is read, so the row is
       pending

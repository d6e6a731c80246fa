Design review
=============

The plan was reviewed before any circuit was drawn, in one round on
revision 1 of the architecture, and a second set of cases was read against
the plan later. Each finding below has the test or run that covers it and
its latest result. Results are on the schematic and name the run: "CI"
means the sign-off run of the whole configuration at tt, ss_cold and
ff_hot, "make blocks" the recorded block benches.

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
     - rows startup and pm_vtoi_20m (CI); vtoi bench (make blocks); the
       start-up bench at ff_hot with R and C high, outside CI
     - startup met, worst 0.127 % at ff_hot (0.138 % at ff with R and C
       high); pm_vtoi_20m met, worst 67.9 degrees at ff_hot. SENSE settles
       to 0.5 mV 77 to 97 us after the ramp start (vtoi bench), later than
       the plan's third period
   * - DR-2
     - Cf corner of +12.4/-11.4 % and the divider load left out of the gain
       budget
     - serious
     - Cf as two 22.2 um MIM units; res_high_po divider of 1.2 MOhm a side
     - rows gain and gain_mismatch (CI)
     - gain met, -16.1 % to +7.9 %; gain_mismatch met, worst +19.2 % at
       ss_cold and -18.9 % at ff_hot; typical gain is -4.6 % against the
       plan's 1 % target (failure 11)
   * - DR-3
     - sensor-open leakage bench sees no voltage across the off switches
     - serious
     - mirrors at the 20 MOhm current, idle outputs at their rails, VG at
       0.9 V
     - row leakage (CI)
     - met, 3.65 pA at ff_hot, 70 C
   * - DR-4
     - loop delay counts twice at each threshold
     - serious
     - period law with 2 (dH + dL); chain bench at three slopes
     - chain bench (make blocks); row linearity (CI)
     - loop delay 18 to 26 ns at the 100 kOhm slope; linearity met,
       worst 0.26 % at ff_hot
   * - DR-5
     - 1 MHz integrator too slow for the 100 kOhm ramp
     - serious
     - f_u at least 3 MHz at ss_cold; first stage at most 20 % of its tail
     - integ bench (make blocks); row pm_integrator (CI)
     - f_u 3.28 MHz at ss_cold, stage one 13.9 % of its tail, lag 48 ns;
       pm_integrator met, worst 78.5 degrees
   * - DR-6
     - fixed cascode bias cannot span the 200:1 current
     - serious
     - cascode gates from replica stacks fed by half units, with 10 nA
       start-up currents
     - mirror bench (make blocks); row linearity (CI)
     - ratio error within 0.28 % from 25 nA to 5 uA at every corner;
       input node 0.59 V at 5 uA in ss_cold
   * - DR-7
     - reset released while Q is high starts a short window
     - serious
     - first window opens on an edge after a sampled low
     - counter bench
     - not built (signoff/pending: counter)
   * - DR-8
     - open sensor never reports overflow
     - minor
     - window closes at saturation
     - counter bench
     - not built (signoff/pending: counter)
   * - DR-9
     - transient lengths leave out the lead-in from a rail
     - minor
     - function and linearity benches start inside the window with .ic
     - CI wall time
     - whole sign-off run 78 s on 8 cores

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
     - leak bench (CI); post procedure tested in tests/measure.test
     - fixed; source switch +1.15 pA, sink switch -2.50 pA, sum 3.65 pA
       at ff_hot
   * - 2-2
     - a stopped oscillator is reported once or never
     - serious
     - timeout count also runs while waiting for an edge
     - counter bench
     - not built; the rule stands in signoff/pending (counter)
   * - 2-3
     - supply, startup and model rows pass negative errors
     - serious
     - supply is (longest - shortest) / period at 1.8 V; startup and model
       are magnitudes
     - tests spread-falling and error-signs in tests/measure.test
     - fixed for supply and startup; model not built

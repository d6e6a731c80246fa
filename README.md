# Goomho

Goomho is a resistance-to-period interface IP on SKY130 1.8 V devices for the breath monitor of a wearable. A conductive-polymer gas sensor of 100 kOhm to 20 MOhm becomes a square wave on Q whose period is T = 16 Cf R with Cf = 2 pF: 3.2 us at 100 kOhm, 32 us at 1 MOhm and 640 us at 20 MOhm, from 1.62 to 1.98 V and 0 to 70 C, under 40 uW. The supply-good detector still holds some dies within that range, so they do not start: a fast die at 1.62 V from 0 C to about room temperature, and a die with fast NMOS and slow PMOS at 1.62 V at any temperature and at 1.8 V from 0 C to above room temperature (datasheet, section 13.1). A synthesisable counter turns eight Q periods into a 20-bit word on a 16 MHz clock for the MCU: 4096 at 1 MOhm. The IP carries the resistance-to-period architecture of M. Grassi, P. Malcovati and A. Baschirotto, "A 141-dB Dynamic Range CMOS Gas-Sensor Interface Circuit Without Calibration With 16-Bit Digital Output Word," IEEE JSSC, vol. 42, no. 7, 2007, to SKY130 and microwatts. Every analog block is hand-written SPICE on the kit's transistors, resistors and MIM capacitors; a real-number SystemVerilog model, fitted from the blocks at each corner, carries the long sweeps.

```
VREF -> [vtoi: OTA + nfet_01v8_lvt follower] -> SENSE -- R || 5 pF -- VSS
                     | Is (follower drain, ID)
                     v
  [mirror: PMOS LV cascode 10:1:1, replica cascode bias] --Is/10--> [NMOS LV cascode 1:1]
                     | source Is/10                                       | sink Is/10
      [steer: PMOS switch, idle into VINT]                [steer: NMOS switch, idle into VINT]
                     +--------------------> VG <---------------------------+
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
                                                              -> word[19:0], valid, overflow
```

A supply-good detector holds the latch reset, with Q still, until VDD is good, and raises READY; the counter drops any window that a hold interrupts and discards the first period after a release.

The macro's pins are listed below.

| Pin | Direction | Nominal | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 V | |
| VREF | input | 0.5 V | voltage forced across the sensor |
| VH, VL | input | 1.1 V, 0.7 V | window thresholds; VCM is their mean |
| IBIAS | input | 100 nA into the pin | master bias |
| SENSE | analog | 0.5 V | sensor from SENSE to VSS |
| Q, QN | output | CMOS | square wave, T = 16 Cf R; Q low and still while held |
| READY | output | CMOS | high once VDD is good; into the counter's ready |

## Results

The table below gives each row of the specification, and the project's own rows, with its worst figure over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high) and ff_hot (ff, 1.98 V, 70 C, res and cap low), its corner, its view and the run that made it. The whole circuit carries the drawn core extracted (capacitance only) and the other blocks, the supply-good detector among them, on the schematic; the phase margins come from AC runs of the schematic blocks. This release changed the comparators, the bias lines, the V-to-I buffer and the steer's sink switch (doc/failures.rst, entries 53 to 63). A whole CI run of commit fae0f2d did not finish within this work, so the figures come from these runs, each on the circuits of this release:

- "CI partial": the rows that the CI run on fae0f2d finished before it was stopped (osc, linearity, the 40 mismatch samples at tt);
- "sim": `signoff sim signoff/goomho.toml BENCH` on fae0f2d at each corner named;
- "make low_supply", "make startup_word": the recorded runs on 8dcd16c, whose circuits are those of fae0f2d;
- "CI 1938e4f": the last whole CI, before this release, for rows that no run above repeated.
- "CI 444dfa6": the CI of 444dfa6, the circuits of this release, which failed on one misread mismatch sample (failure 64); it printed the values of its failing rows and stretch rows only.

| Row | Figure | Limit | Corner | View | Run | Status |
|---|---|---|---|---|---|---|
| function_typical: period at 1 MOhm | 32.34 us | 25.6 to 38.4 us | tt | core extracted | CI partial | met |
| function: period at 1 MOhm | 36.37 us | 25.6 to 38.4 us | ss_cold | core extracted | CI partial | met |
| linearity, 100k to 20M | 0.288 % (ss_cold 0.243, ff_hot 0.285) | 2 % max | tt | core extracted | CI partial | met |
| gain against 32 ps/ohm | +12.39 % (tt -0.12 %, ff_hot -12.08 %) | +-20 % | ss_cold | core extracted | CI partial | met |
| gain_mismatch and gain_mismatch_margin, 40 samples | -2.38 to +2.41 % at tt (CI partial); +9.57 to +15.20 % at ss_cold (sim on c4a00d1); CI 444dfa6 read all 120 samples within -17.23 to +15.20 %, its one value outside 17 % being ss_cold sample 23, which the post misread (failure 64; +11.13 % read again) | +-20 %, +-17 % | ss_cold, sample 12 | core extracted | CI 444dfa6, sim | met |
| power at 100 kOhm | 26.34 uW | 40 uW max | tt | core extracted | sim | met |
| supply: period shift 1.62 to 1.98 V | 0.137 % | 1 % max | ss_cold | core extracted | CI 1938e4f | met |
| supply_100k (project row), at 0 and 70 C | 0.189 %; no period at ff and 1.62 V from 0 C to about room temperature (the row's point ff_hot, 0 C), where the detector holds (RV-9; its release at 0.1 V/ms, schematic, datasheet section 13.1) | 0.5 % max | ss_cold, 0 C | core extracted | sim | not met at ff from 0 C to about room temperature |
| good_supply (project row), at 0 and 70 C | 1.50 V (1.45 V at 70 C) | 1.50 V max | every corner, 0 C | core extracted | make low_supply | met |
| pm_vtoi_100k | 87.3 deg | 55 deg min | ff_hot | schematic | sim | met |
| pm_vtoi_20m | 65.3 deg | 55 deg min | ff_hot | schematic | sim | met |
| pm_integrator | 72.5 deg | 55 deg min | ff_hot | schematic | sim | met |
| startup: fourth period, worst of 10 us, 100 us and 1 ms ramps | 0.0285 % (1 ms ramp; tt 0.0049, ss_cold 0.0015) | 1 % max | ff_hot | core extracted | sim | met |
| startup_word (project row): first word at 1 MOhm | 0.066 % (100 us ramp; tt 0.0125, ss_cold 0.0009) | 1 % max | ff_hot | core extracted | sim | met |
| first word at 100 kOhm and 20 MOhm, three ramps (make startup_word) | 4.31 % (100 kOhm, 100 us ramp) | 1 % max | ff_hot | core extracted | make startup_word | not met after fast ramps at tt and ff_hot |
| leakage into VG at 70 C | 2.12 pA | 25 pA max | ff_hot | schematic blocks | sim | met |
| model: agreement with the transistors at 1 MOhm | 0.097 % | 2 % max | ff_hot | model against core extracted | CI 1938e4f | met |
| model_unfitted: 300k, 3M, 10M (project row) | 0.296 % | 2 % max | tt | model against core extracted | CI 1938e4f | met |
| counter: bench failures, 14 cases | 0 | 0 | logic | RTL around the model, Icarus | CI 1938e4f | met |
| counter_reset: unknown output bits | 0 | 0 | logic | RTL, Icarus | CI 1938e4f | met |
| flow_violations | 0 | 0 | slow and fast | routed counter, sky130hd | CI 1938e4f | met |
| flow setup slack, slow / fast | 4.112 / 4.629 ns | 0 min | ss_100C_1v60 / ff_n40C_1v95, 5 % derate | routed counter | CI 1938e4f | met |
| flow hold slack, slow / fast | 0.245 / 0.109 ns | 0 min | ss_100C_1v60 / ff_n40C_1v95, 5 % derate | routed counter | CI 1938e4f | met |
| sensor_ratio, sensor_rises, sensor_short_supply (project rows) | 54.04 %, 0, 25.1 uA at ss_cold (sim on fae0f2d); 54.19 %, 0, 33.05 uA at ff_hot (sim on the V-to-I change alone, before the bias and switch changes) | 80 % max, 0, 100 uA max | ss_cold, ff_hot | core extracted | sim | met |
| sensor_open_edges, sensor_open_supply (project rows) | 0, 8.72 uA | 0, 10 uA max | ff_hot | core extracted | sim (V-to-I branch) | met |
| supply_good_release, 40 samples (project row) | 1.6022 V | 1.60 V max | ff_hot, sample 17 | schematic | CI 1938e4f | not met |
| supply_good_release_tt / _ss_cold / _ff_hot, 40 samples (project rows) | 1.5722 / 1.5480 / 1.5833 V | 1.56 / 1.55 / 1.52 V min | ss_cold, sample 36 | schematic | CI 1938e4f | not met at ss_cold |
| supply_good_hysteresis, 40 samples (project row) | 64.8 mV | 30 mV min | ff_hot | schematic | CI 1938e4f | met |
| supply_good_current at 1.8 V (project row) | 0.087 uA | 0.3 uA max | tt | schematic | CI 1938e4f | met |
| supply_good_refs: READY on a 1 ms ramp, references present, ramping, 200 us late (project rows) | 1.5970 V, spread 1.99 mV | inside the window above, 5 mV max | ff_hot | core extracted | CI 1938e4f | met |
| brownout: Q edges while READY is low, fourth period after (project rows) | 0, 0.0013 % | 0, 1 % max | every corner | core extracted | sim | met |
| linearity_high, 20M to 100M (stretch) | 0.144 % | 5 % max | tt | core extracted | CI 1938e4f | met |
| enob at 1 MOhm (stretch) | 10.79 bits | 12 bits min | ff_hot (tt 11.00, ss_cold 11.15) | model, jitter estimated from .noise | CI 1938e4f | not met |
| goomho_core DRC, LVS, core_mirror | no error, match, within 2 % | 0, match, +-2 % | every corner | layout | `signoff run signoff/goomho_core.toml` on b641b44 | met |

The supply-good detector did not change, so its rows carry the figures of CI 1938e4f; the references, the sensor-open rows, the model and the logic moved little or not at all, and their figures there are expected to hold, but they were not run again here. `signoff run signoff/goomho_core.toml` ends in SIGNOFF PASS with the lvt switch pair drawn. `signoff run signoff/goomho.toml` ends in SIGNOFF OPEN at best, since the supply-good release still misses its window under mismatch by about 2 mV at ss_cold and ff_hot after three recorded attempts (doc/failures.rst, entries 48 to 50); both rows stand in `signoff/pending`, which CI prints, with their best figures. Only SIGNOFF PASS is signed off. The stretch row enob is not met; it gates nothing. The first word at 100 kOhm after the 10 us and 100 us ramps misses 1 % at tt and ff_hot (failure 63) and runs outside CI for its time, listed in `signoff/pending` as startup_word_ends; the 100 kOhm period below 1.60 V at 0 C, which no row holds, is listed as low_supply_100k. The second mirror ratio (RANGE) and the drawn macro are not built yet and are listed there too. The model's long sweeps from 100 kOhm to 100 MOhm are in `doc/model_sweep.md`.

CI on commit 444dfa6 took 3946 s (66 minutes) on 8 cores, 3813 s of it in the spec rows, and failed one mismatch sample, whose start kick the post read as a period (failure 64; fixed in c4a00d1); the CI before it, on 1938e4f, took 1958 s (32.6 minutes). Both are over the 30 minutes that CI aims at (pending row ci_time). That release cut the mismatch deck's runs from 2.4 to 1.8 periods and its Cf run from 8 s to about 1 s, the brown-out bench's steps through the hold, and the start-up bench's steps by a third (886 against 586 CPU seconds at tt), and added the rows good_supply (six sweeps of five to eight supplies) and supply_100k (six short runs), and start-up runs of 17 periods in place of 360 us; its wall time doubled all the same. The 120 mismatch runs take some 12000 CPU seconds (ss_cold sample 23 took 99 s alone here, 37 s of it at 100 kOhm, 40 s at 1 MOhm and 57 s at 20 MOhm with other runs beside it, each with a 4 to 8 s operating point). The start-up points at 100 kOhm and 20 MOhm, over 100 CPU minutes, run as `make startup_word` outside CI.

## Use

On a fresh machine with the tools below, `bash .ci/run` installs the Debian packages that the project uses, checks that the machine's tools are present, and runs `make check`. The two commands are:

    make osc      # the main job: the whole circuit at 1 MOhm at tt, its period against 16 Cf R
    make check    # the tests: the own tests, then `signoff run` on every configuration in signoff/

`make check` runs the measurement tests of `tests/` first (a few seconds), then `signoff run` whole on `signoff/goomho.toml` and `signoff/goomho_core.toml`, and prints `signoff/pending`. `make sim BENCH=linearity CORNER=ss_cold` runs one bench at one corner. The recorded sweeps take `JOBS=N` (default 2) for N single-thread runs side by side.

Design runs kept outside CI, each recorded with its generator:

| Command | What it does | Record |
|---|---|---|
| `make blocks` | block benches that no row holds, every corner | doc/block_figures.md |
| `make crossings` | each block's shortest bench at the crossings of the ranges | doc/crossings.md |
| `make halfstep` | every whole-circuit bench with its step halved | doc/halfstep.md |
| `make sweep` | the model bench at each corner, then the model from 100 kOhm to 100 MOhm in 61 points | doc/model_sweep.md |
| `make low_supply` | the low_supply bench of row good_supply at 1 MOhm and 100 kOhm, every corner at 0 C and 70 C, hold forced off; the good supply of each, and the plot of period against supply | doc/low_supply.md, doc/plots/low_supply.png |
| `make startup_word` | the start-up bench at 100 kOhm and 20 MOhm, one ramp a run, every corner: the first word after READY rises, beside row startup_word's 1 MOhm run in CI | doc/startup_word.md |
| `make model_fault` | the model bench at tt on a copy with the planted mirror fault, beside the clean run | doc/model_fault.md |
| `make counter` | the counter bench and reset test in Icarus | printed |
| `make flow` | the counter through the stock OpenROAD flow, slow and fast corners | printed |
| `make layout`, `make layout_png` | goomho_core drawn in Magic, and its picture | build/layout/, doc/goomho_core.png |
| `make plots` | the datasheet's plots from the last `make signoff` and `make sweep` | doc/plots/ |

## Tools

The project needs, on the machine image: ngspice, Tcl 8.6 with tcltest, make, Icarus Verilog (iverilog, vvp), Magic, Netgen, KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), the SKY130 kit under `$PDK_ROOT` (default /opt/pdk), and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The layout picture needs the klayout module of `$PYTHON_EXE`, and the plots gnuplot (Debian's gnuplot-nox). CI's wall time is given under Results.

## Views

| View | Where | Made or checked by |
|---|---|---|
| cells | `cells/goomho_*.spice`, one hand-written subcircuit a block; `cells/goomho.spice` is the top level | every bench; the schematic blocks carry estimated wire loads |
| extracted core | `layout/goomho_core.tcl` draws goomho_core (mirrors, switches, integrator) in Magic from the kit's generators | `make layout`; signoff runs DRC, LVS and a capacitance-only extraction, and the whole-circuit benches simulate the extracted core |
| model | `model/goomho_model.sv`, a real-number SystemVerilog model of the oscillator | the bench `model` fits its parameters from the blocks at each corner and holds it within 2 % of the whole circuit at 1 MOhm; `make sweep` runs it to 100 MOhm |
| counter RTL | `rtl/goomho_counter.sv`, synthesisable SystemVerilog | the bench `counter` (around the model, Icarus) and the reset test |
| counter flow | `flow/config.mk`, `flow/constraint.sdc` and `scripts/flow_bench.tcl`, the stock OpenROAD flow on sky130hd | the bench `flow`: route violations and slack at the slow and fast corners with a 5 % derate |

## Counter

`rtl/goomho_counter.sv` counts the 16 MHz clock over eight Q periods. Its ports are the following.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 16 MHz count clock |
| rst_n | input | 1 | asynchronous reset, active low, released on a clock edge |
| q | input | 1 | Q of the macro, asynchronous to clk, through a two-flop synchroniser |
| ready | input | 1 | READY of the macro (high once VDD is good), asynchronous to clk, through its own two-flop synchroniser, reset low |
| word | output | 20 | clk cycles in the last eight Q periods (4096 at 1 MOhm) |
| valid | output | 1 | one-cycle pulse when word is updated |
| overflow | output | 1 | word saturated at 2^20 - 1, held with word |

The window runs from a rising edge of the synchronised Q to the eighth after it, and the next window starts on that same edge. After reset the first window opens only on a rising edge after a sampled low, so a reset released while Q is high cannot start a short window. A count that reaches 2^20 - 1 (65.5 ms, about 256 MOhm) publishes the saturated word with overflow and valid, and the count also runs while waiting for an edge, so a stopped Q (an open sensor) is reported every 2^20 clocks from reset on. The datasheet, section 7, gives its timing.

While the synchronised ready is low the counter drops an open window without publishing it, keeps word and overflow, and holds the count at 0, so a hold publishes nothing and reports no overflow; the 2^20-clock timeout runs from the release. After ready rises the first rise of Q and the whole period it begins are discarded, and the window opens on the second rise (DR-14). A counter released from reset with ready already high opens on the first rise after a sampled low, as before. The counter bench checks a release from the hold, a 1 ms brown-out inside a window at 1 MOhm and ready toggling while Q is stopped (cases release_from_hold, brownout_mid_window, ready_toggle_stopped).

## Verification notes

Every figure that a bench prints past ngspice's raw signals is computed by Tcl procedures in `scripts/measure.tcl` and `scripts/model.tcl`, run by `scripts/post.tcl` or by the command benches, and tested in `tests/*.test` on inputs with known answers, both orders and signs, and missing or garbled inputs. Periods drop Q pulses shorter than 200 ns. The estimated wire loads stay on the schematic blocks in `goomho`; the core carries its extracted capacitance. The jitter is an estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the core and top levels |
| layout/ | the Magic Tcl script that draws goomho_core |
| model/ | the real-number SystemVerilog model |
| rtl/ | the counter |
| flow/ | the counter's OpenROAD flow configuration and constraints |
| benches/ | ngspice decks, one a bench, the model's and counter's SystemVerilog benches, and a shared fixture of bench sources |
| scripts/ | Tcl measurements, the command benches, the model's sweeps and the plots |
| signoff/ | the locked limits, the configurations and the pending list |
| tests/ | tests of the measurements and planted faults, with their inputs in tests/cases/ |
| doc/ | datasheet, design review, design failures, plots and recorded design runs |

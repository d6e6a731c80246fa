# Goomho

Goomho is a resistance-to-period interface IP on SKY130 1.8 V devices for the breath monitor of a wearable. A conductive-polymer gas sensor of 100 kOhm to 20 MOhm becomes a square wave on Q whose period is T = 16 Cf R with Cf = 2 pF: 3.2 us at 100 kOhm, 32 us at 1 MOhm and 640 us at 20 MOhm, from 1.62 to 1.98 V and 0 to 70 C, under 40 uW. A synthesisable counter turns eight Q periods into a 20-bit word on a 16 MHz clock for the MCU: 4096 at 1 MOhm. The IP carries the resistance-to-period architecture of M. Grassi, P. Malcovati and A. Baschirotto, "A 141-dB Dynamic Range CMOS Gas-Sensor Interface Circuit Without Calibration With 16-Bit Digital Output Word," IEEE JSSC, vol. 42, no. 7, 2007, to SKY130 and microwatts. Every analog block is hand-written SPICE on the kit's transistors, resistors and MIM capacitors; a real-number SystemVerilog model, fitted from the blocks at each corner, carries the long sweeps.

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

The table below gives each row of the specification, and the project's own rows, with its worst figure over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high) and ff_hot (ff, 1.98 V, 70 C, res and cap low), its corner and its view. Every figure is from "CI", `bash .ci/run` on a fresh clone of commit 1938e4f, which ran `make check` (own tests, then `signoff run` on both configurations). The whole circuit carries the drawn core extracted (capacitance only) and the other blocks, the supply-good detector among them, on the schematic; the phase margins come from AC runs of the schematic blocks. `doc/datasheet.rst` gives every corner.

| Row | Figure | Limit | Corner | View | Status |
|---|---|---|---|---|---|
| function_typical: period at 1 MOhm | 32.33 us | 25.6 to 38.4 us | tt | core extracted | met |
| function: period at 1 MOhm | 36.42 us | 25.6 to 38.4 us | ss_cold | core extracted | met |
| linearity, 100k to 20M | 0.314 % | 2 % max | ss_cold | core extracted | met |
| gain against 32 ps/ohm | +12.47 % (tt -0.11 %) | +-20 % | ss_cold | core extracted | met |
| gain_mismatch, 40 samples | +14.56 % | +-20 % | ss_cold, sample 23 | core extracted | met |
| gain_mismatch_margin (project row) | +14.56 % | +-17 % | ss_cold, sample 23 | core extracted | met |
| power at 100 kOhm | 26.64 uW | 40 uW max | tt | core extracted | met |
| supply: period shift 1.62 to 1.98 V | 0.137 % | 1 % max | ss_cold | core extracted | met |
| pm_vtoi_100k | 87.7 deg | 55 deg min | ff_hot | schematic | met |
| pm_vtoi_20m | 63.8 deg | 55 deg min | ff_hot | schematic | met |
| pm_integrator | 73.6 deg | 55 deg min | ff_hot | schematic | met |
| startup: fourth period, worst of 10 us, 100 us and 1 ms ramps | 0.055 % (1 ms ramp) | 1 % max | ff_hot | core extracted | met |
| leakage into VG at 70 C | 2.12 pA | 25 pA max | ff_hot | schematic blocks | met |
| model: agreement with the transistors at 1 MOhm | 0.097 % | 2 % max | ff_hot | model against core extracted | met |
| model_unfitted: 300k, 3M, 10M (project row) | 0.296 % | 2 % max | tt | model against core extracted | met |
| counter: bench failures, 14 cases | 0 | 0 | logic | RTL around the model, Icarus | met |
| counter_reset: unknown output bits | 0 | 0 | logic | RTL, Icarus | met |
| flow_violations | 0 | 0 | slow and fast | routed counter, sky130hd | met |
| flow setup slack, slow / fast | 4.112 / 4.629 ns | 0 min | ss_100C_1v60 / ff_n40C_1v95, 5 % derate | routed counter | met |
| flow hold slack, slow / fast | 0.245 / 0.109 ns | 0 min | ss_100C_1v60 / ff_n40C_1v95, 5 % derate | routed counter | met |
| sensor_ratio: below 50 kOhm to a short (project row) | 54.2 % of the 100 kOhm period | 80 % max | ff_hot | core extracted | met |
| sensor_short_supply (project row) | 32.8 uA | 100 uA max | ff_hot | core extracted | met |
| sensor_rises, sensor_open_edges (project rows) | 0, 0 | 0 | every corner | core extracted | met |
| sensor_open_supply (project row) | 8.67 uA | 10 uA max | ff_hot | core extracted | met |
| supply_good_release, 40 samples (project row) | 1.6022 V | 1.60 V max | ff_hot, sample 17 | schematic | not met |
| supply_good_release_tt / _ss_cold / _ff_hot, 40 samples (project rows) | 1.5722 / 1.5480 / 1.5833 V | 1.56 / 1.55 / 1.52 V min | ss_cold, sample 36 | schematic | not met at ss_cold |
| supply_good_hysteresis, 40 samples (project row) | 64.8 mV | 30 mV min | ff_hot | schematic | met |
| supply_good_current at 1.8 V (project row) | 0.087 uA | 0.3 uA max | tt | schematic | met |
| supply_good_refs: READY on a 1 ms ramp, references present, ramping, 200 us late (project rows) | 1.5970 V, spread 1.99 mV | inside the window above, 5 mV max | ff_hot | core extracted | met |
| brownout: Q edges while READY is low, fourth period after (project rows) | 0, 0.0006 % | 0, 1 % max | every corner, tt | core extracted | met |
| linearity_high, 20M to 100M (stretch) | 0.144 % | 5 % max | tt | core extracted | met |
| enob at 1 MOhm (stretch) | 10.79 bits | 12 bits min | ff_hot (tt 11.00, ss_cold 11.15) | model, jitter estimated from .noise | not met |
| goomho_core DRC, LVS, core_mirror | no error, match, within 2 % | 0, match, +-2 % | every corner | layout | met |

Every row of the specification is met. `signoff run signoff/goomho_core.toml` ends in SIGNOFF PASS, and `signoff run signoff/goomho.toml` in SIGNOFF OPEN: the supply-good release misses its window under mismatch by about 2 mV at ss_cold and ff_hot (the corners sit 35 mV apart against windows of 1.55 to 1.60 V and 1.52 to 1.60 V, with 4.5 to 4.8 mV of sigma), and after three recorded attempts (doc/failures.rst, entries 48 to 50) both rows stand in `signoff/pending`, which CI prints, with their best figures. Only SIGNOFF PASS is signed off. The stretch row enob is not met either; it gates nothing and stands in `signoff/pending` with its attempts. The second mirror ratio (RANGE) and the drawn macro are not built yet and are listed there too. The model's long sweeps from 100 kOhm to 100 MOhm are in `doc/model_sweep.md`.

CI took 1958 s (32.6 minutes) of wall time on 8 cores on commit 1938e4f, over the 30 minutes that it aims at; an earlier run of nearly the same content on commit b742f03 took 29.2 minutes. The whole-circuit mismatch set of the locked gain_mismatch row takes about two thirds of the CPU time (120 runs, about 160 CPU minutes), and the power-up benches added with the hold (three start-up ramps, brown-out, supply-good samples and reference cases, the model's unfitted points) about 33 CPU minutes.

## Use

On a fresh machine with the tools below, `bash .ci/run` installs the Debian packages that the project uses, checks that the machine's tools are present, and runs `make check`. The two commands are:

    make osc      # the main job: the whole circuit at 1 MOhm at tt, its period against 16 Cf R
    make check    # the tests: the own tests, then `signoff run` on every configuration in signoff/

`make check` runs the measurement tests of `tests/` first (a few seconds), then `signoff run` whole on `signoff/goomho.toml` and `signoff/goomho_core.toml`, and prints `signoff/pending`. `make sim BENCH=linearity CORNER=ss_cold` runs one bench at one corner.

Design runs kept outside CI, each recorded with its generator:

| Command | What it does | Record |
|---|---|---|
| `make blocks` | block benches that no row holds, every corner | doc/block_figures.md |
| `make crossings` | each block's shortest bench at the crossings of the ranges | doc/crossings.md |
| `make halfstep` | every whole-circuit bench with its step halved | doc/halfstep.md |
| `make sweep` | the model bench at each corner, then the model from 100 kOhm to 100 MOhm in 61 points | doc/model_sweep.md |
| `make low_supply` | the whole circuit at 1 MOhm on DC supplies below each corner's own, hold forced off; the good supply of each corner | doc/low_supply.md |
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

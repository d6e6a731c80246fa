# Goomho

Goomho is a resistance-to-period interface IP on SKY130 1.8 V devices for the breath monitor of a wearable. A conductive-polymer gas sensor of 100 kOhm to 20 MOhm becomes a square wave on Q whose period is T = 16 Cf R with Cf = 2 pF, 3.2 us at 100 kOhm, 32 us at 1 MOhm and 640 us at 20 MOhm, from 1.62 to 1.98 V and 0 to 70 C, under 40 uW. It carries the resistance-to-period architecture of M. Grassi, P. Malcovati and A. Baschirotto, "A 141-dB Dynamic Range CMOS Gas-Sensor Interface Circuit Without Calibration With 16-Bit Digital Output Word," IEEE JSSC, vol. 42, no. 7, 2007, to SKY130 and microwatts. Every analog block is hand-written SPICE on the kit's transistors, resistors and MIM capacitors.

```
VREF -> [vtoi: OTA + nfet_01v8_lvt follower] -> SENSE -- R || 5 pF -- VSS
                     | Is (follower drain, ID)
                     v
  [mirror: PMOS LV cascode 10:1:1, replica cascode bias] --Is/10--> [NMOS LV cascode 1:1]
                     | source Is/10                                       | sink Is/10
               [steer: PMOS switch]                                [steer: NMOS switch]
                     +--------------------> VG <---------------------------+
                                            |
                 VH, VL -> [divider: VCM = 0.9 V, 1.2 MOhm a side]
                                            v
                               [integrator: OTA, Cf = 2 pF] -> VINT
    VINT > VH -> [comparator H] -> R --+
    VINT < VL -> [comparator L] -> S --+-> [NOR SR latch] -> Q, QN -> steer, pins
```

## Results

The table below gives each row of the specification with its figure from the sign-off run of the first-cut schematic (`make check`, run on 2026-12-23). The worst figure over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high) and ff_hot (ff, 1.98 V, 70 C, res and cap low) is given with its corner. The core is not drawn yet, so every figure is from the schematic.

| Row | Figure | Limit | Corner | View | Run | Status |
|---|---|---|---|---|---|---|
| function_typical: period at 1 MOhm | 30.71 us | 25.6 to 38.4 us | tt | schematic | osc, sign-off | met |
| function: period at 1 MOhm | 27.02 us | 25.6 to 38.4 us | ff_hot | schematic | osc, sign-off | met |
| linearity, 100k to 20M | 0.259 % | 2 % max | ff_hot | schematic (core not yet extracted) | linearity, sign-off | met on the schematic |
| gain against 32 ps/ohm | -16.11 % | +-20 % | ff_hot | schematic | linearity, sign-off | met |
| gain_mismatch, 40 samples | +19.21 % | +-20 % | ss_cold, sample 39 | schematic | mismatch, sign-off | met |
| power at 100 kOhm | 26.76 uW | 40 uW max | tt | schematic | power, sign-off | met |
| supply: period shift 1.62 to 1.98 V | 0.286 % | 1 % max | tt | schematic | supply, sign-off | met |
| pm_vtoi_100k | 92.5 deg | 55 deg min | ff_hot | schematic | loop, sign-off | met |
| pm_vtoi_20m | 67.9 deg | 55 deg min | ff_hot | schematic | loop, sign-off | met |
| pm_integrator | 78.5 deg | 55 deg min | ff_hot | schematic | loop, sign-off | met |
| startup: fourth period | 0.127 % | 1 % max | ff_hot | schematic | startup, sign-off | met |
| leakage into VG at 70 C | 3.65 pA | 25 pA max | ff_hot | schematic | leak, sign-off | met |
| linearity_high, 20M to 100M (stretch) | 0.296 % | 5 % max | tt | schematic | linearity_high, sign-off | met |
| model agreement | | 2 % max | | model | | pending, not built |
| counter, counter_reset, flow | | | | logic | | pending, not built |
| enob (stretch) | | 12 bits min | | model | | pending, not built |

Rows not in the table are not built yet: the real-number model, the counter and its flow, the drawn core and the planted faults. They stand in `signoff/pending`, which CI prints.

## Use

The main job simulates the whole circuit at 1 MOhm at the typical corner and prints its period against 16 Cf R:

    make osc

The tests, which run the project's own measurement tests and then `signoff run` whole on every configuration in `signoff/`, and print `signoff/pending`:

    make check

`make sim BENCH=linearity CORNER=ss_cold` runs one bench at one corner, and `make blocks` records the block benches that no row holds in `doc/block_figures.md`.

`make layout` draws goomho_core with Magic from the kit's device generators (`layout/goomho_core.tcl`) into `build/layout/goomho_core.gds`, 39,846 um2. `signoff run signoff/goomho_core.toml` checks its DRC, LVS, planted fault and the core_mirror row on the extracted core, and `make layout_png` redraws `doc/goomho_core.png`.

## Tools

The project needs the machine's ngspice, Tcl 8.6 with tcltest, make, Magic, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command; the layout picture needs the klayout module of `$PYTHON_EXE`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `.ci/run` installs the Debian packages, checks that the image's tools are present, and runs `make check`. The whole `signoff run` took 78 s of wall time on 8 cores (9 CPU minutes) in a clean clone on 2026-12-23, against the 30 minutes that CI aims at; the own tests take a few seconds.

## Verification notes

The period, line-fit, power, loop-gain, delay and block-gain measurements are Tcl procedures in `scripts/measure.tcl`, tested in `tests/measure.test` on signals with known answers, both orders and signs, and missing or garbled inputs. The figures that decks compute inside ngspice with `meas` and `let` (the block benches, the mismatch bench's trip points, mirror ratios and Cf, and the leak bench's currents) have no tests of their own yet, and stand in `signoff/pending` under `deck_measure_tests`. The block benches and the corner crossings are run outside CI; their figures are in `doc/block_figures.md` and in section 5 of `doc/datasheet.rst`. Wire loads on the schematic are plain capacitors in `goomho_core` and `goomho`, estimates that the extracted core will replace.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the core and top levels |
| layout/ | the Magic Tcl script that draws goomho_core |
| benches/ | ngspice decks, one a bench, with a shared fixture of bench sources |
| scripts/ | Tcl measurements that the benches' post steps run |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the measurements, with their inputs in tests/cases/ |
| doc/ | design review, design failures, datasheet and recorded block figures |

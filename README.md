# Goomho

Goomho is a resistance-to-period interface IP on SKY130 1.8 V devices for the breath monitor of a wearable. A conductive-polymer gas sensor of 100 kOhm to 20 MOhm becomes a square wave on Q whose period is T = 16 Cf R with Cf = 2 pF, 3.2 us at 100 kOhm, 32 us at 1 MOhm and 640 us at 20 MOhm, from 1.62 to 1.98 V and 0 to 70 C, under 40 uW. It carries the resistance-to-period architecture of M. Grassi, P. Malcovati and A. Baschirotto, "A 141-dB Dynamic Range CMOS Gas-Sensor Interface Circuit Without Calibration With 16-Bit Digital Output Word," IEEE JSSC, vol. 42, no. 7, 2007, to SKY130 and microwatts. Every analog block is hand-written SPICE on the kit's transistors, resistors and MIM capacitors.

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
```

## Results

The table below gives each row of the specification with its figure from `make signoff` on commit d7c576b. The whole circuit carries the drawn core extracted (capacitance only) and the other blocks on the schematic; the phase margins come from AC runs of the schematic blocks. The worst figure over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high) and ff_hot (ff, 1.98 V, 70 C, res and cap low) is given with its corner. `doc/datasheet.rst` gives every corner.

| Row | Figure | Limit | Corner | View | Status |
|---|---|---|---|---|---|
| function_typical: period at 1 MOhm | 32.33 us | 25.6 to 38.4 us | tt | core extracted | met |
| function: period at 1 MOhm | 36.42 us | 25.6 to 38.4 us | ss_cold | core extracted | met |
| linearity, 100k to 20M | 0.315 % | 2 % max | ss_cold | core extracted | met |
| gain against 32 ps/ohm | +12.47 % (tt -0.11 %) | +-20 % | ss_cold | core extracted | met |
| gain_mismatch, 40 samples | +14.56 % | +-20 % | ss_cold, sample 23 | core extracted | met |
| gain_mismatch_margin (project row) | +14.56 % | +-17 % | ss_cold, sample 23 | core extracted | met |
| power at 100 kOhm | 26.48 uW | 40 uW max | tt | core extracted | met |
| supply: period shift 1.62 to 1.98 V | 0.137 % | 1 % max | ss_cold | core extracted | met |
| pm_vtoi_100k | 87.7 deg | 55 deg min | ff_hot | schematic | met |
| pm_vtoi_20m | 63.8 deg | 55 deg min | ff_hot | schematic | met |
| pm_integrator | 73.6 deg | 55 deg min | ff_hot | schematic | met |
| startup: fourth period | 0.0010 % | 1 % max | tt | core extracted | met |
| leakage into VG at 70 C | 2.12 pA | 25 pA max | ff_hot | schematic blocks | met |
| sensor_ratio: below 50 kOhm to a short (project row) | 54.2 % of the 100 kOhm period | 80 % max | ff_hot | core extracted | met |
| sensor_short_supply (project row) | 32.6 uA | 100 uA max | ff_hot | core extracted | met |
| sensor_rises, sensor_open_edges (project rows) | 0, 0 | 0 | every corner | core extracted | met |
| sensor_open_supply (project row) | 8.49 uA | 10 uA max | ff_hot | core extracted | met |
| linearity_high, 20M to 100M (stretch) | 0.148 % | 5 % max | tt | core extracted | met |
| goomho_core DRC, LVS, core_mirror | no error, match, 0.14 % | 0, match, +-2 % | every corner | layout | met |
| model agreement | | 2 % max | | model | pending, not built |
| counter, counter_reset, flow | | | | logic | pending, not built |
| enob (stretch) | | 12 bits min | | model | pending, not built |

The real-number model, the counter with its bench and flow, and the counter's planted fault are not built yet. They stand in `signoff/pending`, which CI prints, so the verdict of `signoff run signoff/goomho.toml` is SIGNOFF OPEN; `signoff/goomho_core.toml` gives SIGNOFF PASS.

## Use

The main job simulates the whole circuit at 1 MOhm at the typical corner and prints its period against 16 Cf R:

    make osc

The tests, which run the project's own measurement tests and then `signoff run` whole on every configuration in `signoff/`, and print `signoff/pending`:

    make check

`make sim BENCH=linearity CORNER=ss_cold` runs one bench at one corner. Three design runs are kept outside CI and recorded with their generators: `make blocks` writes the block benches that no row holds to `doc/block_figures.md`, `make crossings` runs each block's shortest bench at the crossings of the ranges into `doc/crossings.md`, and `make halfstep` reruns every whole-circuit bench with its step halved into `doc/halfstep.md`.

`make layout` draws goomho_core with Magic from the kit's device generators (`layout/goomho_core.tcl`) into `build/layout/goomho_core.gds`, 39,846 um2. `signoff run signoff/goomho_core.toml` checks its DRC, LVS, planted fault and the core_mirror row on the extracted core, and `make layout_png` redraws `doc/goomho_core.png`.

## Tools

The project needs the machine's ngspice, Tcl 8.6 with tcltest, make, Magic, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command; the layout picture needs the klayout module of `$PYTHON_EXE`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `.ci/run` installs the Debian packages, checks that the image's tools are present, and runs `make check`. `make signoff` took 23 minutes of wall time on 8 cores (159 CPU minutes) on commit d7c576b, against the 30 minutes that CI aims at; the own tests take a few seconds.

## Verification notes

Every figure that a bench prints past ngspice's raw signals is computed by Tcl procedures in `scripts/measure.tcl`, run by `scripts/post.tcl`, and tested in `tests/*.test` on signals with known answers, both orders and signs, and missing or garbled inputs. The decks themselves only write waveforms and print raw values. Periods drop Q pulses shorter than 200 ns. The estimated wire loads stay on the schematic blocks in `goomho`; the core carries its extracted capacitance.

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

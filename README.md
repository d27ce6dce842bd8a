# Purif

Purif is a switched-capacitor bandpass IF filter IP for an AM/FM broadcast receiver on IHP SG13G2. One section is a damped two-integrator biquad with a centre frequency of a quarter of the clock: 10.7 MHz at a 42.8 MHz clock for FM, 455 kHz at 1.82 MHz for AM, both with a Q of 20. Centre frequency and Q come from capacitor ratios and need no trim, also while clocked logic shares the supply. The range pin changes only the op-amp bias. The IP runs from 3.0 to 3.6 V over -20 to 85 C and uses sg13_hv MOS, cap_cmim and rppd only. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives both ranges, the op-amp, the model's figures and the budget of two sections in cascade.

## 1. Block diagram

The signal path runs through two op-amp integrators in a loop. The op-amps and bias sit on a filtered rail (vdda), the clock generator and switch drivers on a second one (vddsw).

```
 vdd --[rppd]--+-- vdda (op-amps, bias)      vdd --[rppd]--+-- vddsw (clock, switch drivers)
              [cap_cmim]                                  [cap_cmim]
 iref  range                                          clk
   |     |                                             |
 +-v-----v-+                                    +------v-------+
 | bias    |--ib1--+             +--ib2--+      | clockgen     |--p1 p1e p2 p2e
 +---------+       |             |              +--------------+   and complements
                   v             v
 vin--[Cin]--->( A1, C1 )--v1--[Cb]-->( A2, C2 )--v2--+
              ^   ^ [Cq] damping |                    |
              |   +--------------+--> vout            |
              +--------------[Cf]---------------------+
```

| Pin   | Direction | Level                | Function                              |
|-------|-----------|----------------------|---------------------------------------|
| vdd   | supply    | 3.0 to 3.6 V         | analog and clock supply               |
| vss   | supply    | 0 V                  | ground and substrate                  |
| vin   | in        | vcm ± 25 mV          | IF input                              |
| vcm   | in        | vdd/2                | mid-rail reference                    |
| clk   | in        | CMOS, 50% duty       | 42.8 MHz (FM) or 1.82 MHz (AM)        |
| iref  | in        | 20 µA into the pin   | bias reference                        |
| range | in        | CMOS                 | high selects FM bias, low AM bias     |
| vout  | out       | vcm ± 0.5 V          | bandpass output (A1)                  |

## 2. Results

The figures below come from one whole `signoff run signoff/purif.toml` of commit 3d4d139 on a clean clone (run A of 2026-12-25, four corners and ten fixed-seed mismatch samples at tt). Every filter bench in that run simulates the op-amp core extracted from its layout, with the other blocks as schematics. The schematic column is from `signoff sim --schematic` runs of the same circuits at tt. The value table of run A is `runs/values_3d4d139.csv`. The model rows come from run M, `make model-records` on commit 76bbd49, whose circuits equal those of 3d4d139: the model bench at the four corners, with its block simulations and FM ring on the extracted op-amp (`runs/model_corners.csv`). Run B, the whole CI run of commit d7b7211 on a clean clone, reproduced run A's value table line for line, and its model rows equal run M's (`runs/values_d7b7211.csv`). It ends SIGNOFF OPEN, with every failed item on the pending list.

The rows of the specification stand as follows.

| Row (specification)    | Limit               | Schematic, tt | Extracted, tt | Extracted, worst corner        | State   |
|------------------------|---------------------|---------------|---------------|--------------------------------|---------|
| main_tt, FM f0         | 10.5395–10.8605 MHz | 10.704        | 10.703        | (tt only)                      | met     |
| fm_f0, FM f0           | 10.5395–10.8605 MHz | 10.704        | 10.703        | 10.644 at ff_cold              | met     |
| fm_f0_mismatch         | 10.5395–10.8605 MHz | not run       | 10.698 to 10.741 over 10 samples | (tt only)   | met     |
| fm_q, FM Q             | 16–24               | 22.64         | 22.77         | 25.78 at ff_cold               | pending |
| am_f0, AM f0           | 450.45–459.55 kHz   | 454.13        | 454.08        | 453.94 at ff_cold              | met     |
| fm_psr                 | at least 20 dB      | no figure     | no figure     | 32.07 at ss_hot, none at tt and ff_cold | pending |
| fm_power               | at most 20 mW       | 19.38         | 19.38         | (tt only)                      | met     |
| opamp_ugf, into 2 pF   | at least 150 MHz    | 301.7         | 366.5         | 274.7 at ss_hot                | met     |
| opamp_pm_fm            | at least 55 deg     | 68.4          | 68.1          | 59.8 at ff_cold                | met     |
| opamp_pm_am            | at least 55 deg     | 78.7          | 81.1          | 75.5 at ff_cold                | met     |
| model_f0               | at most 0.5%        | (model)       | 0.09%         | 0.51% at ff_cold               | pending |
| fm_dr (stretch)        | at least 60 dB      | (model)       | 48.1 (model)  | 47.7 at ss_hot (model)         | missed  |
| am_power (stretch)     | at most 1.5 mW      | 2.72          | 2.72          | (tt only)                      | missed  |

The op-amp core alone, in `signoff run signoff/opamp.toml` of run A, is DRC clean and LVS matched, and on its extraction reads a unity-gain frequency of 278.8 to 480.9 MHz, an FM phase margin of 60.0 to 73.3 degrees and an AM phase margin of 75.7 to 83.1 degrees over the four corners. Its own LU.b measurement reads at most 5.78 um from a substrate tie, and no wide-metal space is short (smallest margin 0.06 um). That configuration ends SIGNOFF PASS, and its value table is `runs/values_opamp_3d4d139.csv`. The core measures 62.9 by 97.1 um (6,106 um2).

The project adds rows of its own. Their state in run A is listed below.

| Row (own)              | Limit               | Schematic, tt | Extracted, tt | Extracted, worst corner        | State   |
|------------------------|---------------------|---------------|---------------|--------------------------------|---------|
| clock_nonoverlap_min   | at least 0.3 ns     | (schematic block) | 0.540     | 0.400 at ff_cold               | met     |
| clock_nonoverlap_max   | at most 0.8 ns      | (schematic block) | 0.578     | 0.775 at ss_hot                | met     |
| clock_lead_min         | at least 0.2 ns     | (schematic block) | 0.257     | 0.210 at ff_cold               | met     |
| clock_lead_max         | at most 0.4 ns      | (schematic block) | 0.299     | 0.381 at ss_hot                | met     |
| fm_gain, centre gain   | 24–28 dB            | no figure     | no figure     | 26.07 at ss_cold, none at ff_cold | pending |
| a2_swing, v2 over vout | at most 1.2         | no figure     | no figure     | 1.028 at ss_hot, none at ff_cold  | pending |
| zero1_sink_fm          | at least 0.2 V      | 0.911         | 0.911         | 0.462 at ss_cold               | met     |
| zero1_sink_am          | at least 0.2 V      | 1.755         | 1.755         | 1.265 at ss_cold               | met     |
| zero2_source_fm        | at least 0.2 V      | 1.112         | 1.112         | 0.644 at ss_hot                | met     |
| zero2_source_am        | at least 0.2 V      | 1.785         | 1.785         | 1.301 at ss_cold               | met     |
| outp_headroom          | at least 0.1 V      | 0.329         | 0.329         | 0.141 at ss_hot                | met     |
| fm_q_mismatch          | 16–24               | not run       | 21.74 to 22.94 over 10 samples | (tt only)     | met     |
| fm_power_mismatch      | at most 20 mW       | not run       | 18.65 to 20.11 over 10 samples | (tt only)     | pending |
| a1_settling            | within 0.3%         | +0.14         | +0.07         | -0.55 at ff_cold               | pending |
| a2_settling            | within 0.3%         | -0.76         | -0.51         | +0.70 at ss_hot                | pending |
| x1_release_v1          | within 1 mV/V       | 0.57          | 0.36          | -1.74 at ss_hot                | pending |
| x1_release_v2          | within 1 mV/V       | 0.11          | 0.10          | -1.10 at ss_hot                | pending |

The plots show the step rings at tt from run A. The dots are the samples at the end of phase 1 that the ring fit reads, and the red line is the fitted pole. The layout of the op-amp core is shown below them.

![FM ring at tt](doc/fm_ring_tt.png)

![AM ring at tt](doc/am_ring_tt.png)

![Op-amp core](doc/opamp_layout.png)

The model's centre frequency agrees with the transistor ring within 0.5% at three corners and misses by 0.51% at ff_cold, the corner where the ring also reads Q 25.8 against the model's 20.4 (design notes, section 15). Its dynamic range of about 48 dB, from kT/C and an estimate of the op-amp's noise, misses the 60 dB stretch.

FM Q misses at ff_cold, where both op-amps end their phase short, while at ss_hot they end long. The feedforward doublet's balance moves with the corner, and three recorded attempts (design notes, section 8) did not hold it with one Cm2. The tone fit refuses the fm_tone records at tt and ff_cold, so the gain and supply-rejection rows have no figure there (section 14 of the design notes gives the figures read from a later window). Supply power at tt is 19.38 mW against a design target of 19 mW, and one of the ten mismatch samples reads 20.11 mW. Everything not met or not built stands in `signoff/pending` with its reason.

The shortest bench of each block was also run at the crossings of the specification's ranges (`make crossings`, `runs/crossings.csv`, made on the working tree of commit 3d4d139 with its circuits unchanged). The op-amp and clock rows hold in every case, and the settle rows miss in the same way as at the corners.

## 3. Getting started

The project needs the installed `signoff` command, ngspice 45, KLayout (its program and its Python module), Magic and Netgen, and the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run` installs the Python packages and the Debian packages it uses.

The main job is the FM ring at the typical corner. It installs the Python packages, builds the generated capacitor netlist and the op-amp layout, extracts the layout and prints f0 and Q. fm_ring at tt took 17 minutes on one core inside run A, which kept all 8 cores busy. The extracted op-amp's fingers are separate devices, which makes the whole-filter benches about three times slower than on the schematic:

    make ring

The test command runs the pytest suite (about 15 seconds) and then `signoff run` on each configuration in `signoff/`. Run B, `.ci/run` on a clean clone of commit d7b7211, took 87 minutes (5,236 s) on 8 cores with nothing else running:

    make test

`make help` lists the other targets: one bench at one corner (`make bench BENCH=settle CORNER=ss_hot`), the layout and its picture, and the records that are too long for CI (`make model-records`, `make crossings`, `make psr-paths CORNER=tt`, results in `runs/`). `make model-records` runs the model bench at the four corners, four at a time, and took 33 minutes in run M, while a sign-off run of the planted faults shared the 8 cores.

## 4. Sign-off

The project needs the installed `signoff` command, which is not part of this repository (see `signoff help`). It judges the benches against the locked limits in `signoff/purif.limits.toml` and `signoff/opamp.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which `.ci/run` prints before the tests.

## 5. Files

The files are laid out as follows.

| Path               | Contents                                                          |
|--------------------|-------------------------------------------------------------------|
| `cells/`           | one hand-written SPICE subcircuit a block; `purif_caps.spice` is generated by `purif_caps.py` |
| `layout/`          | klayout.db script of the op-amp core and its picture script        |
| `benches/`         | ngspice decks and their post scripts                              |
| `purif/`           | biquad model and cascade budget; ring fit, tone fit, settling, clock-phase, kit-rule and waveform code used by the benches |
| `signoff/`         | sign-off configuration, locked limits and the pending list        |
| `tests/`           | pytest suite, its input cases and the planted faults              |
| `tools/`           | longer records outside CI                                         |
| `runs/`            | results of those records                                          |
| `doc/`             | datasheet and its plots, design review table and design notes     |

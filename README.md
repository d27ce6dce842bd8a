# Purif

Purif is a switched-capacitor bandpass IF filter IP for an AM/FM broadcast receiver on IHP SG13G2. One section is a damped two-integrator biquad with a centre frequency of a quarter of the clock: 10.7 MHz at a 42.8 MHz clock for FM, 455 kHz at 1.82 MHz for AM, both with a Q of 20. Centre frequency and Q come from capacitor ratios and need no trim, also while clocked logic shares the supply. The range pin changes only the op-amp bias. The IP runs from 3.0 to 3.6 V over -20 to 85 C and uses sg13_hv MOS, cap_cmim and rppd only.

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

The tables below give the state of every row. All figures are from the schematic view with junction areas and estimated wire loads, since nothing is drawn or extracted yet. They come from one whole `signoff run signoff/purif.toml` of the committed design, the CI run of 2026-12-25 (four corners and ten mismatch samples at tt).

| Row (specification)   | Limit               | tt        | Worst corner        | State          |
|-----------------------|---------------------|-----------|---------------------|----------------|
| main_tt, FM f0        | 10.5395–10.8605 MHz | 10.725    | (tt only)           | met            |
| fm_f0, FM f0          | 10.5395–10.8605 MHz | 10.725    | 10.244 at ss_hot    | pending        |
| fm_f0_mismatch        | 10.5395–10.8605 MHz | 10.715 to 10.733 over 10 samples | (tt only) | met |
| fm_q, FM Q            | 16–24               | 21.5      | 62.4 at ss_hot, 27.2 at ss_cold | pending |
| am_f0, AM f0          | 450.45–459.55 kHz   | 454.15    | 454.02 at ff_cold   | met            |
| fm_psr                | at least 20 dB      | 33.5      | 0.4 at ss_hot       | pending        |
| fm_power              | at most 20 mW       | 19.86     | (tt only)           | met            |
| opamp_ugf, into 2 pF  | at least 150 MHz    | 326       | 244 at ss_hot       | met, schematic only |
| opamp_pm_fm           | at least 55 deg     | 76.6      | 69.6 at ff_cold     | met, schematic only |
| opamp_pm_am           | at least 55 deg     | 58.4      | 55.7 at ff_cold     | met, schematic only |
| model_f0              | at most 0.5%        | none      | none                | pending, no model yet |
| fm_dr (stretch)       | at least 60 dB      | none      | none                | no model yet   |
| am_power (stretch)    | at most 1.5 mW      | 2.86      | (tt only)           | missed         |

The project adds rows of its own for the clock generator and for the rated signal level.

| Row (own)             | Limit               | tt        | Worst corner        | State          |
|-----------------------|---------------------|-----------|---------------------|----------------|
| clock_nonoverlap_min  | at least 0.3 ns     | 0.540     | 0.402 at ff_cold    | met            |
| clock_nonoverlap_max  | at most 0.8 ns      | 0.540     | 0.722 at ss_hot     | met            |
| clock_lead_min        | at least 0.2 ns     | 0.281     | 0.223 at ff_cold    | met            |
| clock_lead_max        | at most 0.4 ns      | 0.290     | 0.371 at ss_hot     | met            |
| fm_gain, centre gain  | 24–28 dB            | 26.26     | 23.5 at ss_hot      | pending        |
| a2_swing, v2 over vout | at most 1.2        | 1.025     | 1.042 at ss_hot     | met            |

The slow corners miss because the op-amps do not settle in a 10 ns phase at 85 C and 3.0 V, which lowers f0 and raises Q (design notes, section 3). The gain and supply rejection at ss_hot are not analysed yet. The op-amp rows bind on the extracted op-amp, which is not drawn yet, so they are met on the schematic only. The peak gate-source voltage of the clock generator (fm_ring vgs_peak_v) is 3.22 V at tt and 3.51 V at ff_cold (3.6 V supply), about 6% over the kit's 3.3 V gate rating. The fm_power figure lies only 0.14 mW inside its limit.

The plots show the step rings at tt (`make plots`). The dots are the samples at the end of phase 1 that the ring fit reads, and the red line is the fitted pole.

![FM ring at tt](doc/fm_ring_tt.png)

![AM ring at tt](doc/am_ring_tt.png)

Rows that are not met yet, parts that are not built yet and the planted faults not yet written stand in `signoff/pending`, each with its reason.

## 3. Getting started

The main job is the FM ring at the typical corner. It installs the Python packages, builds the generated capacitor netlist and prints f0 and Q:

    make ring

The test command runs the pytest suite and then `signoff run` on each configuration in `signoff/`:

    make test

Other targets run one bench at one corner (`make bench BENCH=opamp_ac CORNER=ss_cold`) and the records that are too long for CI (`make psr-paths CORNER=tt`, results in `runs/`).

## 4. Sign-off

The project needs the installed `signoff` command, which is not part of this repository (see `signoff help`). It judges the benches against the locked limits in `signoff/purif.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which `.ci/run` prints before the tests.

## 5. Files

The files are laid out as follows.

| Path               | Contents                                                          |
|--------------------|-------------------------------------------------------------------|
| `cells/`           | one hand-written SPICE subcircuit a block; `purif_caps.spice` is generated by `purif_caps.py` |
| `benches/`         | ngspice decks and their post scripts                              |
| `purif/`           | ring fit, tone fit, clock-phase and waveform code used by the post scripts |
| `signoff/`         | sign-off configuration, locked limits and the pending list        |
| `tests/`           | pytest suite, its input cases and the planted faults              |
| `tools/`           | longer records outside CI                                         |
| `runs/`            | results of those records                                          |
| `doc/`             | design review table and design notes                              |

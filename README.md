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
 vin--[Cin]--->( A1, C1 )-vout-[Cb]-->( A2, C2 )--v2--+
              ^   ^ [Cq] damping |                    |
              |   +--------------+--> vout pin        |
              +--------------[Cf]---------------------+
```

| Pin   | Direction | Level                | Function                              |
|-------|-----------|----------------------|---------------------------------------|
| vdd   | supply    | 3.0 to 3.6 V         | analog and clock supply               |
| vss   | supply    | 0 V                  | ground and substrate                  |
| vin   | in        | vcm ± 25 mV          | IF input                              |
| vcm   | in        | vdd/2                | mid-rail reference                    |
| clk   | in        | CMOS, 50% duty       | 42.8 MHz (FM) or 1.82 MHz (AM)        |
| iref  | in        | 20 µA into the pin   | bias reference, source of 100 MΩ or more |
| range | in        | CMOS                 | high selects FM bias, low AM bias     |
| vout  | out       | vcm ± 0.55 V         | bandpass output (A1), 0.51 to 0.55 V peak at the rated input (`make tone`, commit 9e8e8a7, extracted) |

## 2. Integration

The section is one subcircuit. Its netlist needs the kit's models, the generated capacitor arrays, the vdda filter and the four leaf cells, and the op-amp can be its schematic or the merged extraction that `make extraction` writes to `build/merged/purif_opamp.spice`. The kit's ngspice `.spiceinit` (libs.tech/ngspice) loads the PSP and resistor models, and the corner sections below are those of tt.

    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
    .include cells/purif_caps.spice
    .include cells/purif_vdda.spice
    .include cells/purif_opamp.spice
    .include cells/purif_tgate.spice
    .include cells/purif_clockgen.spice
    .include cells/purif_bias.spice
    .include cells/purif.spice
    Xfilter vdd vss vin vcm clk iref range vout purif

The pin levels below come from `make pins` (`runs/pins.csv`, commit 82c7a6c) at the four corners and at tt with a 3.6 V supply, with the clock generator and bias as schematics. The clock and range pins drive gates directly and need rail-to-rail CMOS levels.

| Pin or figure                             | tt, 3.3 V | ss_cold, 3.0 V | ss_hot, 3.0 V | ff_cold, 3.6 V | tt, 3.6 V |
|-------------------------------------------|-----------|----------------|---------------|----------------|-----------|
| clk input threshold, V                    | 1.46      | 1.32           | 1.38          | 1.54           | 1.58      |
| range level for the FM bias within 1%, V  | ≥ 2.56    | ≥ 2.27         | ≥ 2.22        | ≥ 2.93         | ≥ 2.85    |
| range level for the AM bias within 1%, V  | ≤ 0.44    | ≤ 0.55         | ≤ 0.42        | ≤ 0.44         | ≤ 0.44    |
| iref pin voltage at 20 µA, V              | 0.92      | 0.98           | 0.95          | 0.88           | 0.92      |

The range pin must therefore be driven within 0.67 V of vdd for FM and below 0.42 V for AM. iref must receive 20 µA from a source whose output impedance is 100 MΩ or more. The pin rises to 0.98 V at ss_cold, so a source from the 3.0 V supply has 2.0 V of headroom for its own devices. The benches drive clk with 0.3 ns edges in FM (2 ns in AM) through 50 ohm, iref with 20 µA beside 1 GΩ and 0.5 pF, range through 1 kohm and vin through 330 ohm. The op-amp core's vdda and vss pins are labelled on the Metal3 of both 1.6 µm trunks of each supply, and each supply must be landed on both trunks, because a row's Metal2 track is not sized for the core's 2.84 mA.

The vcm pin is assumed to come from a 100 ohm source, and the section holds 10 pF on the pin. The switches return their charge to the pin, so in FM it carries a switching current of 10.5 µA RMS about a mean of 0.9 µA at tt with vout within 50 mV of vcm, and 7.1 to 13.5 µA RMS over the corners (FM ring of run E, commit 10deb33, extracted op-amp). With signal the current grows with it. Q depends on the impedance of that source, and every figure here holds for 100 ohm only.

The supply current in FM is listed below. The corner figures come from the FM ring of run E (section 3), and the 3.6 V figure at tt from `make pins` on commit 82c7a6c, both with the op-amp extracted.

| Corner           | Supply current, mA | Power, mW |
|------------------|--------------------|-----------|
| tt, 3.3 V        | 5.92               | 19.49     |
| ss_cold, 3.0 V   | 5.45               | 16.31     |
| ss_hot, 3.0 V    | 5.56               | 16.63     |
| ff_cold, 3.6 V   | 6.33               | 22.73     |
| tt, 3.6 V        | 6.15               | 22.09     |

The output is loaded in every bench by a copy of the next section's input: its 28-unit (700 fF) sampling capacitor, four unit switches and their own clock generator, with the far plate returned to vcm in both phases. A real second section also draws its in-band integrating current from the shared vcm pin, which this load leaves out.

The section's area is estimated at 0.64 mm² (`make pins` on commit 82c7a6c, `runs/area.csv`, from the netlists and the drawn core's GDS): 0.62 mm² of MIM decoupling on vdda, vddsw, vcm and vcmf, 0.004 mm² of capacitor units and two drawn op-amp cores of 6,261 µm² each. Switches, clock generator, bias, resistors and routing are not counted, because only the op-amp core is drawn.

From the supply ramp the section takes 4.4 µs at tt and 4.3 µs at ss_cold (4.2 to 4.9 µs over the corners) until vout stays within 1 mV of its settled level (`make powerup`, `runs/powerup.csv`, commit eb82e51).

## 3. Results

The figures below come from run E, `.ci/run` on a clean clone of commit 10deb33 with `../shared` beside it and an empty HOME: one whole `signoff run` of each configuration, four corners and ten fixed-seed mismatch samples at tt. Every filter bench simulates the op-amp core as its extraction with parallel fingers merged, and the clock generator, switches and bias as schematics. Every bench but the power-up one starts from a settled operating point at full supply, with 20 µA delivered into iref (design notes, sections 23 and 24). The value tables are `runs/values_purif_10deb33.csv` and `runs/values_opamp_10deb33.csv`, and every figure the benches printed is in `runs/figures_purif_10deb33.csv` and `runs/figures_opamp_10deb33.csv`. The filter configuration ends SIGNOFF OPEN, with every failed item on the pending list, and the op-amp configuration SIGNOFF PASS.

The rows of the specification stand as follows. The tone rows are not in the sign-off, and their figures come from `make tone` (`runs/tone.csv`, commit 9e8e8a7), which runs the same circuits.

| Row (specification)  | Limit               | tt           | Worst corner                     | State   |
|----------------------|---------------------|--------------|----------------------------------|---------|
| main_tt, FM f0       | 10.5395–10.8605 MHz | 10.684       | (tt only)                        | met     |
| fm_f0, FM f0         | 10.5395–10.8605 MHz | 10.684       | 10.645 at ff_cold                | met     |
| fm_f0_mismatch       | 10.5395–10.8605 MHz | 10.662 to 10.690 over 10 samples | (tt only)    | met     |
| fm_q, FM Q           | 16–24               | 23.58        | 25.68 at ff_cold                 | pending |
| am_f0, AM f0         | 450.45–459.55 kHz   | 454.15       | 454.09 at ff_cold                | met     |
| fm_psr               | at least 20 dB      | refused (make tone) | 25.23 at ff_cold (make tone), refused at the other corners | pending |
| fm_power             | at most 20 mW       | 19.49        | (tt only)                        | met     |
| opamp_ugf, into 2 pF | at least 150 MHz    | 372.4        | 280.3 at ss_hot                  | met     |
| opamp_pm_fm          | at least 55 deg     | 67.5         | 59.5 at ff_cold                  | met     |
| opamp_pm_am          | at least 55 deg     | 80.3         | 74.6 at ff_cold                  | met     |
| model_f0             | at most 0.5%        | 0.091%       | 0.495% at ff_cold                | met     |
| fm_dr (stretch)      | at least 60 dB      | 48.2 (model) | 47.8 at ss_hot (model)           | missed  |
| am_power (stretch)   | at most 1.5 mW      | 2.83         | (tt only)                        | missed  |

The op-amp core alone, in `signoff run signoff/opamp.toml` of run E, is DRC clean and LVS matched, and on its extraction reads a unity-gain frequency of 276.4 to 475.2 MHz, an FM phase margin of 60.0 to 72.8 degrees and an AM phase margin of 75.2 to 82.7 degrees over the four corners. The gate-centroid offset of the input pair and of both mirrors is 0 µm, no N+ area lies more than 5.78 µm from a substrate tie, and no wide-metal space is short. The core measures 64.5 by 97.1 µm (6,261 µm²).

The project adds rows of its own. Their state in run E is listed below.

| Row (own)              | Limit               | tt             | Worst corner                   | State   |
|------------------------|---------------------|----------------|--------------------------------|---------|
| clock_nonoverlap_min   | at least 0.3 ns     | 0.540          | 0.400 at ff_cold               | met     |
| clock_nonoverlap_max   | at most 0.8 ns      | 0.578          | 0.775 at ss_hot                | met     |
| clock_lead_min         | at least 0.2 ns     | 0.257          | 0.210 at ff_cold               | met     |
| clock_lead_max         | at most 0.4 ns      | 0.299          | 0.381 at ss_hot                | met     |
| fm_gain, centre gain   | 24–28 dB            | 26.26 (make tone) | 26.82 at ff_cold (make tone) | pending |
| a2_swing, v2 over vout | at most 1.2         | 1.019 (make tone) | 1.030 at ss_hot (make tone)  | pending |
| zero1_sink_fm          | at least 0.2 V      | 0.879          | 0.429 at ss_cold               | met     |
| zero1_sink_am          | at least 0.2 V      | 1.745          | 1.255 at ss_cold               | met     |
| zero2_source_fm        | at least 0.2 V      | 1.085          | 0.614 at ss_hot                | met     |
| zero2_source_am        | at least 0.2 V      | 1.777          | 1.293 at ss_cold               | met     |
| outp_headroom          | at least 0.1 V      | 0.308          | 0.119 at ss_hot                | met     |
| powerup_ring           | at most 100 mV      | 76.3           | 77.0 at ss_cold                | met     |
| fm_q_mismatch          | 16–24               | 22.83 to 24.27 over 10 samples | (tt only)      | pending |
| fm_power_mismatch      | at most 20 mW       | 18.50 to 19.95 over 10 samples | (tt only)      | met     |
| a1_settling            | within 0.3%         | -0.13          | -0.49 at ff_cold               | pending |
| a2_settling            | within 0.3%         | -0.68          | -0.68 at tt                    | pending |
| x1_release_v1          | within 1 mV/V       | +0.71          | +1.31 at ss_cold               | pending |
| x1_release_v2          | within 1 mV/V       | +0.65          | +1.65 at ss_hot                | pending |
| pair_centroid, load1_centroid, load2_centroid | at most 0.08 µm | 0 | (geometry)          | met     |

The plots show the step rings at tt (`make plots` on commit 7d9c59a, whose benches equal those of run E). The dots are the samples at the end of phase 1 that the ring fit reads, and the red line is the fitted pole. The layout of the op-amp core is shown below them.

![FM ring at tt](doc/fm_ring_tt.png)

![AM ring at tt](doc/am_ring_tt.png)

![Op-amp core](doc/opamp_layout.png)

In run E (extracted op-amp) FM Q misses at ff_cold (25.68) and in three of the ten mismatch samples, and the settling and x1-release rows miss at the corners named. The review of the drawn core found that the vcm reference is split between the switches, which return their charge to the pin, and the op-amps, which take the filtered vcmf. The difference at release cancels part of the damping, and A2 has not finished its step when Cf samples it. Both are open design work. The settled start reads Q at 50 mV of ring, 0.7 higher at tt than the power-up ring's level gave before (design notes, section 25). The tone bench at the rated level needs 5.5 µs records to read within 0.1 dB, which the sign-off's CPU time cannot carry, so its rows stand pending with the figures of `make tone`. Everything not met stands in `signoff/pending` with its reason.

The shortest bench of each block was also run at the crossings of the specification's ranges (`make crossings`, `runs/crossings.csv`, made on the working tree of commit 3d4d139, before the output-stage layout repair, the merged extraction and the settled start, and not run again since).

## 4. Getting started

The project needs the installed `signoff` command, ngspice 45, KLayout (its program and its Python module), Magic and Netgen, and the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run` installs the Python packages and the Debian packages it uses.

The main job is the FM ring at the typical corner. It installs the Python packages, builds the generated capacitor netlist and the op-amp layout, extracts the layout, merges its parallel fingers and prints f0, Q and supply power. The ring itself took 132 to 141 s of CPU on one core (`make iref` on commit 9e8e8a7, `runs/iref.csv`):

    make ring

The test command runs the pytest suite (about 50 seconds) and then `signoff run` on each configuration in `signoff/`:

    make test

Run E, `time bash .ci/run` on a clean clone of commit 10deb33 on 8 cores, took 19.5 minutes of wall time and 95.9 minutes of CPU (user time), with `make level` and `make pins` running beside it (`runs/ci_10deb33.txt`). Run F, the same on a clean clone of commit 8c364f4 pinned to two cores (`taskset -c 0,1`), took 48.5 minutes of wall time and 93.2 minutes of CPU (`runs/ci_8c364f4.txt`). Both commits run the same benches, and pytest took about 50 s. The tone bench is no longer in the sign-off (section 3).

`make help` lists the other targets: one bench at one corner (`make bench BENCH=settle CORNER=ss_hot`), the layout, its extraction and its picture, and the records that are too long for CI, with their results in `runs/`: `make tone`, `make tone-long`, `make level`, `make iref`, `make powerup`, `make model-records`, `make merge-check`, `make pins`, `make plots`, `make crossings` and `make psr-paths CORNER=tt`.

## 5. Sign-off

The project needs the installed `signoff` command, which is not part of this repository (see `signoff help`). It judges the benches against the locked limits in `signoff/purif.limits.toml` and `signoff/opamp.limits.toml`. The last line of a run decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `.ci/run` prints before the tests.

Both configurations simulate the op-amp core as its extraction with each device's parallel fingers merged into one instance with `m`, which `make extraction` builds from Magic's per-finger netlist (design notes, section 16). The bias and replica devices stay one instance a finger. The merged netlist's open loop equals the per-finger one to the fifth digit at every corner, and it overstates the mismatch of the merged devices, because the kit draws their width and length spread once for all copies: the op-amp's offset spreads 2.1 times and its quiescent current 1.5 times as wide as on the per-finger netlist over the ten fixed-seed samples (`make merge-check` on commit 4e255fb, `runs/merge_open_loop.csv`, `runs/merge_spread.csv`). The filter's mismatch rows carry that overstatement.

## 6. Tests

The pytest suite holds the measurements that the benches use (ring fit, tone fit and its later-window check, settling, power-up, clock phases, centroid and kit-rule measurements on drawn layouts, finger merging, waveform reading) and the model, each on synthetic inputs with known answers. It has 425 passing cases and four listed misses, which are marked strict xfail and stay in the suite:

| Test                                                          | Listed miss                                                                                       |
|---------------------------------------------------------------|---------------------------------------------------------------------------------------------------|
| test_fit_tone_ring_reads_right_or_fails (early, supply level) | with the ring on the tone's own frequency, the free-pole fit at the supply level reads 0.105 dB off at 68 samples, 1.75 times the 0.06 dB standard error that the fit accepts |
| test_fit_tone_ring_chirp_from_early_window_reads_right_or_fails | a ring whose frequency drifts as in the earlier tt bench, read from a 0.5 µs start, is accepted by the fit alone with 0.41 dB of error |
| test_fit_tone_ring_limit_cycle_beside_ring_reads_right_or_fails | in 81 samples a sustained oscillation beside a decaying ring is fitted as one ring of Q 35, and the tone reads 0.19 dB low |
| test_checked_fit_of_drifting_ring_reads_right_or_fails (supply, 146 samples) | at 146 samples one supply-level ring phase in twelve reads 0.104 dB high, and the second fit, which keeps some of that bias, moves it by only 0.079 dB |

## 7. Files

The files are laid out as follows.

| Path               | Contents                                                          |
|--------------------|-------------------------------------------------------------------|
| `cells/`           | one hand-written SPICE subcircuit a block; `purif_caps.spice` is generated by `purif_caps.py` |
| `layout/`          | klayout.db script of the op-amp core, its picture script, the finger-merging script and the per-finger extraction configuration |
| `benches/`         | ngspice decks and their post scripts                              |
| `purif/`           | biquad model and cascade budget; ring fit, tone fit, settling, clock-phase, centroid, kit-rule and waveform code used by the benches |
| `signoff/`         | sign-off configuration, locked limits and the pending list        |
| `tests/`           | pytest suite, its input cases and the planted faults              |
| `tools/`           | longer records outside CI                                         |
| `runs/`            | results of those records, and the value tables and printed figures of sign-off runs |
| `doc/`             | datasheet and its plots, design review table and design notes     |

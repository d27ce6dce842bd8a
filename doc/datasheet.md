# Purif datasheet

Switched-capacitor bandpass IF filter section for AM/FM broadcast receivers, IHP SG13G2.

## 1. Description

Purif is one second-order bandpass section whose centre frequency is a quarter of its clock. At a 42.8 MHz clock it is centred on the 10.7 MHz FM IF, and at 1.82 MHz on the 455 kHz AM IF. Q is 20 and the centre gain 26 dB in both ranges. Centre frequency, Q and gain are set by ratios of unit cap_cmim capacitors, so the section needs no trim, and it holds its centre frequency while clocked logic shares its supply. The range pin only cuts the op-amp bias by eight for AM.

The section is a damped two-integrator loop with stray-insensitive, bottom-plate switching. Each integrator uses a three-stage op-amp compensated by two nested RC Miller loops and a feedforward transconductor. The op-amps and their bias sit on a filtered rail (vdda) and the clock generator and switch drivers on a second one (vddsw). A second section can follow directly, and section 9 gives the budget of such a pair.

The block diagram shows the signal path and the two rails.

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

The section's transfer function from vin to vout, sampled at the end of phase 1, is

    H(z) = Kin·z(z − 1) / ((1 + Kd)·z² − (2 + Kd − K1·K2)·z + 1)

with K1 = Cf/C1, K2 = Cb/C2, Kd = Cq/C1 and Kin = Cin/C1. The capacitors are whole units of 25 fF, listed below. K1·K2 equals 2 + Kd exactly, which places the centre at fs/4.

| Capacitor | Units | Value  | Role                        |
|-----------|-------|--------|-----------------------------|
| C1        | 25    | 625 fF | integrator 1 feedback       |
| Cq        | 2     | 50 fF  | damping, delay-free onto A1 |
| Cf        | 36    | 900 fF | v2 into integrator 1        |
| C2        | 18    | 450 fF | integrator 2 feedback       |
| Cb        | 26    | 650 fF | v1 into integrator 2        |
| Cin       | 28    | 700 fF | switched input              |

## 2. Pins

The section has eight pins.

| Pin   | Direction | Level              | Function                                   |
|-------|-----------|--------------------|--------------------------------------------|
| vdd   | supply    | 3.0 to 3.6 V       | analog and clock supply                    |
| vss   | supply    | 0 V                | ground and substrate                       |
| vin   | in        | vcm ± 25 mV        | IF input, sampled by Cin                   |
| vcm   | in        | vdd/2              | mid-rail reference, 10 pF on chip          |
| clk   | in        | CMOS, 50% duty     | 42.8 MHz (FM) or 1.82 MHz (AM)             |
| iref  | in        | 20 µA into the pin | bias reference, source of 100 MΩ or more   |
| range | in        | CMOS               | high selects FM bias, low AM bias          |
| vout  | out       | vcm ± 0.55 V       | bandpass output (A1), held in phase 1      |

At the rated ±25 mV input vout swings 0.51 to 0.55 V peak over the corners (run T). The section is instantiated as one subcircuit, with the kit's models, the capacitor arrays, the vdda filter and the four leaf cells included beside it (README, section 2):

    Xfilter vdd vss vin vcm clk iref range vout purif

The pin levels below come from the pin bench at the four corners and at tt with a 3.6 V supply (run P, `runs/pins.csv`). The clock and range pins drive gates directly and need rail-to-rail CMOS levels.

| Pin or figure                             | tt, 3.3 V   | ss_cold, 3.0 V | ss_hot, 3.0 V | ff_cold, 3.6 V | tt, 3.6 V |
|-------------------------------------------|-------------|----------------|---------------|----------------|-----------|
| clk input threshold, V                    | 1.46        | 1.32           | 1.38          | 1.54           | 1.58      |
| range level for the FM bias within 1%, V  | ≥ 2.56      | ≥ 2.27         | ≥ 2.22        | ≥ 2.93         | ≥ 2.85    |
| range level for the AM bias within 1%, V  | ≤ 0.44      | ≤ 0.55         | ≤ 0.42        | ≤ 0.44         | ≤ 0.44    |
| iref pin voltage at 20 µA, V              | 0.92        | 0.98           | 0.95          | 0.88           | 0.92      |
| vcm pin current, µA RMS (mean)            | 10.5 (0.9)  | 7.1 (0.5)      | 8.9 (0.8)     | 13.5 (1.0)     |           |

The vcm pin current is the switches' charge returned to the pin in FM with vout within about 50 mV of vcm (run E), and it grows with the signal. The iref source must deliver 20 µA within 0.5% from an output impedance of 100 MΩ or more, and the pin rises to 0.98 V at ss_cold, so a source from the 3.0 V supply has 2.0 V of headroom for its own devices.

## 3. Operating conditions

The figures of this datasheet hold under the conditions below. The benches feed every input through the source impedance listed, and load vout with a copy of the next section's input sampling network.

| Condition       | Value                                                                        |
|-----------------|------------------------------------------------------------------------------|
| supply          | 3.0 to 3.6 V, through 1 ohm and 2 nH with clocked logic on the same node     |
| temperature     | -20 to 85 C                                                                  |
| process corners | tt at 3.3 V and 27 C; ss at 3.0 V and -20 C or 85 C; ff at 3.6 V and -20 C   |
| clock           | 0.3 ns edges in FM, 2 ns in AM, through 50 ohm                               |
| iref            | 20 µA into the pin, source of 1 GΩ and 0.5 pF                                |
| vcm             | vdd/2 through 100 ohm, the only source impedance characterised               |
| vin             | through 330 ohm, at most ±25 mV for the rated output                         |
| range           | through 1 kohm, within 0.67 V of vdd for FM and below 0.42 V for AM          |
| vout load       | next section's input: 700 fF sampling capacitor and four unit switches       |
| start           | settled operating point at full supply (the power-up bench: a 200 ns ramp)   |

Gate stress. The clock generator, its drivers and the bias range switches swing their gates from vss to vddsw. These devices are at least 0.6 µm (NMOS) and 0.5 µm (PMOS) long, the length condition of the kit's 3.3 V gate rating. At a 3.6 V supply the highest gate voltage in the FM ring bench is 3.50 V at ff_cold, 6% over that rating (run E). The vddsw filter's drop keeps it below the 3.6 V supply. No regulator is included, because the supply range ends at 3.6 V.

## 4. Electrical characteristics

### 4.1 Views and runs

Each figure below names its view and its run. The runs are the following.

| Run | What was run                                                                                                                                                                          |
|-----|---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| E   | `.ci/run` on a clean clone of commit 10deb33: `signoff run` of both configurations, four corners and ten fixed-seed mismatch samples at tt (`runs/values_*_10deb33.csv`, `runs/figures_*_10deb33.csv`) |
| T   | `make tone` on commit 9e8e8a7, the tone bench at the four corners with 5.5 µs records (`runs/tone.csv`), and `make tone-long` at ss_hot with 6 µs (`runs/tone_long.csv`, `runs/tone_windows.csv`) |
| L   | `make level` on commit 214c66b: rings at 500 and 50 mV, the tone at 2.5 mV and the settle bench at three step sizes (`runs/level.csv`)                                        |
| I   | `make iref` on commit 9e8e8a7, the FM ring at tt with 18, 20 and 22 µA (`runs/iref.csv`)                                                                                              |
| U   | `make powerup` on commit eb82e51, the power-up bench to 7 µs at the four corners (`runs/powerup.csv`)                                                                                 |
| M   | `make model-records` on commit 0e73e3f: the model bench at the four corners with its block simulations and FM ring (`runs/model_*.csv`)                                              |
| P   | `make pins` on commit 82c7a6c (`runs/pins.csv`, `runs/area.csv`), and `make merge-check` on commit 4e255fb (`runs/merge_*.csv`)                                                  |

Every transistor figure simulates the op-amp core as its extraction with parallel fingers merged, and the clock generator, switches and bias as schematics (view "extracted"). The circuits of runs T, L, I, U, M and P equal those of run E. The merged netlist overstates the mismatch of the merged op-amp devices (section 6). The model figures are the section's pole and its gain at the pole, from the block simulations of the same corner, and the model's noise includes an estimate of the op-amp's noise from `.noise`, because ngspice has no periodic noise analysis.

### 4.2 FM range

The FM figures are listed below, with the minimum, typical (tt) and maximum over the four corners.

| Parameter                 | Limit              | View                    | Min    | Typ    | Max    | Run |
|---------------------------|--------------------|-------------------------|--------|--------|--------|-----|
| centre frequency, MHz     | 10.5395 to 10.8605 | extracted               | 10.645 | 10.684 | 10.684 | E   |
|                           |                    | model                   | 10.667 | 10.694 | 10.699 | M   |
| model against the ring, % | at most 0.5        | model                   | 0.091  | 0.091  | 0.495  | E   |
| Q                         | 16 to 24           | extracted               | 22.12  | 23.58  | 25.68  | E   |
|                           |                    | model                   | 20.39  | 20.41  | 20.60  | M   |
| centre gain, dB           | 24 to 28           | extracted               | 26.26  | 26.26  | 26.82  | T   |
|                           |                    | model                   | 25.92  | 25.92  | 25.98  | M   |
| supply rejection, dB      | at least 20        | extracted               | 25.23  | refused | 32.29 | T   |
|                           |                    | model, op-amp path only | 28.2   | 28.8   | 30.1   | M   |
| A2 swing over vout        | at most 1.2        | extracted               | 1.016  | 1.019  | 1.030  | T   |
| output noise, µV RMS      |                    | model (estimate)        | 1282   | 1377   | 1439   | M   |
| dynamic range, dB         | 60 (stretch)       | model (estimate)        | 47.8   | 48.2   | 48.8   | M   |

The extracted Q, f0 and the model's agreement come from the ring at the bench's 50 mV step, which Q and f0 depend on (section 4.6). Q misses its limit at ff_cold. The review of the drawn core traced the excess to the vcm reference, which the switches take at the pin and the op-amps through the vcmf filter, and to A2's step still arriving when Cf samples it. The model's Q does not follow the extracted Q, because the model leaves out both causes.

The gain, supply rejection and A2 swing are at the rated 25 mV input from the tone bench of run T, which is not in the sign-off. Its fit checks each reading from a second window two ring time constants later and refuses one that moves by more than 0.1 dB. The gain and A2 swing read at every corner. The supply rejection reads 25.23 dB at ff_cold from the 5.5 µs records and 32.29 dB at ss_hot from 6 µs, and is refused at tt and ss_cold. With the rated tone present the supply response keeps settling past 5.5 µs there, because the ripple mixed with the tone's square folds onto the ripple's own frequency when the tone sits at a quarter of the clock (design notes, section 26).

### 4.3 AM range

The AM figures are listed below.

| Parameter             | Limit            | View             | Min    | Typ    | Max    | Run |
|-----------------------|------------------|------------------|--------|--------|--------|-----|
| centre frequency, kHz | 450.45 to 459.55 | extracted        | 454.09 | 454.15 | 454.31 | E   |
|                       |                  | model            | 454.96 | 454.97 | 454.97 | M   |
| Q                     |                  | extracted        | 20.26  | 20.39  | 20.42  | E   |
|                       |                  | model            | 20.38  | 20.39  | 20.39  | M   |
| centre gain, dB       |                  | model            | 25.92  | 25.92  | 25.92  | M   |
| supply rejection, dB  |                  | model, FM figure | 28.2   | 28.8   | 30.1   | M   |
| dynamic range, dB     |                  | model (estimate) | 50.5   | 50.8   | 51.6   | M   |

The AM model uses the AM unity-gain frequency from the open-loop simulation, the FM slew rate over eight and the FM noise density, since the step and noise blocks are simulated in FM. Its supply rejection applies the op-amp's PSRR and the vdda filter at 10.7 MHz, so it is an FM figure that the Q revision's model replaces with one at 455 kHz and AM bias. The AM clock leaves 274 ns a phase, and the section settles completely. The transistor filter's AM centre sits 0.2% below the model's, which the model does not describe.

### 4.4 Op-amp

The op-amp figures come from the extracted core in the filter's vdda network with the second op-amp drawing its share. The rows of the specification are held into 2 pF at unity feedback, in `signoff/opamp.toml` on the core alone and in the filter configuration's own op-amp bench.

| Parameter                        | Limit        | View      | Min   | Typ   | Max   | Run            |
|----------------------------------|--------------|-----------|-------|-------|-------|----------------|
| unity-gain frequency, FM, MHz    | at least 150 | extracted | 276.4 | 364.6 | 475.2 | E (opamp.toml) |
| phase margin, FM, deg            | at least 55  | extracted | 60.0  | 67.8  | 72.8  | E (opamp.toml) |
| phase margin, AM, deg            | at least 55  | extracted | 75.2  | 80.5  | 82.7  | E (opamp.toml) |
| DC gain, dB                      |              | extracted | 89.6  | 91.2  | 91.5  | E              |
| slew rate in integrator 1, V/µs  |              | extracted | 327   | 438   | 561   | E (model bench) |
| input noise at 10.7 MHz, nV/√Hz  |              | extracted | 4.05  | 4.80  | 5.81  | E (model bench) |
| supply rejection at 10.7 MHz, dB |              | extracted | 31.5  | 33.6  | 35.8  | E              |
| quiescent current, FM, mA        |              | extracted | 2.58  | 2.78  | 2.96  | E              |

The filter configuration's own op-amp bench takes the bias from the bias block at 20 µA into iref (41.3 µA into each op-amp at tt), while `signoff/opamp.toml` feeds the core's bias pins 40 µA directly. Its unity-gain frequency reads 280.3 to 488.4 MHz and its FM phase margin 59.5 to 72.6 degrees over the corners.

The open-loop response at tt is shown below (run M).

![Op-amp open loop](opamp_open_loop.png)

### 4.5 Own rows

The sign-off also holds the rows below, which guard the clock phases, the zero-resistor gate generators, the output stage's headroom, the power-up and the integrators' settling (run E).

| Parameter                           | Limit         | Min              | Typ    | Max              |
|-------------------------------------|---------------|------------------|--------|------------------|
| non-overlap gap, ns                 | 0.3 to 0.8    | 0.400 (ff_cold)  | 0.540  | 0.775 (ss_hot)   |
| early-phase lead, ns                | 0.2 to 0.4    | 0.210 (ff_cold)  | 0.257  | 0.381 (ss_hot)   |
| loop-1 zero gate sink, FM, V        | at least 0.2  | 0.429 (ss_cold)  | 0.879  | 1.27 (ff_cold)   |
| loop-1 zero gate sink, AM, V        | at least 0.2  | 1.25 (ss_cold)   | 1.74   | 2.08 (ff_cold)   |
| loop-2 zero gate source, FM, V      | at least 0.2  | 0.614 (ss_hot)   | 1.08   | 1.57 (ff_cold)   |
| loop-2 zero gate source, AM, V      | at least 0.2  | 1.29 (ss_cold)   | 1.78   | 2.19 (ff_cold)   |
| out_p margin at A2's swing limit, V | at least 0.1  | 0.119 (ss_hot)   | 0.308  | 0.493 (ff_cold)  |
| power-up ring at 1.5 µs, mV         | at most 100   | 76.3 (tt)        | 76.3   | 77.0 (ss_cold)   |
| A1 end-of-phase error, %            | within 0.3    | -0.490 (ff_cold) | -0.125 | -0.125 (tt)      |
| A2 end-of-phase error, %            | within 0.3    | -0.678 (tt)      | -0.678 | +0.244 (ss_hot)  |
| x1 release per volt of v1, mV/V     | within 1      | -0.07 (ff_cold)  | +0.71  | +1.31 (ss_cold)  |
| x1 release per volt of v2, mV/V     | within 1      | +0.13 (ff_cold)  | +0.65  | +1.65 (ss_hot)   |
| gate-centroid offset, pair and mirrors, µm | at most 0.08 | 0         | 0      | 0                |

The power-up row runs at tt and ss_cold only. The settling and x1-release rows miss at the corners shown and stand in the pending list. They are read against the vcm pin, not against vcmf, the op-amps' own reference, and the Q revision replaces them with figures taken against vcmf, A2's at the instant Cf samples it.

### 4.6 Level

The section's centre rises and its Q falls with level, because A2 completes more of each step when the rated level drives its push-pull output stage past its quiescent current (design notes, section 25). The figures below are at the rated level and 20 dB below it. The rings start from a 500 mV and a 50 mV input step (run L), and the tone is the rated 25 mV (run T) or 2.5 mV (run L) at 10.7 MHz.

| Figure                               | tt, rated | tt, 20 dB below | ss_cold, rated | ss_cold, 20 dB below | Run    |
|--------------------------------------|-----------|-----------------|----------------|----------------------|--------|
| ring f0, MHz                         | 10.734    | 10.684          | 10.726         | 10.684               | L      |
| ring Q                               | 21.86     | 23.58           | 21.82          | 22.14                | L      |
| gain at 10.7 MHz, dB                 | 26.26     | 27.36           | 26.61          | 26.75                | T, L   |
| output phase against vin, deg        | -34.3     | -52.4           | -40.1          | -53.7                | T, L   |
| vout, mV peak                        | 512       | 57.4            | 529            | 53.6                 | T, L   |

Between the two levels the centre moves by 0.47% at tt and 0.39% at ss_cold, and the output phase at 10.7 MHz by 18 and 14 degrees, about 0.9 and 0.7 degrees a decibel of level. An FM receiver sees that as AM-to-PM conversion. The phase is that of vout sampled at the end of phase 1 against vin at the same instants. At 2.5 mV the fit reads the supply rejection as 31.38 dB at ss_cold and refuses it at tt.

### 4.7 Reference current

The op-amp currents follow the current into iref, and with them the settling that sets Q. The FM ring at tt with 18, 20 and 22 µA into the pin is listed below (run I).

| iref, µA | f0, MHz | Q     | Power, mW |
|----------|---------|-------|-----------|
| 18       | 10.714  | 22.58 | 17.87     |
| 20       | 10.684  | 23.58 | 19.49     |
| 22       | 10.665  | 24.57 | 21.08     |

The iref source must deliver 20 µA within 0.5% (a 1% change moves Q by about 0.1 and power by 0.8%), from an output impedance of 100 MΩ or more. The pin sits at 0.88 to 0.98 V over the corners (run P), so a source from the 3.0 V supply has at least 2.0 V of headroom.

### 4.8 Power-up

From a 200 ns supply ramp with the clock running, vout rings at the filter's own pole and settles. The time from the start of the ramp until vout stays within 1 mV of its settled level is listed below (run U).

| Corner  | Settled within 1 mV, µs | Ring at 7 µs, mV | Q of the power-up ring |
|---------|-------------------------|------------------|------------------------|
| tt      | 4.41                    | 0.03             | 23.5                   |
| ss_cold | 4.34                    | 0.02             | 22.0                   |
| ss_hot  | 4.22                    | 0.01             | 22.1                   |
| ff_cold | 4.94                    | 0.05             | 25.6                   |

## 5. Frequency response

The model's response of both ranges at the four corners is shown below. The ticks on the FM panel mark the centre frequency of the transistor ring at each corner (run M). The full responses are in `runs/model_response.csv`.

![Model response](model_response.png)

The FM step ring at tt is shown below (`make plots` on commit 7d9c59a, extracted view, the benches of run E). The dots are the samples at the end of phase 1 that the ring fit reads.

![FM ring at tt](fm_ring_tt.png)

## 6. Mismatch

The fixed-seed mismatch run of the transistor filter and the model's spread of every unit capacitor are listed below.

| Figure       | View                   | Samples | Min    | Mean   | Max    | Sigma  | Run |
|--------------|------------------------|---------|--------|--------|--------|--------|-----|
| FM f0, MHz   | extracted              | 10      | 10.662 | 10.681 | 10.690 | 0.0081 | E   |
| FM Q         | extracted              | 10      | 22.83  | 23.58  | 24.27  | 0.51   | E   |
| FM power, mW | extracted              | 10      | 18.50  | 19.33  | 19.95  | 0.49   | E   |
| FM f0, MHz   | model, capacitors only | 100     | 10.676 | 10.693 | 10.714 | 0.0066 | M   |
| FM Q         | model, capacitors only | 100     | 20.32  | 20.41  | 20.51  | 0.040  | M   |

The transistor samples include device mismatch in the op-amps, switches and bias. Every sample meets the 20 mW power limit, the highest with 0.05 mW to spare, and three of the ten read Q above 24. In the op-amp core the bias and replica devices are simulated finger by finger, while each other device's fingers form one instance with `m`, for which the kit draws the width and length spread once. That overstates the spread of the merged devices: over the same ten seeds the op-amp's offset spreads 5.9 mV (sigma) on the merged netlist against 2.8 mV on a per-finger netlist that draws the same values for the bias and replica devices, and its quiescent current 0.11 mA against 0.073 mA (run P, `runs/merge_spread.csv`). The model draws each 25 fF unit with the kit's area mismatch (0.245% a unit) and keeps the op-amp at its tt figures.

## 7. Power

Supply power is taken from the transient of the ring benches through a zero-volt source at the vdd pin, at tt, over the eight clock periods before the step.

| Range | Limit            | View      | Power    | Run |
|-------|------------------|-----------|----------|-----|
| FM    | at most 20 mW    | extracted | 19.49 mW | E   |
| AM    | 1.5 mW (stretch) | extracted | 2.83 mW  | E   |

FM power meets its limit with 20 µA delivered into iref, and the 19 mW design target is not met. The AM stretch is missed. The supply current in FM at every corner is listed below (run E, and run P at 3.6 V).

| Corner         | Supply current, mA | Power, mW |
|----------------|--------------------|-----------|
| tt, 3.3 V      | 5.92               | 19.49     |
| ss_cold, 3.0 V | 5.45               | 16.31     |
| ss_hot, 3.0 V  | 5.56               | 16.63     |
| ff_cold, 3.6 V | 6.33               | 22.73     |
| tt, 3.6 V      | 6.15               | 22.09     |

## 8. Intermodulation

Two tones of equal output, 100 kHz either side of f0 in FM and 4 kHz in AM, were run through the model with the op-amp's slew rate as its only nonlinearity. The third-order products are listed below (run M).

| Range | Output peak of the pair | Min IM3                                                | Typ IM3   | Max IM3            |
|-------|-------------------------|--------------------------------------------------------|-----------|--------------------|
| FM    | 0.5 V                   | -124.8 dBc (ff_cold)                                   | -92.9 dBc | -72.6 dBc (ss_hot) |
| FM    | 1.0 V                   | -72.5 dBc (ff_cold)                                    | -56.4 dBc | -39.8 dBc (ss_hot) |
| AM    | 0.5 and 1.0 V           | no product above the arithmetic floor (below -240 dBc) |           |                    |

The op-amps' own gain nonlinearity and the switches' charge injection are not in the model, so these figures are a bound from slewing alone.

## 9. Two-section cascade

Two sections in cascade form a fourth-order IF filter. The second section takes its input through one unit of Cin instead of 28, so that the pair's gain is near the single section's less 3 dB and the second section's op-amps stay within their swing. The budget of the pair at each corner, from the model, is listed below (run M).

| Corner  | Range | Gain, dB | Input for 0.5 V at the first output, mV | Second output, V peak | Noise, µV RMS | DR, dB | Supply rejection, dB | -3 dB width, kHz |
|---------|-------|----------|-----------------------------------------|-----------------------|---------------|--------|----------------------|------------------|
| tt      | FM    | 22.91    | 25.3                                    | 0.353                 | 1420          | 44.9   | 22.0                 | 337              |
| ss_cold | FM    | 22.90    | 25.3                                    | 0.353                 | 1323          | 45.5   | 23.3                 | 337              |
| ss_hot  | FM    | 22.98    | 25.1                                    | 0.354                 | 1488          | 44.5   | 21.4                 | 334              |
| ff_cold | FM    | 22.90    | 25.3                                    | 0.353                 | 1376          | 45.2   | 22.5                 | 337              |
| tt      | AM    | 22.90    | 25.3                                    | 0.353                 | 1038          | 47.6   | 22.0                 | 14.4             |
| ss_cold | AM    | 22.90    | 25.3                                    | 0.353                 | 946           | 48.4   | 23.3                 | 14.4             |
| ss_hot  | AM    | 22.89    | 25.3                                    | 0.353                 | 1075          | 47.3   | 21.4                 | 14.4             |
| ff_cold | AM    | 22.90    | 25.3                                    | 0.353                 | 1023          | 47.8   | 22.5                 | 14.4             |

One section alone is 524 kHz wide in FM and 22.3 kHz in AM at tt. The second section's own noise sets the pair's dynamic range, because its signal is 3 dB below the first section's while its integrators carry the same capacitors. The supply rejection counts the op-amp path of both sections in phase, and the switch-driver path is not in the model.

## 10. Layout

The op-amp core is drawn by `layout/purif_opamp.py` and measures 64.5 by 97.1 µm (6,261 µm²). It is DRC clean and LVS matched. The input pair is common-centroid with dummies at both ends, the mirrors are interdigitated, load2 has dummies at both ends so that xload2_d sits between gates like the xout_n fingers that copy it, and each Miller capacitor sits beside its zero resistor. The gate-centroid offset between the two sides of the input pair, load1 and load2 reads 0 µm on the GDS against a bound of 0.08 µm, a tenth of the finger pitch. Every N+ area lies within 5.78 µm of a substrate tie, and no wide-metal space is short. The figures are those of `signoff run signoff/opamp.toml` in run E.

![Op-amp core](opamp_layout.png)

The high-current paths of the output stage and the input-pair tail are sized against the DC current densities of the SG13G2 Process Specification (section 2.15, given at 105 C, which is stricter than the 85 C operating limit). Each path below is held to its figure with the whole current of its row or stage flowing through it alone (2.2 mA for the stage, 2.84 mA for a supply trunk, the largest quiescent currents over the corners), and the margin is the allowed current over that current. Out, vdda and vss each have two trunks, one at each end of the output rows, so the real margins of tracks, crossings and trunks are about twice those listed. The layout script refuses to build when an output-stage or tail1 track, Via2 crossing or trunk falls below its figure, or when such a crossing has fewer than two cuts.

| Path          | Layer or via  | Width or cuts             | Current, mA        | Figure                | Margin |
|---------------|---------------|---------------------------|--------------------|-----------------------|--------|
| out at xout_n | Contact       | 14 a strip, 16 strips     | 0.0098 a contact   | 0.3 mA a contact      | 30     |
| out at xout_n | Metal1 strip  | 0.16 µm                   | 0.138              | 0.36 mA at 0.16 µm    | 2.6    |
| out at xout_n | Via1          | 3 a strip                 | 0.138              | 0.4 mA a cut          | 8.7    |
| out at xout_n | Metal2 track  | 1.4 µm                    | 2.2                | 2 mA/µm               | 1.27   |
| out at xout_n | Via2          | 12 at each trunk          | 2.2                | 0.4 mA a cut          | 2.18   |
| out           | Metal3 trunk  | two of 1.6 µm             | 2.2                | 2 mA/µm               | 1.45   |
| out at xout_p | Contact       | 17 a strip, 10 strips a row | 0.0065 a contact | 0.3 mA a contact      | 46     |
| out at xout_p | Metal1 strip  | 0.16 µm                   | 0.11               | 0.36 mA at 0.16 µm    | 3.3    |
| out at xout_p | Via1          | 2 a strip                 | 0.11               | 0.4 mA a cut          | 7.3    |
| out at xout_p | Metal2 track  | 0.8 µm, one a row         | 1.1                | 2 mA/µm               | 1.45   |
| out at xout_p | Via2          | 8 at each trunk           | 1.1                | 0.4 mA a cut          | 2.9    |
| vss           | Contact       | 14 a strip, 17 strips     | 0.0098 a contact   | 0.3 mA a contact      | 30     |
| vss           | Metal1 strip  | 0.16 µm                   | 0.138              | 0.36 mA at 0.16 µm    | 2.6    |
| vss           | Via1          | 3 a strip                 | 0.138              | 0.4 mA a cut          | 8.7    |
| vss           | Metal2 track  | 1.4 µm                    | 2.2                | 2 mA/µm               | 1.27   |
| vss           | Via2          | 12 at each trunk          | 2.2                | 0.4 mA a cut          | 2.18   |
| vss           | Metal3 trunk  | two of 1.6 µm             | 2.84               | 2 mA/µm               | 1.13   |
| vdda          | Contact       | 17 a strip, 11 strips a row | 0.0065 a contact | 0.3 mA a contact      | 46     |
| vdda          | Metal1 strip  | 0.16 µm                   | 0.11               | 0.36 mA at 0.16 µm    | 3.3    |
| vdda          | Via1          | 2 a strip                 | 0.11               | 0.4 mA a cut          | 7.3    |
| vdda          | Metal2 track  | 0.8 µm, one a row         | 1.1                | 2 mA/µm               | 1.45   |
| vdda          | Via2          | 8 at each trunk           | 1.1                | 0.4 mA a cut          | 2.9    |
| vdda          | Metal3 trunk  | two of 1.6 µm             | 2.84               | 2 mA/µm               | 1.13   |
| tail1 at xtail1 | Contact     | 23 a strip, 9 strips      | 0.0019 a contact   | 0.3 mA a contact      | 160    |
| tail1 at xtail1 | Metal1 strip | 0.16 µm                  | 0.043              | 0.36 mA at 0.16 µm    | 8.4    |
| tail1 at xtail1 | Via1        | 2 a strip                 | 0.043              | 0.4 mA a cut          | 18.7   |
| tail1 at xtail1 | Metal2 track | 0.7 µm                   | 0.32               | 2 mA/µm               | 4.4    |
| tail1 at xtail1 | Via2        | 2 at the trunk            | 0.32               | 0.4 mA a cut          | 2.5    |
| tail1 at xin_p, xin_n | Contact | 14 a strip, 15 strips   | 0.0019 a contact   | 0.3 mA a contact      | 157    |
| tail1 at xin_p, xin_n | Metal1 strip | 0.16 µm            | 0.027              | 0.36 mA at 0.16 µm    | 13.5   |
| tail1 at xin_p, xin_n | Via1  | 2 a strip                 | 0.027              | 0.4 mA a cut          | 30     |
| tail1 at xin_p, xin_n | Metal2 track | 0.7 µm             | 0.32               | 2 mA/µm               | 4.4    |
| tail1 at xin_p, xin_n | Via2  | 2 at the trunk            | 0.32               | 0.4 mA a cut          | 2.5    |
| tail1         | Metal3 trunk  | one of 0.4 µm             | 0.32               | 2 mA/µm               | 2.5    |

The Via3 and Metal4 link from out to the Miller capacitors carries only their signal current and is not listed. The vdda and vss pins are labelled on the Metal3 of both 1.6 µm trunks of each supply, and each supply must be landed on both trunks, not on a row's Metal2 track, which is not sized for the core's 2.84 mA. The n-wells on v1, tail2 and vrep add 17 to 28 fF each to substrate, which the extraction leaves out. Added as the kit's well diode in the op-amp bench they moved the FM phase margin by at most 0.7 degrees (design notes, section 22).

The whole section is estimated at 0.64 mm² (run P, `runs/area.csv`): 0.62 mm² of MIM decoupling on vdda, vddsw, vcm and vcmf, 0.004 mm² of capacitor units and the two op-amp cores. Switches, clock generator, bias, resistors and routing are not counted, because only the op-amp core is drawn.

## 11. Open items

The rows that are not met stand in `signoff/pending` with their best figures: FM Q at ff_cold and in three of the ten mismatch samples, the integrators' settling and the x1 release at the corners named there, and the FM gain, supply-rejection and A2-swing rows, whose tone bench runs outside the sign-off (run T) and reads no supply rejection at tt and ss_cold. The FM dynamic-range and AM power stretch rows are missed. Q depends on the vcm source impedance, and every figure here holds for the 100 ohm source of the benches.

# Purif design notes

Each design failure met while building the filter is kept here with its cause and its fix. Figures are from the schematic view unless a note says otherwise.

## 1. Slow op-amp behind a feedforward shelf

The first whole-filter fm_ring runs at tt grew from the input step into a rail-to-rail oscillation near f0. The op-amp's dominant line, gm1/Cm1 with the input pair at 1.25 mS and Cm1 at 1.18 pF, crossed 0 dB at only 157 MHz. opamp_ac still read a unity-gain frequency near 300 MHz, because the feedforward path holds the gain flat from about 60 to 250 MHz and moves the 0 dB crossing out along that shelf. In the integrators the closed-loop time constant came to about 4.8 ns, which left an 11% settling error in a 10 ns phase.

Cm1 was cut to 0.66 pF and Cm2 raised to 0.54 pF with larger zero resistors. A scratch closed-loop step deck of A1 with its integrator capacitors, run outside the project's benches at tt, then settled to within 0.5% at 10 ns. The filter still oscillated, which led to note 2.

## 2. Large-signal limit cycle after power-up

With the faster op-amp the fm_ring record at tt still showed a rail-to-rail oscillation with a period of six clock cycles, present from the end of the supply ramp onwards. Both integrator outputs start near vss during the ramp, so the loop begins far outside its linear range. A scratch run at tt started from an operating point with about 1.2 V of ring on v1 decayed at the expected rate, so the small-signal loop was stable and the oscillation needed the op-amps to clip. The likely mechanism is that a clipped op-amp no longer holds its virtual ground, so the charge that should have moved its output stays on the input side and drives the other integrator on when the op-amp recovers. This was not probed further.

The fix is a swing clamp across each integrating capacitor: two diode-connected sg13_hv_nmos devices in antiparallel between the op-amp output and its virtual ground, bulk at vss. Body effect puts the knee near 1 V from vcm, above the rated 0.5 V swing and below the op-amps' clipping. With the clamps the start-up ring decays from about 0.3 V and the step ring fits cleanly (fm_ring at tt, schematic). The first clamps at 4 um width added about 3 fF across C1 and C2 and pulled f0 down by 0.5% in both ranges (am_ring at tt read 451.7 kHz). At 1 um the AM ring reads 454.2 kHz (am_ring, tt, schematic).

The ring fit had read the limit-cycle record as a decaying ring of Q 11 at 7.35 MHz, because the predictor with a constant term can fit a clipped periodic waveform loosely. The fit now rejects a record whose predictor residual exceeds 2% of the ring's own RMS, and a test with a clipped oscillation checks that.

## 3. Settling sets f0 and Q in FM

With the clamps in place the filter rang at 10.44 MHz with a Q of 25.6 at tt (fm_ring, schematic): 2.5% low and 28% high. The AM ring, which has 275 ns a phase to settle, was within 0.2% once the clamps were small, so the FM error was the op-amps' settling. Probes at tt showed A1's virtual ground still 6% from its final value at the end of its phase, with a time constant near 3 ns. A2, whose feedback factor is 0.33 against A1's 0.26 and whose steps are smaller, had settled.

The rings of a set of op-amp variants at tt gave these figures (fm_ring, schematic, all with 1 um clamps). The first-stage current, the output stage and Cm2 mattered most.

| Stage 1 a side | Output stage | Cm1     | Cm2     | Rz1       | f0 (MHz) | Q    | Power (mW) |
|----------------|--------------|---------|---------|-----------|----------|------|------------|
| 100 uA         | 1.75 mA      | 0.60 pF | 0.34 pF | 1.2 kohm  | 10.545   | 26.3 | 17.2       |
| 125 uA         | 1.75 mA      | 0.66 pF | 0.34 pF | 1.2 kohm  | 10.583   | 25.7 | 17.5       |
| 150 uA         | 2 mA         | 0.73 pF | 0.34 pF | 0.95 kohm | 10.641   | 24.1 | 19.5       |
| 150 uA         | 2 mA         | 0.73 pF | 0.43 pF | 0.95 kohm | 10.710   | 21.9 | 19.5       |
| 150 uA         | 2 mA         | 0.73 pF | 0.43 pF | 0.8 kohm  | 10.733   | 21.3 | 19.5       |

The design takes the last line. With the 400 ohm vddsw filter of note 4 the ring reads 10.725 MHz, Q 21.5 and 19.86 mW at tt (fm_ring, schematic), only 0.14 mW inside the 20 mW limit. The slow corners are not met: at ss_hot the fourth variant rang at 10.27 MHz with a Q of 51 (fm_ring, schematic), and the design at 10.31 MHz with a Q of 45 before the vddsw change. Closing the slow corners needs a faster op-amp at the same power, for example output devices at a lower current density, and stays open on the pending list.

A ratio correction was tried and set aside. One more unit in Cb moved the FM ring to 10.737 MHz at tt, but AM, which settles fully, would move by the same ratio and leave its 1% window, so the FM settling error has to be removed in the op-amp.

## 4. Supply rejection through the switch drivers

An fm_tone record at tt with an earlier op-amp variant read 20.1 dB of supply rejection, just at the limit. The psr-paths record (tools/psr_paths.py at tt, schematic), which feeds the switch drivers from a supply of their own, showed why: with the ripple on the vdd pin alone and clean drivers the rejection was 31.5 dB, with the ripple on the drivers alone 16.8 dB, and 19.0 dB with both. The vddsw filter of 100 ohm into 200 pF has its pole at 8 MHz and gave only about 3 dB at 10.7 MHz, so the switch charge that follows the driver rail dominated. Raising the resistor to 400 ohm moves the pole to 2 MHz. The same record then reads 32.2 dB for the analog path, 25.6 dB for the drivers and 33.8 dB with both (runs/psr_paths_tt.csv). The two paths arrive nearly in antiphase, so their sum is better than either. Added in phase they would still give 22.1 dB. The price is paid at the slow corner: the 0.15 V drop on vddsw slows the switches at 3.0 V, and fm_ring at ss_hot moved from 10.31 MHz and Q 45 to 10.24 MHz and Q 62 (whole signoff runs before and after, schematic). The slow-corner work of note 3 has to revisit this choice.

## 5. Ring fit started at the wrong time

The ring post script found the input step as the largest jump of the filter's input node between successive points. That node sits behind the 330 ohm source and carries the sampling kicks of Cin, and one kick of 29 mV during the supply ramp (at 0.45 us) was larger than any single-point jump of the 50 mV step. The fit window then opened before the step. The ring benches now write the step source's own voltage (vins less vcms), which moves only at the step.

## 6. AM phase margin against FM phase margin

Each Miller loop has a fixed rppd zero resistor, while 1/gm of the stages rises about eight times when the range cuts the bias to one eighth. A resistor that places the zero well in FM is too small in AM, and a larger one moves the FM crossing onto the feedforward shelf, where the FM phase margin collapses. The present sizes hold 55.7 degrees in AM at ff_cold, the lowest corner (opamp_ac, schematic), with little margin. The fallback is a zero resistor that tracks 1/gm, a triode sg13_hv device biased from the op-amp's own bias.

## 7. Settling measured in the running filter

The settle bench runs the whole filter in FM with a 100 mV input step and reads each integrator at the end of its integrating phase and at the end of the following hold phase. Once the input capacitors are released, the virtual ground settles during the hold phase by what was still to come, and the output follows it one for one. The residue at the end of the integrating phase is that change divided by the feedback factor (0.26 for A1 with Cq, 0.36 for A2), and its slope against the settled step is the end-of-phase error. The x1 release error is x1 less the vcm pin just before p1e falls, fitted against v1 and v2.

The first cut read a1 -0.19%, a2 +0.38% and an x1 release of 0.18 and 0.02 mV/V at tt (settle bench on the first cut's netlists, schematic).

The first reading sampled each phase 0.02 periods before the mid-level crossing of its clock, as the ring fit does. The p1e and p2e edges take about 0.5 ns, so that instant already saw the opening switches' charge, and the release error at ss_hot moved from -0.62 to -1.39 mV/V when the phase end was taken at 90% of the clock swing instead. The settle bench now reads every phase end there.

A scratch closed-loop step bench of A1 alone (ideal vcm, a fixed 400 ohm switch, 1 pF load) predicted end-of-phase errors below 0.3% for sizings that read -0.6% to -1.6% in the filter. It misses the vcm network and the doublet's dependence on the real loads, and it was not used to choose the sizes after that.

## 8. Three attempts at the slow corners

Each attempt was run with fm_ring and the settle bench at the corners named (schematic, signoff sim, runs of 2026-12-25 on the working tree before commit 57550ae). Errors are the settle bench's a1 and a2 figures in percent.

| Attempt | Corner  | f0 (MHz) | Q     | Power (mW) | a1     | a2     | x1 (mV/V, v1 / v2) |
|---------|---------|----------|-------|------------|--------|--------|--------------------|
| 1       | tt      | 10.626   | 25.73 | 19.21      | -0.59  | -0.84  | 0.02 / 0.05        |
| 1       | ss_cold | 10.591   | 24.87 | 16.17      | -0.80  | -0.23  | -0.42 / -0.50      |
| 1       | ss_hot  | 10.483   | 26.84 | 16.47      | -1.57  | -0.37  | -1.39 / -0.85      |
| 1       | ff_cold | 10.642   | 26.12 | 22.22      | -0.63  | -0.42  | -0.17 / -0.01      |
| 2       | tt      | not run  |       |            | +0.84  | -0.87  | 1.08 / 0.40        |
| 2       | ss_hot  | not run  |       |            | +4.86  | +2.21  | 0.01 / -0.74       |
| 3       | tt      | 10.681   | 23.66 | 19.24      | -0.00  | -0.85  | 0.52 / 0.13        |
| 3       | ss_cold | 10.720   | 21.07 | 16.19      | +0.30  | +0.12  | -0.02 / -0.47      |
| 3       | ss_hot  | 10.758   | 19.19 | 16.52      | +0.64  | +0.76  | -1.09 / -1.30      |
| 3       | ff_cold | 10.606   | 27.91 | 22.23      | -0.86  | -0.71  | -0.22 / -0.01      |

Attempt 1 cut Cm1 from 0.73 to 0.6 pF, replaced the fixed rppd zero resistors with triode devices that follow 1/gm (section 9), cut Cm2 to 0.29 pF, doubled the x1 reset switches to six and stiffened vcmf to 2.5 kohm into 20 pF. f0 at ss_hot rose from 10.244 to 10.483 MHz and Q fell from 62 to 27, but Q rose at every other corner, to 25.7 at tt. The settle bench found the cause: the first cut's A2 ended +0.38% long at tt and attempt 1's -0.84% short, the sign that design note 3 gives for a Cm2 below the feedforward doublet's balance. Probes of A1's virtual ground at tt also showed vcmf moving by 0.44 mV between the phase ends, about 0.3% of a 0.58 V step.

Attempt 2 widened the input pair from 45 to 90 um for 25% more gm1, set Cm2 to 0.38 pF and tied the op-amp + inputs to the vcm pin through 140 ohm and 5 pF. It was stopped after the settle bench at tt and ss_hot. A1 ended 4.9% long at ss_hot because its own integrating current flows out of the vcm pin for the whole phase, so the op-amp's reference followed its own settling. A second vcmf variant, two 50 ns sections in series, was started too slowly for the benches' 0.45 us start-up (x1 sat 42 mV off vcm at release) and was also stopped there.

Attempt 3 kept attempt 2's op-amp and took vcmf through one 50 ns section of 1.25 kohm into 40 pF. It met f0 and Q at ss_hot for the first time, and Q at tt fell to 23.7. At ff_cold both op-amps ended short (-0.86% and -0.71%) and Q rose to 27.9, while at ss_hot both ended long. The doublet's balance therefore moves with the corner, and one Cm2 does not hold it from ss_hot to ff_cold. The attempts stop here. fm_q at ff_cold and the settle rows stay pending with their figures, and the Cm2 balance across corners is the open design question.

## 9. Zero resistors that follow 1/gm

With Cm1 at 0.6 pF, fixed rppd zero resistors held at most 49 to 53 degrees of AM phase margin at ff (opamp_ac, schematic), and raising them to what AM needs (about three times) broke the FM margin. Each zero resistor is now a triode device whose gate comes from a diode of the same type biased from the op-amp's own current, so its resistance scales with 1/gm in both modes and across corners. Loop 1 uses a PMOS in its own n-well tied to v1, gated from a PMOS diode in its own well hung below the v1 replica. The replica's sink keeps 0.46 V at ss_cold in FM (opamp_ac zero1_sink_fm_v, extracted core, run A). Loop 2 uses an NMOS on v2 gated one VGS above a replica of v2 at the stage-2 load density. The triode devices read 633 ohm and 1.13 kohm in FM and 2.05 and 5.61 kohm in AM at tt, as 1/gds at the operating point (opamp_ac deck of the filter configuration at tt with the schematic op-amp, on the working tree of commit ffaa550).

## 10. Faster input pair against the drawn core's phase margin

The 90 um input pair of attempts 2 and 3 held 57.7 degrees of FM phase margin at ff_cold on the schematic but 52.0 on the extracted core (signoff run of signoff/opamp.toml), below the specification's 55. The pair is 60 um now, which reads 59.98 degrees extracted at ff_cold with the output stage as drawn in note 17 (runs/merge_open_loop.csv). The filter figures of attempt 3 are therefore not those of the committed design, whose figures come from the sign-off runs named in the README.

## 11. AM open loop read as numerical noise

On an earlier extraction of the core the AM open loop at ss_cold read a 141 degree phase margin at 33 MHz, with gain and phase above 10 MHz jumping by several dB and hundreds of degrees from point to point. `.option rshunt=1e12` in both op-amp benches and the model's block decks made it read 83.2 degrees at 108 MHz, and the AM margin was taken to have failed on two floating extraction nodes that the netlist ties to ground through 1e15 ohm. That reading was wrong. The two nodes are the bodies of the rppd zero resistors xrm1 and xrm2, which the extraction hangs on 1e15 ohm on purpose so that the matrix is not singular, and nothing floats.

The case does not reproduce on the present core. Without rshunt, opamp_ac at ss_cold read 83.13 degrees of AM phase margin on Magic's per-finger netlist and on the merged one alike, equal to the figure with rshunt (signoff sim of both op-amp configurations on the core before the output-stage repair of note 17). With that repair it reads 82.69 degrees on both (runs/merge_open_loop.csv). The rshunt option was removed from every deck.

## 12. out_p headroom at A2's swing limit

With vout at vcm + 0.6 V at ss_hot, out_p kept 0.097 V beyond its saturation voltage (opamp_ac outp_margin_v, extracted core), against the 0.1 V that the output's gain needs at the swing peaks. The vdda filter's drop was the cost. It is now 68 ohm into 670 pF instead of 75 ohm into 600 pF, which keeps the 3.5 MHz pole and raises the margin to 0.141 V.

## 13. Early-phase lead with seven switches on p1e

Six x1 reset switches put seven unit switches on p1e against four on the other phases. The p1e edge slowed and the lead of phase 1 fell to 0.179 ns at ff_cold, below the plan's 0.2 ns (clock_phases, schematic). Drivers 1.75 times wider made it worse (0.120 ns), because their gates load the early pre-driver. The phase-1 lead delay rppd is 4.8 um long instead of 3 um, and the lead reads 0.210 ns at ff_cold and at most 0.381 ns at ss_hot.

## 14. Tone fits refused at tt and ff_cold

In the whole sign-off run of commit 3d4d139 (run A, extracted op-amp) the tone fit refused two of the four fm_tone corners. At tt the supply record left 2.11% of its RMS unexplained from the 0.5 us window start, against the fit's 2% limit. The output's amplitude also reads 523.5, 519.4 and 515.2 mV from starts at 0.5, 0.6 and 0.7 us, so something at tt still settles past 0.5 us, which the fit of one tone, one ring and a constant does not describe. From 0.55 us on the same records read 26.44 dB of gain and 30.8 dB of supply rejection (tone_post.py run by hand on run A's records). At ff_cold Q is 25.8 and the ring sits at 10.73 MHz, and 73 samples are too few to separate it from the tone (noise gain 58 against the limit of 50) from any start. The window start was left at 0.5 us and the record length at 2.2 us, and the rows stay pending with these figures. A longer record would cost CI time where fm_tone is already the longest bench (about 45 minutes for the two records at ss_cold). Section 19 gives the fix.

## 15. Model settling against the transistor ring

The model takes each integrator's settling as one exponential at the op-amp's unity-gain frequency times the integrator's feedback factor. Three ways of adding the settling tail were tried and compared with the FM ring of run A (commit 3d4d139, extracted op-amp) at the four corners, from block simulations of the same circuits.

| Attempt | Settling in the model                                               | tt     | ss_cold | ss_hot | ff_cold |
|---------|---------------------------------------------------------------------|--------|---------|--------|---------|
| 1       | residue of an op-amp step in each integrator's capacitors, as a tail | -1.01% | -0.73%  | +0.26% | +0.38%  |
| 2       | the same step through the filter's own switches, held on            | -0.85% | -0.21%  | +1.62% | -0.08%  |
| 3       | the single pole alone                                               | -0.09% | -0.02%  | +0.14% | +0.51%  |

The table gives the model's f0 error against the ring. The step residues are of the order of 1% and of either sign, because the op-amp's response rings through its final value near the end of the 10.7 ns window, so a single step amplitude and start does not stand for the steps of the running loop. Attempt 3 is kept. It misses the 0.5% of model_f0 only at ff_cold, where the ring reads 10.644 MHz and Q 25.8 (section 8) and the single-pole model 10.699 MHz and Q 20.4. The model does not describe what makes the transistor filter's f0 fall 0.5% at ff_cold and ss_hot. The step residues stay printed by the model bench (residue1_pct and residue2_pct) for the datasheet.

## 16. Extracted core three times slower than its schematic

Magic writes one device a finger, so the drawn core came out as 203 MOS against the schematic's 23, and every filter bench that simulates it ran two to three times longer than on the schematic. CI took 79 to 87 minutes, most of it in fm_ring, fm_tone and am_ring.

The benches now simulate a netlist in which each device's parallel fingers (same nets, length and finger width) are one instance with `m`, built by layout/merge_fingers.py from Magic's netlist under `make extraction`. Junction areas are summed onto the instance's own drain and source nets, every wiring capacitor is kept, and devices with all four terminals on one net are dropped. Three traps were met on the way. The merged devices must keep `pre_layout=0`, or the kit's pre-layout estimates return and the unity-gain frequency reads about 21% low. One device a group with `ng` instead of `m` moved the unity-gain frequency by up to 4% and the phase margin by up to 1.3 degrees at the cold corners, because the kit's model treats a multi-finger device differently from separate fingers. Magic gives some dummy fingers an area of zero, which makes the kit compute its own areas and ignore the others, so such fingers only merge among themselves.

Merged with `m`, the open loop equals the per-finger one to the fifth digit at every corner, at 3.4 s of CPU against 10.5 s at tt (runs/merge_open_loop.csv). fm_ring at tt took 258 s of CPU against 555 s per finger and 227 s on the schematic, with Q 22.879 against 22.880 per finger (runs/merge_ring.csv, the bench as committed). In a first run at the configuration's reltol of 1e-4 and the default solver the three took 416, 862 and 355 s.

The kit scales its threshold and mobility spread by 1/sqrt(m w l), so `m` keeps those as for separate fingers, but it draws the width and length spread once for all copies. Near minimum length that overstates the spread of the merged devices, and the op-amp's offset over the ten fixed-seed samples spreads twice as wide as per finger. The merged netlist must not understate the quiescent current's spread either, which the bias and replica devices set. Those nine devices stay one instance a finger and come first, in Magic's order, and a per-finger netlist with the same order (make extraction writes both) draws the same values for them in each sample. Against that paired netlist the merged one spreads 2.1 times as wide in offset and 1.5 times in quiescent current, and it also spreads wider than Magic's own order (runs/merge_spread.csv). The filter's mismatch rows therefore see the merged devices' length and width spread overstated.

## 17. Output-stage current through single cuts

The output stage carries about 2 mA a device in FM (2.07 mA at tt and 2.18 mA at ff_cold, schematic operating points). As first drawn, each drain strip reached its 0.8 um Metal2 track through one Via1, and each Metal3 trunk took a track through one Via2 cut, so about 1.4 mA ran along one track into one cut. The kit's layout-rules document gives no current densities. Its process specification does (SG13G2 Process Specification, section 2.15), at 105 C only, and the paths are held to those figures, which are stricter than the 85 C ones would be. Every drain strip now has two or three Via1 cuts, the out_n tracks are 1.4 um wide, every track meets its trunk through a full Via2 array, and out, vdda and vss each have two 1.6 um trunks, one at each end of the output rows, so that no single cut or track carries a row's whole current. The out trunks no longer cross the input pair and the tail. The datasheet's layout section lists every path against its figure.

load2 had no dummies, so xload2_d sat at both ends of its row while the xout_n fingers that copy it sit between gates. Dummy fingers at both ends of load2 cost 0.8 to 1.4% of unity-gain frequency and up to 0.5 degrees of phase margin at the four corners, almost all of the change. A dummy order that put the dummies on v2 instead of d2 kept the unity-gain frequency but lost 0.76 degrees of FM margin at ff_cold, the tightest corner, and was not kept. Cm1 and its resistor moved beside xrz1. The core grew from 6,106 to 6,261 um2 (signoff run of signoff/opamp.toml before and after, layout branch of commits d7d5286 to 2879b0d).

## 18. Clock bench started by the transient fallback

At ss_cold, ss_hot and ff_cold the operating point of clock_phases failed gmin stepping and source stepping, and ngspice reached it only through its transient fallback. The sign-off noted that a node could float or be unsettled there. The clock generator's cross-coupled NANDs have one state with the clock input low, and nodesets on every generator node at that state now give the operating point directly or after dynamic gmin stepping at every corner. The phase figures did not move (0.3996 ns of minimum non-overlap at ff_cold before and after, in a scratch configuration holding only that bench).

## 19. Tone fits against a drifting ring

Run A (note 14) gave no fm_tone figure at tt or ff_cold. Two transients of 5 us at tt, ff_cold and ss_cold (extracted op-amp, the bench's stimuli, run outside the sign-off) showed three causes.

At tt the rails and bias are not the cause. By 0.5 us vdda, vcmf and the bias node ib1 were within 0.3, 0.85 and 0.3 mV of their final values, and vddsw within 14 mV, settling with 73 ns to under 0.2 mV by 0.8 us. The filter's own ring is the cause: it starts at 0.65 V beside the 0.50 V tone, and its frequency rises from 10.74 MHz at 0.7 us to 10.81 MHz at 1.8 us while the tone's envelope builds up. With a 5 mV tone the same start-up ring stays at 10.70 MHz and Q 23, as fm_ring reads. One damped sinusoid fitted to the drifting ring takes part of the tone, and the supply response, which rides on the same trajectory, carries an onset ring near 10.95 MHz. From 0.5 us that record left 2.2% of its RMS.

At ff_cold the tone's second harmonic, which the clock folds onto half its rate, is 0.47% of the 569 mV tone (2.7 mV) and about 1% of the supply response. It was left in the residual and took the supply fit's standard error to 0.82%.

The following table gives the figures read at tt from windows of the 5 us records against their last 2.5 us (25.99 dB, 30.89 dB). The residual is the fit's, with the second harmonic below.

| Window (us) | Samples | Gain error (dB) | PSR error (dB) | Supply residual |
|-------------|---------|-----------------|----------------|-----------------|
| 0.5 to 2.2  | 73      | refused         | refused        | 2.17%           |
| 0.7 to 2.2  | 64      | +0.38           | +0.06          | 0.99%           |
| 0.9 to 3.0  | 90      | +0.06           | -0.10          | 1.07%           |
| 1.1 to 3.0  | 81      | +0.01           | -0.09          | 0.99%           |
| 1.3 to 3.0  | 72      | -0.01           | -0.05          | 0.85%           |

The window now opens at 1.1 us and both transients run to 3.0 us. The 81 samples keep the noise gain of the tone below 40 for Q up to 28 and f0 up to 1.5% off 10.7 MHz, where 73 samples reach 53. The fit carries the second harmonic as one more column and refuses a harmonic above 5% of the tone, which a toggling limit cycle would give. The tone-fit tests check both levels over that range at the bench's sample count and fail a record ten samples shorter at Q 28. A ring that drifts as at tt from 0.5 us is accepted by the fit with 0.41 dB of error, and a sustained oscillation beside a decaying ring with 0.19 dB; both stay listed misses of the tests. The step limit stays at 0.5 ns, because at 2 ns the supply response of the 2.2 us records moved by 2.4% while the run took only 2% fewer points.

The following table gives the sign-off figures of the new bench (signoff sim, one corner each, extracted op-amp with merged fingers) with the CPU time of each run.

| Corner  | Gain (dB) | PSR (dB) | vout (mV) | v2/vout | CPU (min) |
|---------|-----------|----------|-----------|---------|-----------|
| tt      | 26.00     | 30.80    | 496.7     | 1.015   | 19.4      |
| ss_cold | refused   | refused  | refused   | refused | 37.2      |
| ss_hot  | 26.55     | 32.39    | 536.2     | 1.029   | 16.9      |
| ff_cold | 27.14     | 25.82    | 569.1     | 1.012   | 21.5      |

The ff_cold figures agree with the last 2.5 us of its 5 us records within 0.01 dB of gain and 0.11 dB of PSR. At ss_cold the fit refuses the supply record, rightly, because its supply response was still growing at the end of 5 us records made outside the sign-off, of which no record was kept. Section 26 gives recorded figures of the same effect. The bench cost 95 minutes of CPU over the four corners at the configuration's reltol of 1e-4 with the default solver, against about 40 for a target of 10 minutes a corner, which this method cannot meet: two records of the 74 samples that Q 28 needs take about 11 minutes at tt even with no start-up at all. The bench now runs at a reltol of 3e-4 with KLU, which took 11.8 minutes at tt, 11.9 at ss_cold and 12.6 at ff_cold and moved the tt figures by -0.02 dB of gain and +0.32 dB of supply rejection (25.98 and 31.12 dB, signoff sim on commit 162e940). At a reltol of 1e-3 the two runs' own integration errors left 3.4% of the supply record unexplained at tt.

## 20. CI time on the merged extraction

With the merged extraction CI still needed more than the 200 minutes of CPU that a two-core machine can give it in two hours, because fm_tone grew to two 3 us records and the ten mismatch samples, the model bench and a planted fault each run the FM ring again. Three changes brought it down, each measured on single runs before it was taken.

The whole-filter transient benches use KLU. At ss_cold the default solver spent 41.5 of 97 s factoring the matrix over the same 8,400 time points and 30,300 iterations that tt needed in 52 s, and with KLU both corners took about 50 s (first 0.5 us of fm_ring). The ring benches and fm_tone run at a reltol of 3e-4 instead of the configuration's 1e-4, a third less time. At tt this moved fm_ring's f0 by +0.01% and Q by -0.15% and fm_tone's supply rejection by +0.32 dB (section 19). A reltol of 1e-3 was tried and set aside: fm_ring's Q moved by +1.2% at ff_cold, am_ring stopped with a time step too small on the supply inductor, and fm_tone's supply record was left 3.4% unexplained. The AM record ends at 58 us instead of 66 us. The bench-length test of the ring fit reads Q within 1% at 50 samples for Q 16 to 28 and f0 1.5% either side, and failed at 38 and 45 samples. am_ring's largest step stays at 5 ns, because at 20 ns the run stopped on the supply inductor.

## 21. Layout builds racing on the kit's temporary file

A clean-clone CI run of commit 85ca7e3 failed the op-amp configuration: the planted fault layout_resistor_via reported that its build had failed, with the kit's PCell library unable to find /tmp/bondpad_code_pre.py. The library writes a preprocessed module under the temporary directory and deletes it once loaded, and the sign-off builds the two planted layout faults at once, each with `make layout`. Run C had passed the same faults by chance. Four KLayout builds of the core started together failed 4 times in 24 with that error, and 24 times in 24 succeeded with a temporary directory of their own. The Makefile now gives KLayout `TMPDIR=build/klayout_tmp` of the tree it builds in.

## 22. Supply pins, tail1 crossings and n-well capacitance

The vdda and vss port labels sat on a 0.8 um and a 1.4 um Metal2 row track. At the 2 mA/um of the SG13G2 Process Specification (section 2.15) these carry 1.6 and 2.8 mA, against the core's 2.84 mA, so a supply landed on the labelled track would have run it up to 1.8 times over. Only the 1.6 um Metal3 trunks are sized for the whole core. Each supply is now labelled on the Metal3 of both its trunks, at the trunk's widest Via2 crossing. Magic reads a Metal3 text (datatype 25) as a port of the Metal3 below it and not of the Metal2 there: the same label moved over the vdda Metal2 track, clear of any Metal3, left the vdda port open in LVS.

tail1 carries 0.32 mA at the ff_cold operating point. In the tail row and the input-pair row it reached its trunk through a single Via2 cut, at 80% of a cut's figure. Its tracks are now 0.7 um wide, which fits two cuts at each crossing. The layout script refuses to build when a tail1 track, crossing or trunk falls below its figure, or when any checked crossing has fewer than two cuts. The unity-gain frequency moved by less than 0.01% and the phase margins by at most 0.03 degrees (signoff run of signoff/opamp.toml before and after, commits fbf1b1d and ba40ff2).

Magic's extraction holds no well-to-substrate capacitance. The kit's nearest figures are those of the isolation box's n-well-to-substrate diode (ddnwpsub) in its ngspice diode library, listed below.

| Term      | Capacitance at 0 V     | Grading coefficient | Built-in potential, V |
|-----------|------------------------|---------------------|-----------------------|
| Area      | 70.13 aF/um²           | 0.3874              | 0.336                 |
| Perimeter | 471.3 aF/um            | 0.2843              | 0.637                 |
| Corners   | 14.4 um at 389.8 aF/um | 0.3029              | 0.51                  |

The following table gives each well's capacitance at its operating point over the four corners, against the wiring of the merged extraction and the devices on the node.

| Node  | Well area, um² | Well perimeter, um | Well capacitance, fF | Other capacitance, fF |
|-------|----------------|--------------------|----------------------|-----------------------|
| v1    | 147.1          | 48.9               | 22.5 to 25.6         | 503 to 519            |
| tail2 | 219.2          | 59.4               | 25.9 to 28.2         | 99 to 103             |
| vrep  | 74.5           | 38.3               | 17.2 to 19.5         | 99                    |

On tail2 and vrep the wells are a fifth to a quarter of what the netlist holds, so they were tried in the op-amp bench. With the kit's diode on the three nodes in a scratch copy of opamp_ac, the unity-gain frequency rose by 0.1 to 0.6%, the FM phase margin fell by 0.3 to 0.7 degrees (59.26 degrees at ff_cold against the specification's 55) and the AM margin by at most 0.23 degrees. Alone at ff_cold, the v1 well lowered the unity-gain frequency by 2.3% and the vrep well raised it by 2.4%, so the sum depends on both estimates. At twice the estimate the ff_cold FM margin read 58.39 degrees. The wells are small against the limits and stay out of the benches.

## 23. Benches started from a settled operating point

Every filter bench used to ramp the supply over 200 ns and wait out the section's power-up ring: fm_ring stepped at 0.7 us, am_ring at 30 us and the settle bench at 0.45 us, and fm_tone carried the ring through its whole record. The benches now start from an operating point at full supply with the clock low, and only powerup.sp keeps the ramp (section 26). The shared file benches/start.spice sets that start. Three ways of finding the point were tried with fm_ring at tt (signoff sim, scratch copies of the bench on the working tree of commit 847612f).

| Start                                             | Operating point                       | Ring at release, nominal | Ring at release, mismatch samples |
|---------------------------------------------------|---------------------------------------|--------------------------|-----------------------------------|
| nodesets on vout, vg1, v2 and vg2 at vcm          | transient fallback, vout 0.51 V high  | not read                 | not run                           |
| .ic on vout, vg1, v2 and vg2 at vcm               | dynamic gmin stepping                 | 25 mV                    | 300 to 800 mV (ten samples)       |
| loops closed through 1 Mohm at time zero only     | dynamic gmin stepping, with rshunt    | 47 mV                    | 44 to 48 mV (three samples)       |

C1 and C2 have no DC path but the swing clamps. With the clock stopped the clamps carry the switch junctions' picoamp leakage, and vout settled 0.51 V above vg1. Holding the integrators with .ic put each op-amp's input a few millivolts off its offset with its output held, so its inner stages sat at their rails at the operating point, and the recovery at release rang the filter by as much as the power-up had. The bench now closes each op-amp's loop through 1 Mohm across C1 and C2 with a behavioural source whose current is zero for any time above zero. The op-amps then start in their linear state with C1 and C2 empty, and what is left is the clock's own start, about 47 mV at tt and 31 mV at ss_cold. KLU could not factor that operating point and fell back on ngspice's transient one, while the default solver found it. With rshunt at 1e14 ohm on every node (17 fA at vcm) KLU finds it by dynamic gmin stepping at every corner. vddsw starts at its running drop, as in clock_phases.

The ring benches no longer need to wait. Supply power is read over the 8 clock periods before the step, two whole cycles of a ring at a quarter of the clock. Over groups of four periods from the start it reads 19.481 to 19.485 mW at tt and falls from 16.38 to 16.29 mW over the first 0.3 us at ss_cold. The settled rings fit with a residual of 16 to 60 uV, against the 0.2 mV that the bench-length test of the ring fit had assumed. With 0.1 mV in the test, 30 samples read Q within 0.66% and f0 within 1.2e-4 for Q 16 to 28 and f0 1.5% either side. On the bench's own records 30 and 50 samples of one ring read Q 23.69 and 23.72 at tt, 25.65 and 25.58 at ff_cold, 22.16 and 22.14 at ss_cold, and 20.37 and 20.37 in AM. fm_ring now steps at 0.25 us and ends at 1.0 us with 30 samples, am_ring steps at 5 us and ends at 25.4 us with 35, and the settle bench steps at 0.15 us. The model bench's own FM ring steps at 50 ns and ends at 0.66 us, because its f0 comparison needs no power window, and its 24 samples read f0 10.684 MHz at tt against 10.6841 MHz from fm_ring's 30.

The settled ring measures another Q than before. At the fit window of the old fm_ring the power-up ring was still about 250 mV at tt, against 50 mV of step ring now, and the section's Q falls with level (section 25). fm_ring at tt read Q 22.88 and f0 10.701 MHz from the ramp and reads 23.58 and 10.684 MHz from the settled start with 20 uA into iref (section 24). The ten mismatch samples read Q 22.81 to 24.26 (signoff run of the filter configuration on commit 5354188), so the Q row of the mismatch run, met before, misses in two samples and stands in the pending list with fm_q.

## 24. Reference current delivered whole

Every bench fed iref from 20 uA beside 1 Mohm to ground, so the pin got 20 uA less 0.92 V over 1 Mohm, 19.08 uA at tt, where the documents ask for 20 uA. The source's shunt is now 1 Gohm in every bench and record, which takes 0.9 nA. The op-amps' currents follow: at the operating point with the clock stopped the section drew 5.308 mA with the 1 Mohm shunt and 5.531 mA with 1 Gohm (scratch operating points at tt, working tree of commit 847612f).

The section stays within its power limit at 20 uA without a design change. fm_ring at tt reads 19.49 mW, and the ten mismatch samples 18.50 to 19.95 mW (signoff run of the filter configuration on commit 5354188). The review had read 20.10 mW with a 1e12 ohm shunt from the supply ramp. That figure did not reproduce: the ramp-started bench with 1 Gohm read 5.94 mA, 19.57 mW, over the last eight clock periods before 0.69 us (scratch run on the working tree of commit 847612f), and the settled bench 19.48 mW. The sample at 19.95 mW leaves 0.25% of margin.

`make iref` runs the FM ring at tt with 18, 20 and 22 uA into the pin (runs/iref.csv, commit 9e8e8a7). The following table gives its figures.

| iref, uA | f0, MHz | Q     | Power, mW |
|----------|---------|-------|-----------|
| 18       | 10.714  | 22.58 | 17.87     |
| 20       | 10.684  | 23.58 | 19.49     |
| 22       | 10.665  | 24.57 | 21.08     |

Q rises by about 0.5 a microampere and f0 falls by about 0.23% each 2 uA, as they do from the slow to the fast corner, where the op-amps are faster too (section 8). The reference current's tolerance therefore enters Q directly: a source held within 1% keeps Q within about 0.1 of its figure at 20 uA.

## 25. Centre frequency and Q against level

The section's centre rises and its Q falls with level. fm_ring with a 500 mV step, which rings at about the rated 0.5 V, reads 10.734 MHz and Q 21.86 at tt against 10.684 MHz and 23.58 with the bench's 50 mV step, and 10.726 MHz and 21.82 against 10.684 MHz and 22.14 at ss_cold. The tone at 10.7 MHz reads 26.26 dB at the rated 25 mV and 27.36 dB at 2.5 mV at tt, with the output phase 18 degrees apart, and 26.61 against 26.75 dB at ss_cold, 14 degrees apart (`make level` on commit 214c66b, runs/level.csv, and `make tone`, runs/tone.csv).

The cause is A2's settling, which changes with the size of its steps. The settle bench with 20, 100 and 500 mV input steps at tt reads A2's end-of-phase error as -0.72%, -0.68% and -0.13%, and A1's as -0.06%, -0.13% and 0.00% (same level record). A2 ends its phase short at small signals, which raises Q and lowers f0 as in section 8. The rated level's large steps drive the output stage's push-pull pair well past its quiescent current, and A2 then completes more of each step. The centre's move of 50 kHz across the tone, against a half bandwidth of about 230 kHz, accounts for about 12 of the 18 degrees at tt. Nothing in the ring fit or the bench depends on level, so the figures at the bench's 50 mV stand for small signals, and the datasheet gives the rated-level figures beside them. No row is held on the difference.

## 26. Power-up, and the tone at the rated level

powerup.sp keeps the supply ramp. Every source rises over 200 ns with the clock already running, and the post script fits the ring left from 0.6 us. At 1.5 us the ring reads 76 mV at tt and 77 mV at ss_cold and decays at the filter's own pole (Q 23.4 and 22.0), so the section comes out of its start without a limit cycle. The own row powerup_ring holds it below a fifth of the rated output there. `make powerup` runs the same bench to 7 us at every corner and reads the time from the start of the ramp until vout stays within 1 mV of its level over the last eleven ring cycles: 4.41 us at tt, 4.34 us at ss_cold, 4.22 us at ss_hot and 4.94 us at ff_cold, where Q is highest (runs/powerup.csv, commit eb82e51).

The tone bench was meant to read its figures quickly once it started settled. It does not, for two reasons found in 6 us records of the bench from the settled start at the four corners (scratch copy with 6 us records and the .ic start of section 23, working tree of commit 847612f):

- At the rated level the tone's own onset settles over several microseconds. The fitted ring starts about 108 kHz above its final frequency at tt and the offset decays with a time constant near 1.15 us, so the gain read from 1.9 us windows rises from 26.03 dB (window from 0.5 us) through 26.15 dB (1.1 us) to 26.30 dB (from 4 us). The same drift at ss_cold and ff_cold moves the readings by 0.28 and 0.1 dB.
- With the rated tone present, the supply response carries the ripple mixed with the tone's square. Because the tone sits exactly at a quarter of the clock, that product folds onto 2 f0 - f(ripple), which is the ripple's own frequency here, and its size depends on the ripple's phase against the tone. At ss_cold the supply response read 6.46 mV at 2.6 us with the ripple in phase with the tone, 5.81 mV with it 90 degrees on, and 5.66 mV with no tone. With the ripple moved to 10.75 MHz the folded part appeared at 10.65 MHz, 2.4 mV beside 4.1 mV at the ripple. In phase, the response at ss_cold keeps growing through 6 us (4.5 mV at 1.1 us, 8.2 mV at 5.6 us) with a time constant near 2 us.

The tone fit therefore checks every reading with a second fit two ring time constants later and refuses one that moves by more than 0.1 dB (the tone-fit tests give the rule). With records of 3 us that check refused every figure at every corner of the 6 us records, and truncating them showed 188 samples from a start at 1.1 us, 5.5 us in all, to be the shortest record that served gain and A2 swing at every corner and supply rejection at tt, ss_hot and ff_cold. The bench now runs 5.5 us records from the settled start. The following table gives what `make tone` read with them (runs/tone.csv, commit 9e8e8a7), with each corner's CPU time for the two records.

| Corner  | Gain, dB | Supply rejection, dB                         | A2 swing | vout, mV | CPU, min |
|---------|----------|----------------------------------------------|----------|----------|----------|
| tt      | 26.26    | refused: the later supply fit does not decay | 1.019    | 512      | 25.0     |
| ss_cold | 26.61    | refused: noise gain 135                      | 1.028    | 529      | 26.1     |
| ss_hot  | 26.32    | refused: later window, noise gain 81         | 1.030    | 521      | 24.1     |
| ff_cold | 26.82    | 25.23                                        | 1.016    | 549      | 26.9     |

With the settled start of section 23 the supply response read worse than the 6 us records of the .ic start had promised, and only ff_cold gave a supply rejection. At ss_hot the same bench to 6 us reads 32.29 dB and the 5.5 us gain, 26.320 dB, within 0.001 dB (`make tone-long`, runs/tone_long.csv and runs/tone_windows.csv). Two runs of 5.5 us at four corners took about 100 minutes of CPU, past the sign-off's whole budget, so fm_tone runs in `make tone` instead of the sign-off, and its three rows stand in the pending list with that record's figures. Supply rejection at the rated level, where a ripple coherent with the tone meets its slowest settling, needs either records several times longer at the cold and typical corners or a bench that separates the folded term from the ripple's own, and is left open.

## 27. CI time after the settled start

On a slower machine a clean clone of the merged extraction's last landing took 308.9 minutes of CPU on 8 cores, and 134 minutes of wall time pinned to two cores, past the landing's 120 (Sign-off and simulator notes, section 8). The settled start cut the ring records to what their fits need, and the tone bench left the sign-off. The following table gives the simulated time of each bench at one corner before and after.

| Bench     | Before                | After                                      |
|-----------|-----------------------|--------------------------------------------|
| fm_ring   | 2.2 us                | 1.0 us                                     |
| model     | FM ring of 2.2 us     | FM ring of 0.66 us                         |
| am_ring   | 58 us                 | 25.4 us                                    |
| settle    | 1.05 us               | 0.75 us                                    |
| fm_tone   | two records of 3 us   | not in the sign-off (two of 5.5 us in make tone) |
| powerup   | none                  | 1.5 us at tt and ss_cold                   |

fm_ring took 132 to 141 s of CPU at tt (runs/iref.csv). Run E, `.ci/run` on a clean clone of commit 10deb33, took 19.5 minutes of wall time and 95.9 minutes of CPU on 8 cores with record runs beside it (runs/ci_10deb33.txt). Run F, on a clean clone of commit 8c364f4 with the same benches pinned to two cores, took 48.5 minutes of wall time and 93.2 minutes of CPU (runs/ci_8c364f4.txt). A machine half as fast would need about 97 minutes pinned so, inside the landing's 120.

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

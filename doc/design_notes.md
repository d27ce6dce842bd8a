# Purif design notes

Each design failure met while building the filter is kept here with its cause and its fix. Figures are from the schematic view unless a note says otherwise.

## 1. Limit cycle of the whole filter in FM

The first whole-filter fm_ring run at tt did not ring down. Both integrator outputs grew from the input step into a rail-to-rail oscillation near f0, and the ring fit rejected the record because its pole did not decay. Runs started from the operating point and from a plain DC start both grew, and so did a run with A2 held in reset, so the start state was not the cause.

The cause was the op-amp's real bandwidth. Its dominant line is gm1/Cm1, and with the input pair at 1.25 mS and Cm1 at 1.18 pF it crossed 0 dB at only 157 MHz. The opamp_ac bench still read a unity-gain frequency near 300 MHz, because the feedforward path holds the gain flat from about 60 to 250 MHz and moves the 0 dB crossing out along that shelf. In the integrator (feedback factor near 0.27, about 2 pF of load) the closed-loop time constant came to about 4.8 ns, which leaves an 11% settling error in a 10 ns phase. The residue lags, so it adds negative damping that outweighs the small damping of a Q of 20, and the loop grows from any state.

The fix was to shrink the Miller capacitors. Cm1 became 0.66 pF and Cm2 0.54 pF, with the zero resistors raised to 1.2 and 1.6 kohm. A closed-loop step test of A1 with its integrator capacitors, run as a scratch deck outside the project's benches at tt, then settled to within 0.5% at 10 ns, against 11% before. opamp_ac at tt now reads 314 MHz and 75.6 degrees in FM and 56.6 degrees in AM. Because the 0 dB crossing alone can hide a low dominant line, the datasheet quotes both.

## 2. Ring fit started at the wrong time

The ring post script found the input step as the largest jump of the filter's input node between successive points. That node sits behind the 330 ohm source and carries the sampling kicks of Cin, and one kick of 29 mV during the supply ramp (at 0.45 us) was larger than any single-point jump of the 50 mV step. The fit window then opened before the step. The ring benches now write the step source's own voltage (vins less vcms), which moves only at the step.

## 3. AM phase margin against FM phase margin

Each Miller loop has a fixed rppd zero resistor, while 1/gm of the stages rises about eight times when the range cuts the bias to one eighth. A resistor that places the zero well in FM is too small in AM, and a larger one moves the FM crossing onto the feedforward shelf, where the FM phase margin collapses. The present sizes meet 55 degrees in both modes at tt, ss_cold and ss_hot, but AM reads 53.7 degrees at ff_cold (opamp_ac, schematic). The intended fix is a zero resistor that tracks 1/gm, a triode sg13_hv device biased from the op-amp's own bias. Until then the row stands on the pending list at that corner.

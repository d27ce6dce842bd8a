.. ============================================================================
.. design_review.rst  Findings against the Purif plan
.. ============================================================================

==========================
Purif plan review findings
==========================

1. Scope
========

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements and the plan. They worked concrete cases by hand and
reported only faults they could show. A second reading of the plan added
cases S1 to S3 after the first cut had started. The table below gives each
failing case, its severity, the fix taken and the test or run that covers it.

2. Findings
===========

The findings are listed in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - high
     - Damping built as a delayed inverting branch cannot be made
       single-ended and stray-insensitive. Built delay-free, the first
       capacitor set gave 10.21 MHz (-4.6%) and 434 kHz.
     - Delay-free damping, D(z) = (1+Kd)z² - (2+Kd-K1K2)z + 1, with
       K1K2 = 2 + Kd exactly in whole units.
     - fm_ring and am_ring at every corner (rows main_tt, fm_f0, am_f0)
   * - R2
     - high
     - The op-amp's own PSRR at f0 is about fu/f0 because Cm1 holds v1 to
       vout while the PMOS devices follow the rail. At 20 dB centre gain the
       filter rejection came to 11 to 13 dB.
     - Op-amps and bias on vdda behind an rppd and cap_cmim filter, centre
       gain 26 dB. The cascode return of Cm1 is not used because the
       op-amp's Miller loops are fixed as RC loops.
     - fm_tone psr_db (row fm_psr), opamp_ac psrr_f0_db
   * - R3
     - high
     - Switch channel charge follows the driver rail and reaches A1 only
       13 to 17 dB below the signal, and was never summed with the op-amp
       term.
     - Half-size antiphase dummies at every switch end on vcm or a virtual
       ground, drivers on the filtered rail vddsw, Ron·C at most 0.4 ns.
     - fm_tone psr_db, and ``make psr-paths`` (drivers on a separate
       supply, each path's share recorded)
   * - R4
     - high
     - At 250 MHz in the slow corners, settling alone moves f0 by 1.1% and
       the total reaches 1.64 to 1.88%.
     - Op-amp unity-gain target 400 MHz at tt and 330 MHz in the slow
       corners, 25 fF unit so that each op-amp sees about 2 pF.
     - opamp_ac ugf_fm_mhz at ss_cold and ss_hot (row opamp_ugf), fm_ring at
       every corner
   * - R5
     - medium
     - A linear predictor without a constant term reads 2 mV of offset on
       v1 as Q 12 and f0 -1.4%.
     - Predictor x[n] = a1·x[n-1] + a2·x[n-2] + c, fitted after the step.
     - tests/test_ringfit.py (offset and drifting baseline)
   * - R6
     - medium
     - A tens-of-pF vcm decoupler kicked through the 100 ohm source has not
       settled by the end of a phase and moves f0 by 0.3 to 0.7%.
     - Switch references take the vcm pin with 10 pF on chip, the op-amp
       inputs take it through 12.5 kohm and 4 pF.
     - fm_ring through the bench's 100 ohm vcm source (row main_tt)
   * - R7
     - medium
     - At 3.6 V the rail-to-rail gates see 9% over the kit's 3.3 V rating,
       and minimum-length devices fall outside its length condition.
     - Rail-to-rail gates at L of at least 0.6 um (NMOS) and 0.5 um (PMOS).
       The stress is stated in the datasheet. No regulator is added.
     - fm_ring vgs_peak_v at ff_cold
   * - R8
     - medium
     - 1.3 mA an op-amp does not buy the bandwidth, and switch gates add
       about 0.4 mA of clock drive.
     - Op-amp current up to 1.8 mA, FM total budget 13.6 mW.
     - fm_ring power_mw (row fm_power), am_ring power_mw (stretch am_power)
   * - R9
     - low
     - Q was written as (π/2)/(-ln r), off by two, and |N(j)| = 1 would have
       made Cin 40% too large.
     - Q = θ/(-2 ln r), |N(j)| = √2 for a switched Cin.
     - fm_ring q (row fm_q), fm_tone gain_db
   * - R10
     - low
     - kT/C gives about 55 dB of dynamic range against the 60 dB stretch,
       and 3.5 times the capacitance would break the power row.
     - None. The stretch row stays printed with the model's figure.
     - model dr_db (stretch fm_dr), not built yet
   * - S1
     - high
     - With Cf 26, C2 16 and Cb 32 units, A2 swings 1.41 times as far as A1
       at f0, beyond the planned swing and slew, and the settling budget
       reaches 1.55%.
     - Cf 36, C2 18, Cb 26 units. K1K2 stays 2.08 and A2 swings 1.02 times
       A1.
     - fm_tone at a 25 mV input at every corner: own rows fm_gain
       (gain_db) and a2_swing (v2_ratio), and fm_ring for f0
   * - S2
     - high
     - The op-amp rows that must hold on the extracted op-amp can pass on
       the schematic, and no configuration asks for DRC or LVS.
     - An analog configuration for purif_opamp holding the three op-amp rows
       on the netlist extracted in that run, once the core is drawn. Until
       then the rows are judged on the schematic only.
     - pending (opamp_layout), not built yet
   * - S3
     - medium
     - Two cascaded sections at 26 dB each overdrive the second input by
       twenty times, leaving about 29 dB of dynamic range.
     - Cin per section, with a one-unit Cin planned for the second section,
       and levels, noise and supply rejection budgeted for the cascade.
     - pending (cascade), not built yet

3. Checked and found sound
==========================

Both Miller loops invert through stages two and three and the feedforward
sign matches. Headroom at ss_cold with body effect, the push-pull quiescent
current from replica ratios, capacitor mismatch with separate unit instances,
finite-gain error, AM settling and slew at one eighth of the current, leakage
at 85 C over an AM phase, start-up of the output stage and of the externally
fed bias, and the input through 330 ohm were worked by hand and found sound.

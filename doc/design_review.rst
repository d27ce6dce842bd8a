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
       inputs take it through 1.25 kohm and 40 pF.
     - fm_ring through the bench's 100 ohm vcm source (row main_tt); the
       model carries the pin's kick (tests/test_model.py, a 40 pF decoupler
       moves f0 by -0.17%, the 10 pF one by less than 0.001%)
   * - R7
     - medium
     - At 3.6 V the rail-to-rail gates see 9% over the kit's 3.3 V rating,
       and minimum-length devices fall outside its length condition.
     - Rail-to-rail gates at L of at least 0.6 um (NMOS) and 0.5 um (PMOS).
       The vddsw drop keeps the highest gate voltage near 3.5 V at ff_cold,
       which the datasheet states. No regulator is added.
     - fm_ring vgs_peak_v at ff_cold (runs/figures_purif_*.csv)
   * - R8
     - medium
     - 1.3 mA an op-amp does not buy the bandwidth, and switch gates add
       about 0.4 mA of clock drive.
     - Output stage at 2 mA a device, which the settling needed. FM power
       is 19.4 mW at tt against the 20 mW limit, and the 1.5 mW AM stretch
       is missed.
     - fm_ring power_mw (rows fm_power and fm_power_mismatch), am_ring
       power_mw (stretch am_power)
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
     - model dr_db (stretch fm_dr): 47.8 to 48.8 dB over the corners in the
       filter's sign-off run of commit 5354188, kT/C and an estimate of the
       op-amp's noise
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
       on the netlist extracted in that run, with DRC and LVS.
     - signoff/opamp.toml (opamp_ac on the extracted core at every corner,
       drc, lvs), and the op-amp's layout key in signoff/purif.toml
   * - S3
     - medium
     - Two cascaded sections at 26 dB each overdrive the second input by
       twenty times, leaving about 29 dB of dynamic range.
     - Cin per section, with a one-unit Cin for the second section, and
       levels, noise and supply rejection budgeted for the cascade by the
       model. Two sections on transistors are not built yet (G13).
     - purif/cascade.py, tests/test_cascade.py, runs/model_cascade.csv

3. Review of the first cut
==========================

The first whole-filter cut met every row at tt on the schematic and missed
the slow corners. It was reviewed with scratch benches at tt and ss_hot
(per-phase probes, a closed-loop settling bench of A1, operating points).
The findings and what covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - F1
     - high
     - Q 62 at ss_hot and 27 at ss_cold. A2 still moves when x1 is
       released, and through Cf it drags x1 off vcm (12 mV per volt of v1
       at ss_hot), which cancels most of the 2-unit damping.
     - Six reset switches on x1, a faster A2, vcm decoupling kept at 10 pF.
     - settle bench rows x1_release_v1 and x1_release_v2, fm_ring q
       (fm_q) at every corner
   * - F2
     - high
     - f0 10.244 MHz at ss_hot. A1 ends its phase 3% short with one time
       constant set by gm1/Cm1.
     - Cm1 from 0.73 to 0.6 pF and a 60 um input pair. The AM phase
       margin comes back from triode zero resistors that follow 1/gm,
       each with its own gate generator.
     - settle bench row a1_settling, fm_ring f0 (fm_f0) at every corner
   * - F3
     - medium
     - A +0.75% tail with a 43 ns time constant after every A1 step, from
       vcmf (12.5 kohm, 4 pF) kicked by the op-amp inputs.
     - vcmf is 1.25 kohm into 40 pF. A direct tie to the pin was tried and
       was worse (design notes, section 8).
     - settle bench rows a1_settling and a2_settling
   * - F4
     - high
     - fm_tone read 0.4 dB of supply rejection at ss_hot from an undecayed
       start-up ring, and printed it instead of failing.
     - The tone fit carries the filter's own ring and fails on its
       residual. Both tones stay at 10.7 MHz in two records.
     - tests/test_tonefit.py (ring beside the tone, f0 1.5% off), fm_tone
       at every corner
   * - F5
     - high
     - 19.86 mW at tt and up to 20.56 mW over the ten mismatch samples.
     - The replica sits below the zero-resistor gate, which trims the
       output-stage current. With 20 uA delivered into iref (H1) tt reads
       19.49 mW and the ten mismatch samples 18.50 to 19.95 mW (filter
       sign-off run of commit 5354188).
     - fm_power, own row fm_power_mismatch on the ten samples
   * - F6
     - medium
     - AM phase margin 55.7 degrees at ff_cold on the schematic.
     - Triode zero resistors that follow 1/gm.
     - opamp_ac pm_am in both configurations, on the extracted core
   * - F7
     - low
     - opamp_ac supplied the op-amp at vdd - 0.3 V, where the filter's
       vdda sits 0.42 to 0.46 V down at the slow corners.
     - Both op-amp benches feed vdda through the filter's rppd bars and
       capacitors with the second op-amp drawing its share.
     - opamp_ac (vdda_v), opamp_core.sp
   * - F8
     - high
     - CI took 49 to 59 minutes and one fm_ring run did not finish.
     - Shorter ring and tone records, chosen from tests on synthetic
       records of the benches' sample counts. The drawn core later slowed
       CI to 79 to 87 minutes, which G9 mends.
     - tests/test_ringfit.py, tests/test_tonefit.py, the CI time in the
       README
   * - F9
     - low
     - Stale figures: the clock driver comment, the next-stage vddsw
       resistor, the clock_phases supply.
     - Mended. clock_phases takes vddsw through the filter's own rppd and
       loads each phase with the filter's switch count.
     - clock_phases rows at every corner
   * - F10
     - medium
     - Q 21.5 at tt and 23.2 at ff_cold against 20.41 from the ratios.
     - The settle bench showed a slow tail of the feedforward doublet.
       Cm2 at 0.38 pF balances it at tt (Q 22.8), but the balance moves
       with the corner and Q reads 25.8 at ff_cold. Listed in the pending
       list after three attempts.
     - fm_q at every corner, settle rows

4. Review of the revision
=========================

The revised plan was read by one reviewer who worked cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - V1
     - high
     - Moving output-stage current into stage 1 buys no settling and
       loses AM phase margin into 2 pF.
     - The output stage keeps 2 mA. Settling comes from Cm1 and the input
       pair, the phase margin from the zero resistors.
     - opamp_ac at ff_cold, settle at ss_hot
   * - V2
     - high
     - A triode zero resistor on v1 needs a gate above vdda (NMOS) or near
       0.05 V with its well at vdda (PMOS).
     - A PMOS triode device in its own well tied to v1, gated from a PMOS
       diode in its own well below the v1 replica. The second loop uses an
       NMOS triode device on v2 gated one VGS above a v2 replica.
     - own rows zero1_sink_fm, zero1_sink_am, zero2_source_fm and
       zero2_source_am (opamp_ac operating points at every corner)
   * - V3
     - high
     - Two tones at two frequencies in one record bias psr_db by the
       filter's own response.
     - Both tones at 10.7 MHz in two records, each fitted with the ring.
     - tests/test_tonefit.py, fm_tone
   * - V4
     - medium
     - out_p keeps 0.14 V at vout 2.0 V and 0.02 V with A2 at its swing
       limit at ss_hot.
     - vdda filter at 68 ohm into 670 pF, which keeps its 3.5 MHz pole and
       drops 0.39 V instead of 0.44 V. out_p's margin at vcm + 0.6 V is
       printed from an operating point at every corner.
     - own row outp_headroom (opamp_ac outp_margin_v, at least 0.1 V)
   * - V5
     - medium
     - 50 pF of vcm decoupling is still moving at release and lowers f0 by
       about 0.36%.
     - vcm decoupling stays at 10 pF.
     - settle rows x1_release_v1 and x1_release_v2

5. Review of the drawn core and the model
=========================================

The landed design, with its drawn op-amp core and the model, was read by four
reviewers side by side: the transistor design with short probes of the settle
deck, the drawn core with its extraction, the model against a z-domain
reference of the capacitor units, and the documents as an integrator would
read them. Findings G1 to G6 and G13 concern Q and the model and stay open for
the next revision of the design. Their rows name what covers them today.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - G1
     - high
     - Q reads 25.8 at ff_cold and 22.8 at tt against 20.4 from the units.
       The switches return their charge to the vcm pin while the op-amps
       take vcmf, which lags the pin by about 73 degrees at f0, and the
       difference at release cancels part of Cq's damping.
     - Open. One reference with little in-band movement for the op-amps and
       switches, Q within 20 ± 10% with a 1 ohm and a 100 ohm vcm source.
     - fm_q at every corner and fm_q_mismatch (both pending); a row on
       fm_ring with a 1 ohm vcm source comes with the Q revision
   * - G2
     - high
     - Cf samples v2 while A2 still lacks 0.32 to 0.44% of its step at
       ff_cold.
     - Open. A2 settles before Cf samples it.
     - settle a2_error_pct (row a2_settling, pending)
   * - G3
     - high
     - The settle bench reads residues and the x1 release against the vcm
       pin, not vcmf, and steps before vcmf has settled.
     - Open. Measure against vcmf once it has settled. The settle bench now
       starts settled and steps at 0.15 us, but still reads the vcm pin.
     - settle rows (pending); the Q revision moves them onto vcmf
   * - G4
     - high
     - The model reads Q 20.4 to 20.6 at every corner against the ring's 21.7
       to 25.8, and its f0 agreement holds for the wrong reason.
     - Open. Model the vcm network, the step carried into the next sample,
       the x1 release and the clamps from block simulations, and print Q.
     - model bench (model_f0, pending at ff_cold)
   * - G5
     - medium
     - Model tests compare farads at pytest's default absolute tolerance, so
       several checks are empty.
     - Capacitances are compared in fF against the kit's unit and edge
       figures, and charges, variances and noise at abs=0, so that a factor
       of 2 fails. The known answers for the noise sum, A1's loss share,
       the finite-gain closed form and the dynamic range come with the Q
       revision's model.
     - tests/test_model.py (six changes to a copy of the model that no test
       caught before now fail)
   * - G6
     - medium
     - The model applies FM supply rejection to AM.
     - Open. AM figures at 455 kHz with AM bias come with the Q revision's
       model. The datasheet marks the AM supply rejection as an FM figure.
     - model records (not yet)
   * - G7
     - high
     - The output stage's 2 mA reached each Metal2 track through one Via1 a
       strip and each Metal3 trunk through one Via2 cut.
     - Via arrays at every crossing, 1.4 um out_n tracks, two 1.6 um trunks
       for out, vdda and vss, all held to the kit's process specification
       at 105 C.
     - the datasheet's layout table, read back from the GDS
   * - G8
     - medium
     - load2 had no dummies, the out trunks crossed the input pair and tail,
       and an unpaired input pair would pass LVS.
     - Dummies at both ends of load2, out trunks at the ends of the output
       rows, and an own measurement of the gate-centroid offset of the input
       pair, load1 and load2 on the GDS.
     - rows pair_centroid, load1_centroid and load2_centroid in
       signoff/opamp.toml, fault pair_unpaired, tests/test_centroid.py
   * - G9
     - medium
     - The per-finger extraction made every filter bench two to three times
       slower than the schematic and CI 79 to 87 minutes long.
     - Sign-off on an extraction with parallel fingers merged with m, the
       bias and replica devices kept finger by finger. Open loop equal to
       the fifth digit, mismatch spread at least as wide.
     - make merge-check (runs/merge_open_loop.csv, runs/merge_spread.csv,
       runs/merge_ring.csv), CI time in the README
   * - G10
     - medium
     - The wide-metal measurement subtracted the wide shapes, so landing pads
       cut the narrow line and nothing was examined.
     - Measured against the merged metal, and a measurement that examines no
       gap fails.
     - tests/test_kitrules.py (padded case, comparison with the kit's deck),
       row wide_space
   * - G11
     - medium
     - A 'tool:' row blamed floating extraction nodes for the AM margin at
       ss_cold. The nodes are the rppd bodies, tied off on purpose.
     - Row removed, rshunt dropped after the case did not reproduce.
     - design notes, section 11; opamp_pm_am at every corner
   * - G12
     - medium
     - fm_psr, fm_gain and a2_swing had no figure at tt and ff_cold.
     - A fit that carries the tone's folded second harmonic, tested for Q
       from 16 to 28 and f0 up to 1.5% off, and since H3 a second fit that
       checks each reading. The figures that records of 3 us gave at tt,
       ss_hot and ff_cold moved by up to 0.3 dB with the window start. The
       bench now runs 5.5 us records outside the sign-off (H2).
     - ``make tone`` (runs/tone.csv), the pending rows, tests/test_tonefit.py,
       design notes sections 19 and 26
   * - G13
     - medium
     - The bench's next-section stand-in draws less in-band current from the
       shared vcm pin than a real second section.
     - Open. Two sections on transistors sharing vcm, clock, supply and
       bias, as a recorded run of the Q revision.
     - nothing yet; every ring bench keeps the next-section load
   * - G14
     - low
     - The output pin was v1 while every table said vout, value tables gave
       no word on their netlist column, several figures had no record, stale
       figures and repeated bench text, and no integration data.
     - Mended. One pin name, records for every figure, one vdda file and one
       crossing loop, and the README's integration section.
     - reading the files; make pins (runs/pins.csv)

6. Review of the merged extraction and the tone bench
====================================================

Two reviewers read the landed design with its merged extraction side by side:
the drawn core, and the measurement code with the documents. Six runs of the
project's benches at one corner each, with one stimulus changed, checked the
findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - H1
     - high
     - Every bench fed iref from 20 uA beside 1 Mohm to ground, so the pin
       got 19.08 uA at tt where the documents ask for 20 uA.
     - Every bench feeds 20 uA beside 1 Gohm, 0.9 nA short. Power stays
       within 20 mW at tt and in every mismatch sample without a design
       change (design notes, section 24).
     - fm_power and fm_power_mismatch at 20 uA, ``make iref``
       (runs/iref.csv)
   * - H2
     - high
     - fm_tone refused ss_cold because the supply ramp left a start-up ring
       at f0 that the two runs with opposite ripple did not cancel.
     - Every bench but powerup.sp starts from a settled operating point.
       From there the tone's own onset at the rated level still settles
       over microseconds, and at ss_cold the supply response with the rated
       tone present keeps growing through 6 us (design notes, section 26).
       The guarded fit needs 5.5 us records, which the sign-off's CPU time
       cannot carry, so fm_tone runs in a record outside CI and its three
       rows stay pending.
     - ``make tone`` (runs/tone.csv), the pending rows fm_psr, fm_gain and
       a2_swing; powerup_ring for the power-up itself
   * - H3
     - medium
     - The tone fit refused only what white noise explains, and a drifting
       ring biased readings by up to 0.12 dB unseen.
     - A second fit two ring time constants later must agree within 0.1 dB
       (0.66 degrees for the phase). The listed misses are strict.
     - tests/test_tonefit.py (drifting rings at twelve phases at the signal
       and supply levels), tests/test_posts.py
   * - H4
     - low
     - The centre moves with level, and the output phase with it.
     - Recorded at the rated level and 20 dB below at tt and ss_cold. The
       cause is A2's settling, which shortens with the step at the rated
       level (design notes, section 25). No row.
     - ``make level`` (runs/level.csv), ``make tone``
   * - H5
     - low
     - The supply labels sat on Metal2 tracks sized below the core's
       current, tail1 crossed through single cuts, and the n-well
       capacitance was missing from the extraction.
     - Labels on both Metal3 trunks of each supply, tail1 through two cuts
       at each crossing on 0.7 um tracks, the wells estimated and shown
       small against the limits (design notes, section 22).
     - signoff/opamp.toml (lvs), the layout script's current checks, the
       datasheet's layout table
   * - H6
     - low
     - Figures without a record or wrong in the documents and comments.
     - Mended: the pending figures, the unrecorded ss_cold 5 us figures
       (removed, and the tone records of every corner now in runs/tone.csv),
       one figure for the reltol shift, vout's level from the records, the
       kit libraries in the include list, the vdda current density, and a
       record of each CI time the documents quote.
     - reading the files; runs/ci_*.txt

7. Checked and found sound
==========================

Both Miller loops invert through stages two and three and the feedforward
sign matches. Headroom at ss_cold with body effect, the push-pull quiescent
current from replica ratios, capacitor mismatch with separate unit instances,
finite-gain error, AM settling and slew at one eighth of the current, leakage
at 85 C over an AM phase, start-up of the output stage and of the externally
fed bias, and the input through 330 ohm were worked by hand and found sound.

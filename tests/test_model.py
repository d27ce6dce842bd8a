# =============================================================================
# test_model.py  Biquad model against closed forms
# =============================================================================
import importlib.util
import math
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from purif import model

ROOT = Path(__file__).resolve().parent.parent
UNIT = 25e-15
FS = 42.8e6
FEMTO = 1e15

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def plan_caps(**strays):
    return model.Capacitors(c1=25 * UNIT, cq=2 * UNIT, cf=36 * UNIT, c2=18 * UNIT,
                            cb=26 * UNIT, cin=28 * UNIT, **strays)


def ideal(caps=None, **opamp):
    return model.Section(caps or plan_caps(), model.OpAmp(**opamp), model.Timing(FS, 10.7e-9))


def kit_unit_ff(w_um, l_um):
    """cap_cmim at 1.5 fF/um2 and 40 aF/um of edge, kept apart from the model's constants."""
    return 1.5 * w_um * l_um + 0.04 * 2 * (w_um + l_um)


def roots_figures(coefficients):
    """f0 and Q of the upper root of a z-domain polynomial, as the ring fit reads them."""
    roots = np.roots(coefficients)
    upper = roots[np.argmax(roots.imag)]
    angle, log_radius = np.angle(upper), math.log(abs(upper))
    return angle * FS / (2 * math.pi), math.hypot(angle, log_radius) / (-2 * log_radius)


# -----------------------------------------------------------------------------
# Ideal op-amp
# -----------------------------------------------------------------------------
def test_ideal_section_sits_at_a_quarter_of_the_clock():
    found = model.figures(ideal())
    assert found.f0 == pytest.approx(FS / 4, rel=1e-12)


def test_ideal_q_is_set_by_the_damping_ratio():
    kd = 2 / 25
    log_radius = -0.5 * math.log(1 + kd)
    expected = math.hypot(math.pi / 2, log_radius) / (-2 * log_radius)
    assert model.figures(ideal()).q == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(20.416, abs=0.001)


def test_ideal_centre_gain_is_root_two_kin_over_kd():
    expected = 20 * math.log10(math.sqrt(2) * (28 / 25) / (2 / 25))
    assert model.figures(ideal()).gain_db == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(25.93, abs=0.01)


def test_ideal_denominator_matches_the_plan():
    caps = plan_caps()
    space = model.state_space(ideal(caps))
    expected = np.roots([1 + caps.kd, -(2 + caps.kd - caps.k1 * caps.k2), 1])
    assert sorted(np.linalg.eigvals(space.a), key=lambda r: r.imag) == pytest.approx(
        sorted(expected, key=lambda r: r.imag), abs=1e-12)


def test_strays_on_the_summing_nodes_do_not_move_an_ideal_section():
    stray = model.figures(ideal(plan_caps(g1=40e-15, x1=100e-15, g2=40e-15, x2=60e-15)))
    assert stray.f0 == pytest.approx(FS / 4, rel=1e-12)
    assert stray.q == pytest.approx(model.figures(ideal()).q, rel=1e-12)


# -----------------------------------------------------------------------------
# A known loss in one integrator
# -----------------------------------------------------------------------------
# A2 left short by a share r of its step: Cf samples v2 short by r, and the
# charge that x2 takes away at release leaves the held state short by
# (1 - beta2) r. The denominator becomes
#   (1 + Kd) z^2 - (2 + Kd - K1 K2 (1 - r)) z + 1 + K1 K2 beta2 r
@pytest.mark.parametrize("short", [0.002, 0.01, -0.005])
def test_a2_residue_moves_f0_and_q_as_derived(short):
    caps = plan_caps()
    section = replace(ideal(caps), tails=(0.0, short))
    found = model.figures(section)
    k = caps.k1 * caps.k2
    f0, q = roots_figures([1 + caps.kd, -(2 + caps.kd - k * (1 - short)),
                           1 + k * caps.beta2 * short])
    assert found.f0 == pytest.approx(f0, rel=1e-10)
    assert found.q == pytest.approx(q, rel=1e-9)


def test_a2_residue_sensitivities_to_first_order():
    caps = plan_caps()
    short = 1e-4
    base = model.figures(ideal(caps))
    found = model.figures(replace(ideal(caps), tails=(0.0, short)))
    k = caps.k1 * caps.k2
    f0_slope = (found.f0 / base.f0 - 1) / short
    q_slope = (found.q / base.q - 1) / short
    assert f0_slope == pytest.approx(-k / (math.pi * math.sqrt(1 + caps.kd)), rel=0.01)
    assert f0_slope == pytest.approx(-0.637, abs=0.005)
    # The radius term and the angle's own fall, both in Q
    expected = k * caps.beta2 / math.log(1 + caps.kd) - k / (math.pi * math.sqrt(1 + caps.kd))
    assert q_slope == pytest.approx(expected, rel=0.01)


def test_a1_residue_lowers_f0_too():
    section = replace(ideal(), tails=(0.01, 0.0))
    assert model.figures(section).f0 < FS / 4 * (1 - 0.003)


def test_finite_gain_lowers_f0_and_q():
    found = model.figures(ideal(gain=10 ** (70 / 20)))
    base = model.figures(ideal())
    assert found.f0 < base.f0
    assert found.q < base.q
    # Loss of about 2 (1 + sum K) / A0 added to Kd, -3% of Q at 70 dB
    assert found.q / base.q - 1 == pytest.approx(-0.03, abs=0.015)


def test_single_pole_residue_is_exponential():
    section = ideal(ugf=300e6, gain=1e9)
    beta = 0.3
    expected = math.exp(-2 * math.pi * 300e6 * beta * 10.7e-9)
    assert model.residue(section, beta, 0.0) == pytest.approx(expected, rel=1e-6)


# -----------------------------------------------------------------------------
# Slew
# -----------------------------------------------------------------------------
def test_small_step_settles_linearly_and_large_step_slews():
    section = ideal(ugf=300e6, gain=1e9, slew=400e6)
    beta = 0.3
    linear = model.residue(section, beta, 0.0)
    small = model.settle(section, beta, 0.0, 0.0, 0.01)
    assert small == pytest.approx(0.01 * (1 - linear), rel=1e-9)
    closing = 2 * math.pi * 300e6 * (beta + 1e-9)
    knee = 400e6 / closing
    slewing = (3.0 - knee) / 400e6
    middle = model.settle(section, beta, 0.0, 0.0, 3.0)
    assert middle == pytest.approx(3.0 - knee * math.exp(-closing * (10.7e-9 - slewing)),
                                   rel=1e-9)
    assert model.settle(section, beta, 0.0, 0.0, -10.0) == pytest.approx(-400e6 * 10.7e-9,
                                                                         rel=1e-9)


def test_slew_only_adds_intermodulation():
    clean = model.intermodulation_dbc(ideal(), FS / 4, 200e3, 0.5)
    slewing = model.intermodulation_dbc(ideal(ugf=300e6, gain=1e4, slew=60e6), FS / 4,
                                        200e3, 0.5)
    assert clean < -200
    assert slewing > -120


# -----------------------------------------------------------------------------
# Noise and supply
# -----------------------------------------------------------------------------
def test_output_noise_matches_a_direct_sum():
    section = ideal()
    variance1, variance2 = model.noise_charges(section)
    space = model.state_space(section)
    total, state1, state2 = 0.0, space.b[:, 1], space.b[:, 2]
    for _ in range(20000):
        total += (space.c @ state1) ** 2 * variance1 + (space.c @ state2) ** 2 * variance2
        state1, state2 = space.a @ state1, space.a @ state2
    assert model.output_noise_v(section) == pytest.approx(math.sqrt(total), rel=1e-6, abs=0)


def test_ktc_noise_power_halves_when_every_capacitor_doubles():
    caps = plan_caps()
    double = model.Capacitors(**{name: 2 * value for name, value in vars(caps).items()})
    ratio = model.output_noise_v(ideal(double)) / model.output_noise_v(ideal(caps))
    assert ratio ** 2 == pytest.approx(0.5, rel=1e-9)


def test_ktc_charge_of_the_input_branch():
    caps = plan_caps()
    kt = model.BOLTZMANN * 300.15
    variance1, variance2 = model.noise_charges(ideal(caps))
    assert variance1 == pytest.approx(2 * kt * (caps.cin + caps.cf + caps.cq), rel=1e-12, abs=0)
    assert variance2 == pytest.approx(2 * kt * caps.cb, rel=1e-12, abs=0)


def test_supply_rejection_falls_6_db_when_the_coupling_doubles():
    one = model.supply_rejection_db(ideal(supply=0.01), FS / 4)
    two = model.supply_rejection_db(ideal(supply=0.02), FS / 4)
    assert one - two == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert model.supply_rejection_db(ideal(), FS / 4) == math.inf


# -----------------------------------------------------------------------------
# Capacitors from the netlist
# -----------------------------------------------------------------------------
def test_arrays_read_from_the_generated_netlist():
    caps = model.load_capacitors(ROOT / "cells/purif_caps.spice", ROOT / "cells/purif.spice")
    unit = model.unit_farads(4.08, 4.08)
    assert caps.c1 * FEMTO == pytest.approx(25 * unit * FEMTO, rel=1e-9)
    assert caps.cin * FEMTO == pytest.approx(28 * unit * FEMTO, rel=1e-9)
    assert caps.k1 * caps.k2 == pytest.approx(2 + caps.kd, rel=1e-12)
    assert caps.x1 * FEMTO == pytest.approx((28 + 36 + 2) * 0.8 + 60, rel=1e-9)


def test_unit_and_strays_against_the_kit_figures():
    caps = model.load_capacitors(ROOT / "cells/purif_caps.spice", ROOT / "cells/purif.spice")
    assert model.unit_farads(4.08, 4.08) * FEMTO == pytest.approx(25.6224, rel=1e-9)

    # Unit counts of the plan
    unit = kit_unit_ff(4.08, 4.08)
    counts = {"c1": 25, "cq": 2, "cf": 36, "c2": 18, "cb": 26, "cin": 28}
    for name, count in counts.items():
        assert getattr(caps, name) * FEMTO == pytest.approx(count * unit, rel=1e-9), name

    # Top-plate loads of 0.8 fF a unit and the filter's wire estimates
    assert caps.g1 * FEMTO == pytest.approx(25 * 0.8 + 40, rel=1e-9)
    assert caps.g2 * FEMTO == pytest.approx(18 * 0.8 + 40, rel=1e-9)
    assert caps.x2 * FEMTO == pytest.approx(26 * 0.8 + 40, rel=1e-9)


def test_corner_scale_keeps_the_ratios():
    typical = model.load_capacitors(ROOT / "cells/purif_caps.spice", ROOT / "cells/purif.spice")
    low = model.load_capacitors(ROOT / "cells/purif_caps.spice", ROOT / "cells/purif.spice", 0.9)
    assert low.c1 < typical.c1
    assert low.c1 * FEMTO == pytest.approx(25 * (0.9 * 1.5 * 4.08 ** 2 + 0.04 * 4 * 4.08),
                                           rel=1e-9)
    assert low.k1 == pytest.approx(typical.k1, rel=1e-4)


def test_mismatch_draws_follow_the_unit_sigma():
    arrays = model.read_arrays((ROOT / "cells/purif_caps.spice").read_text())
    rng = np.random.default_rng(7)
    draws = [model.capacitors(arrays, {}, rng=rng).c1 for _ in range(2000)]
    nominal = 25 * model.unit_farads(4.08, 4.08)
    sigma = np.std(draws) / nominal
    expected = model.unit_sigma(4.08, 4.08) / math.sqrt(25)
    assert sigma == pytest.approx(expected, rel=0.1)


def test_missing_array_fails():
    text = (ROOT / "cells/purif_caps.spice").read_text().replace("purif_cq", "purif_cx")
    with pytest.raises(model.ModelError, match="cq"):
        model.read_arrays(text)


def test_garbled_array_line_fails():
    text = (ROOT / "cells/purif_caps.spice").read_text().replace(
        "w=4.08u l=4.08u", "w=4.08u l=4.08", 1)
    with pytest.raises(model.ModelError, match="not read"):
        model.read_arrays(text)


# -----------------------------------------------------------------------------
# Bench helpers
# -----------------------------------------------------------------------------
def test_missing_block_figure_fails():
    with pytest.raises(bench.BenchError, match="ugf_fm_mhz"):
        bench.need({"gain_db": 90.0}, "ugf_fm_mhz", "open_loop")
    with pytest.raises(bench.BenchError):
        bench.need({"gain_db": float("nan")}, "gain_db", "open_loop")


def test_step_residue_of_a_known_exponential():
    time = np.linspace(0, 200e-9, 20001)
    tau = 2e-9
    values = np.where(time < 50e-9, 1.0, 0.2 + 0.8 * np.exp(-(time - 50e-9) / tau))
    residue, moved = bench.step_residue(time, values, 50e-9, 10e-9, 180e-9)
    assert residue == pytest.approx(math.exp(-5), rel=1e-3)
    assert moved == pytest.approx(-0.8, rel=1e-6)


def test_step_that_never_moved_fails():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(bench.BenchError, match="did not move"):
        bench.step_residue(time, np.ones_like(time), 50e-9, 10e-9, 180e-9)


def test_cap_corner_read_from_the_kit(tmp_path):
    library = tmp_path / "cornerCAP.lib"
    library.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
                       ".LIB cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.ENDL cap_bcs\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {library} cap_bcs\n")
    assert bench.area_scale(header) == pytest.approx(0.9)
    header.write_text(f".lib {library} cap_wcs\n")
    with pytest.raises(bench.BenchError, match="cap_wcs"):
        bench.area_scale(header)


def test_project_includes_become_absolute(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include cells/purif.spice\n.include /abs/file.lib\n.end\n")
    text = bench.compose(deck, "/h/header.spice", "/h/cells.spice")
    assert f".include {bench.ROOT / 'cells/purif.spice'}" in text
    assert ".include /abs/file.lib" in text
    assert text.splitlines()[1] == ".include /h/header.spice"


def test_compose_sets_named_params_and_fails_on_a_missing_one(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param tstep = 0.25u\n.param tstop  = 1.0u\n.param step = 50m\n.end\n")
    text = bench.compose(deck, "/h/header.spice", "/h/cells.spice", bench.RING_TIMING)
    assert ".param tstep = 0.05u" in text.splitlines()
    assert ".param tstop = 0.66u" in text.splitlines()
    assert ".param step = 50m" in text.splitlines()
    with pytest.raises(bench.BenchError, match="no .param line for tfit"):
        bench.compose(deck, "/h/header.spice", "/h/cells.spice", {"tfit": "1u"})


def test_model_ring_timing_fits_the_ring_bench():
    # The model's ring keeps fm_ring's step and stop names, and its window
    # still holds the 24 samples the comparison reads
    deck = (bench.ROOT / "benches/fm_ring.sp").read_text()
    for name in bench.RING_TIMING:
        assert re.search(rf"^\.param\s+{name}\s*=", deck, flags=re.M)
    step, stop = (float(bench.RING_TIMING[name].rstrip("u")) * 1e-6 for name in ("tstep", "tstop"))
    assert int((stop - step) * 42.8e6) - 2 == 24


# -----------------------------------------------------------------------------
# Planted capacitor fault
# -----------------------------------------------------------------------------
def test_swapped_counts_move_the_model_f0(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells/purif_caps.py", tmp_path / "cells")
    subprocess.run(["git", "apply", str(ROOT / "tests/faults/cap_counts_swapped.patch")],
                   cwd=tmp_path, check=True)
    subprocess.run([sys.executable, "cells/purif_caps.py"], cwd=tmp_path, check=True)
    planted = model.load_capacitors(tmp_path / "cells/purif_caps.spice",
                                    ROOT / "cells/purif.spice")
    found = model.figures(ideal(planted))
    assert found.f0 / (FS / 4) - 1 == pytest.approx(0.049, abs=0.003)


# -----------------------------------------------------------------------------
# vcm kick
# -----------------------------------------------------------------------------
def test_vcm_pin_decoupling_read_from_the_filter():
    text = (ROOT / "cells/purif.spice").read_text()
    expected = 2 * model.unit_farads(58, 58) + 80e-15
    assert model.read_decoupling(text, "vcm") * FEMTO == pytest.approx(expected * FEMTO,
                                                                       rel=1e-9)
    assert model.read_decoupling(text, "vcm") * FEMTO == pytest.approx(
        2 * kit_unit_ff(58, 58) + 80, rel=1e-9)


def test_ten_pf_on_the_pin_has_settled_its_kick():
    base = model.figures(ideal())
    kicked = model.figures(replace(ideal(), vcm=model.Vcm(100, 10e-12)))
    assert abs(kicked.f0 / base.f0 - 1) < 1e-5


def test_slow_vcm_decoupler_pulls_f0_down():
    # Tens of pF through the 100 ohm source are still moving at the phase end
    kicked = model.figures(replace(ideal(), vcm=model.Vcm(100, 40e-12)))
    assert -0.005 < kicked.f0 / (FS / 4) - 1 < -0.001

# =============================================================================
# test_cascade.py  Two-section budget against closed forms
# =============================================================================
import math

import numpy as np
import pytest

from purif import cascade, model

UNIT = 25e-15
FS = 42.8e6


def plan_section(**opamp):
    caps = model.Capacitors(c1=25 * UNIT, cq=2 * UNIT, cf=36 * UNIT, c2=18 * UNIT,
                            cb=26 * UNIT, cin=28 * UNIT)
    return model.Section(caps, model.OpAmp(**opamp), model.Timing(FS, 10.7e-9))


def test_second_section_gain_follows_its_one_unit():
    budget = cascade.budget(plan_section())
    second = 20 * math.log10(math.sqrt(2) * (1 / 25) / (2 / 25))
    assert budget.second_gain_db == pytest.approx(second, abs=1e-6)
    assert budget.gain_db == pytest.approx(budget.first_gain_db + second, abs=1e-6)


def test_synchronous_pair_narrows_by_root_of_root_two_less_one():
    budget = cascade.budget(plan_section())
    assert budget.bandwidth_hz / budget.single_bandwidth_hz == pytest.approx(
        math.sqrt(math.sqrt(2) - 1), rel=0.005)


def test_rated_levels():
    budget = cascade.budget(plan_section())
    assert budget.input_peak_v * 10 ** (budget.first_gain_db / 20) == pytest.approx(0.5)
    assert budget.output_peak_v == pytest.approx(0.5 * 10 ** (budget.second_gain_db / 20))


def test_pair_noise_holds_both_sections():
    section = plan_section()
    budget = cascade.budget(section)
    second = cascade.second_section(section, 1)
    space = cascade.state_space(section, second)
    first_only = model.noise_rms(space, model.noise_charges(section) + (0.0, 0.0))
    second_only = model.noise_rms(space, (0.0, 0.0) + model.noise_charges(second))
    assert budget.noise_v ** 2 == pytest.approx(first_only ** 2 + second_only ** 2, rel=1e-9,
                                                abs=0)
    assert first_only < budget.first_noise_v


def test_pair_supply_rejection_scales_with_coupling():
    one = cascade.budget(plan_section(supply=0.01)).psr_db
    two = cascade.budget(plan_section(supply=0.02)).psr_db
    assert one - two == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_second_section_keeps_the_unit():
    section = plan_section()
    second = cascade.second_section(section, 1)
    assert second.caps.cin * 1e15 == pytest.approx(UNIT * 1e15, rel=1e-9)
    assert np.isclose(second.caps.c1, section.caps.c1, rtol=1e-12, atol=0)

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import malbiq  # noqa: E402

TT = malbiq.Blocks(
    gm1=145.5e-6, gmpa=27.4e-6, gout1=1.87e-9, gm2=1.156e-6, gmf=9.96e-12, goutf=15.5e-15, cl=17.6e-12, cf=115e-12
)
SLEWING = malbiq.Slewing(
    full_scale_high=0.59e-12, full_scale_low=0.70e-12, boost_high=6.5e-9, boost_low=3.1e-9,
    edge_high=0.266, edge_low=0.278, release_high=0.116, release_low=0.089, qualify_high=0.14, qualify_low=0.12,
)


# TRANSFER FUNCTION


def test_upper_edge_without_gout1_is_gm2_over_cl():
    blocks = replace(TT, gout1=0.0)
    expected = blocks.gm2 / (2 * math.pi * blocks.cl)
    assert malbiq.upper_pole(blocks) == pytest.approx(expected, rel=1e-12)
    _, _, upper = malbiq.band(blocks)
    assert upper == pytest.approx(expected, rel=1e-3)


def test_gain_is_gm1_over_gm2_and_gout1():
    blocks = replace(TT, goutf=0.0)
    peak, _, _ = malbiq.band(blocks)
    assert malbiq.midband_gain(blocks) == pytest.approx(blocks.gm1 / (blocks.gm2 + blocks.gout1), rel=1e-12)
    assert peak == pytest.approx(blocks.gm1 / (blocks.gm2 + blocks.gout1), rel=1e-4)


def test_edges_in_order_and_where_the_poles_sit():
    peak, lower, upper = malbiq.band(TT)
    assert lower < upper
    assert lower == pytest.approx(malbiq.lower_pole(TT), rel=0.01)
    assert upper == pytest.approx(malbiq.upper_pole(TT), rel=0.01)
    # a larger CL lowers the upper edge alone, a larger Cf the lower edge alone
    _, lower_cl, upper_cl = malbiq.band(replace(TT, cl=2 * TT.cl))
    assert upper_cl == pytest.approx(upper / 2, rel=0.01) and lower_cl == pytest.approx(lower, rel=0.01)
    _, lower_cf, upper_cf = malbiq.band(replace(TT, cf=2 * TT.cf))
    assert lower_cf == pytest.approx(lower / 2, rel=0.01) and upper_cf == pytest.approx(upper, rel=0.01)


# NOISE


def test_flat_density_integrates_to_its_total():
    frequency = np.logspace(-1, 5, 61)
    density = np.full_like(frequency, 30e-9)
    assert malbiq.integrated_noise(frequency, density) == pytest.approx(30e-9 * math.sqrt(1e4 - 1), rel=1e-9)


def test_one_over_f_density_integrates_to_its_logarithm():
    frequency = np.logspace(-1, 5, 61)
    density = 1e-6 / np.sqrt(frequency)
    assert malbiq.integrated_noise(frequency, density) == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=1e-9)


def test_noise_sources_referred_by_gm1_and_gmpa():
    current = np.array([1e-12, 2e-12])
    density = malbiq.input_noise_density(TT, current, np.zeros(2), np.zeros(2))
    assert density == pytest.approx(current / TT.gm1)
    density = malbiq.input_noise_density(TT, np.zeros(2), np.zeros(2), np.array([1e-6, 1e-6]))
    assert density == pytest.approx(np.full(2, 1e-6 * TT.gmpa / TT.gm1))


def test_noise_grid_that_misses_the_band_fails():
    frequency = np.logspace(1, 5, 41)
    with pytest.raises(ValueError):
        malbiq.integrated_noise(frequency, np.full_like(frequency, 1e-9))
    with pytest.raises(ValueError):
        malbiq.integrated_noise(np.logspace(-1, 5, 61), np.full(60, 1e-9))


# SETTLING


def test_slew_time_of_a_known_current():
    assert malbiq.slew_time(0.27, 3e-9, 100e-12) == pytest.approx(9e-3, rel=1e-12)
    with pytest.raises(ValueError):
        malbiq.slew_time(0.27, 0.0, 100e-12)


def test_step_recovers_at_the_boost_slew_rate():
    # out sits on the rail until vf has moved by Gm1 step / GmPA less the swing: at Gmf's full scale
    # for the qualification time, then at the boost's current as well
    for step, boost, scale, qualify in (
        (0.05, SLEWING.boost_high, SLEWING.full_scale_high, SLEWING.qualify_high),
        (-0.05, SLEWING.boost_low, SLEWING.full_scale_low, SLEWING.qualify_low),
    ):
        times, excursions = malbiq.settle(TT, SLEWING, step=step, duration=0.6)
        shift = (TT.gm1 * abs(step) - TT.gout * SLEWING.swing) / TT.gmpa
        expected = qualify + malbiq.slew_time(shift - scale * qualify / TT.cf, boost + scale, TT.cf)
        assert malbiq.recovery_time(times, excursions, SLEWING.swing) == pytest.approx(expected, rel=0.05)


def test_boost_waits_for_its_qualification_on_each_side():
    # 80 ms past the edge leaves the boost off, 0.3 s sets it, on either side with unequal times
    for sign, edge, qualify, current in ((1, SLEWING.edge_high, SLEWING.qualify_high, SLEWING.boost_high),
                                         (-1, SLEWING.edge_low, SLEWING.qualify_low, -SLEWING.boost_low)):
        past = sign * (edge + 0.01)
        held = malbiq.boost_memory(SLEWING, past, 0.0, 0.08)
        assert held == pytest.approx(sign * 0.08)
        assert malbiq.boost_current(SLEWING, past, held) == 0.0
        held = malbiq.boost_memory(SLEWING, past, held, 0.22)
        assert malbiq.boost_current(SLEWING, past, held) == current
        # between edge and release the memory keeps its count and the boost stays on
        between = sign * 0.2
        assert malbiq.boost_memory(SLEWING, between, held, 1.0) == held
        assert malbiq.boost_current(SLEWING, between, held) == current
        # inside the release it empties
        assert malbiq.boost_memory(SLEWING, sign * 0.05, held, 1e-3) == 0.0
        assert malbiq.boost_current(SLEWING, sign * 0.05, held) == 0.0
    # the low side's qualification is shorter: 0.13 s qualifies below vref but not above
    assert malbiq.boost_current(SLEWING, -0.3, -0.13) == -SLEWING.boost_low
    assert malbiq.boost_current(SLEWING, 0.3, 0.13) == 0.0
    # a count from one side does not carry to the other
    assert malbiq.boost_memory(SLEWING, -0.3, 0.2, 0.01) == pytest.approx(-0.01)


def test_short_excursion_past_the_edge_leaves_out_at_gmf_rate():
    # an 80 ms excursion keeps the boost off, so vf moves only at Gmf's full scale
    long = replace(SLEWING, qualify_high=10.0, qualify_low=10.0)
    _, held_off = malbiq.settle(TT, long, step=0.05, duration=0.1)
    _, qualified = malbiq.settle(TT, SLEWING, step=0.05, duration=0.1)
    assert np.allclose(held_off, qualified)


def test_small_step_decays_at_the_lower_edge():
    # without the boost and inside Gmf's linear range, out decays as exp(-2 pi f_low t)
    slewing = replace(SLEWING, full_scale_high=1e-9, full_scale_low=1e-9, boost_high=0.0, boost_low=0.0)
    step = 0.5e-3
    times, excursions = malbiq.settle(replace(TT, goutf=0.0), slewing, step=step, duration=1.0, resolution=1e-5)
    start = TT.gm1 * step / TT.gout
    expected = start * math.exp(-2 * math.pi * malbiq.lower_pole(replace(TT, goutf=0.0)) * 1.0)
    assert excursions[-1] == pytest.approx(expected, rel=0.02)


def test_recovery_time_of_a_known_record():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    assert malbiq.recovery_time(times, np.array([0.3, 0.2, 0.0, 0.0]), 0.1) == pytest.approx(1.5)
    assert malbiq.recovery_time(times, np.array([0.0, 0.2, 0.0, 0.3]), 0.1) is None
    assert malbiq.recovery_time(times, np.array([0.0, -0.2, 0.05, 0.0]), 0.1) == pytest.approx(1 + 0.1 / 0.15)


# DISTORTION


def test_distortion_of_a_known_record():
    time = np.arange(2000) / 1000
    record = np.sin(2 * np.pi * time) + 0.01 * np.sin(4 * np.pi * time) + 0.02 * np.sin(6 * np.pi * time)
    assert malbiq.distortion(record, 2) == pytest.approx(100 * math.hypot(0.01, 0.02), rel=1e-6)


def test_linear_blocks_give_no_distortion_and_the_midband_gain():
    vin = np.linspace(-8e-3, 8e-3, 81)
    out = np.linspace(0.02, 1.1, 217)
    thd = malbiq.harmonic_distortion(TT, (vin, TT.gm1 * vin), (out, TT.gm2 * (out - 0.45)), 1e-3, frequency=50)
    assert thd < 1e-3
    # a square law in Gm2 sets a second harmonic
    bent = malbiq.harmonic_distortion(TT, (vin, TT.gm1 * vin), (out, TT.gm2 * (out - 0.45) * (1 + (out - 0.45))), 1e-3, frequency=50)
    assert bent > 1


# PARAMETERS


@pytest.mark.parametrize("name, value", [("gm1", 0.0), ("cl", -1e-12), ("gm2", float("nan")), ("cf", "100p"), ("gmf", None)])
def test_missing_or_garbled_parameter_fails(name, value):
    with pytest.raises(ValueError):
        replace(TT, **{name: value})


def test_boost_that_releases_outside_its_edge_fails():
    with pytest.raises(ValueError):
        replace(SLEWING, release_high=0.3)


@pytest.mark.parametrize("value", [-0.1, float("nan"), "0.1"])
def test_garbled_qualification_fails(value):
    with pytest.raises(ValueError):
        replace(SLEWING, qualify_low=value)

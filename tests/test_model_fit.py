import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
from figures import FigureError  # noqa: E402

CURRENTS = [1e-11 * 10 ** (k / 2) for k in range(7)]


# SLOPE AND ITS ERROR

def test_slope_of_a_known_line():
    held = [0.2 - 0.05 * math.log10(current / 1e-11) for current in CURRENTS]
    assert fit.slope_mv_dec(CURRENTS, held) == pytest.approx(50.0, abs=1e-9)


def test_slope_sign_follows_the_output():
    held = [0.05 * math.log10(current / 1e-11) for current in CURRENTS]
    assert fit.slope_mv_dec(CURRENTS, held) == pytest.approx(-50.0, abs=1e-9)


def test_slope_refuses_garbage():
    with pytest.raises(FigureError):
        fit.slope_mv_dec(CURRENTS, [0.1, 0.2])
    with pytest.raises(fit.FitError):
        fit.slope_mv_dec(CURRENTS, [float("nan")] * 7)


def test_slope_error_either_way():
    assert fit.slope_error_pct(48.5, 50.0) == pytest.approx(3.0)
    assert fit.slope_error_pct(51.5, 50.0) == pytest.approx(3.0)
    assert fit.slope_error_pct(50.0, 48.5) == pytest.approx(100 * (50 / 48.5 - 1))
    with pytest.raises(fit.FitError):
        fit.slope_error_pct(50.0, 0.0)


def test_fit_deviation_of_a_bent_line():
    # outputs 0, 1, 0 mV at one decade apart: the fit is flat at 1/3 mV
    assert fit.fit_deviation_mv([1e-11, 1e-10, 1e-9], [0.0, 1e-3, 0.0]) == pytest.approx(2 / 3)


# PRINTED FIGURES

def test_figures_are_read():
    text = "noise\nm_a = 3\na = 1.5\nb=2e-3\n"
    assert fit.read_figures(text, ["a", "b"]) == {"a": 1.5, "b": 2e-3}


def test_figures_missing_twice_or_garbled_fail():
    with pytest.raises(fit.FitError, match="missing b"):
        fit.read_figures("a = 1\n", ["a", "b"])
    with pytest.raises(fit.FitError, match="twice"):
        fit.read_figures("a = 1\na = 2\n", ["a"])
    with pytest.raises(fit.FitError, match="unreadable"):
        fit.read_figures("a = one\n", ["a"])


def test_held_rows_in_order():
    text = "start 1 5\nheld 1 1e-9 0.1 0.1\nheld 0 1e-11 0.2 0.2\n"
    assert fit.read_held(text, 2) == [0.2, 0.1]


def test_held_rows_missing_or_garbled_fail():
    with pytest.raises(fit.FitError, match="wanted"):
        fit.read_held("held 0 1e-11 0.2 0.2\n", 2)
    with pytest.raises(fit.FitError, match="unreadable"):
        fit.read_held("held 0 0.2\n", 1)


# PARAMETER FITS

def test_pixel_law_is_recovered():
    current = np.logspace(-11.5, -6.9, 47)
    pd = fit.pixel_level(current, 2.45, 0.0258, 40e-6)
    pd0, nut, ispec = fit.fit_pixel_law(current, pd)
    assert pd0 == pytest.approx(2.45, abs=1e-9)
    assert nut == pytest.approx(0.0258, rel=1e-9)
    assert ispec == pytest.approx(40e-6, rel=1e-6)


def test_pixel_law_refuses_a_rising_pd():
    current = np.logspace(-11, -7, 9)
    with pytest.raises(fit.FitError):
        fit.fit_pixel_law(current, 1.0 + 0.026 * np.log(current / 1e-9))


def test_follower_is_recovered():
    pd = np.linspace(2.0, 2.6, 13)
    col = 1.5 + 0.85 * (pd - 2.4) - 0.01 * (pd - 2.4) ** 2
    assert fit.fit_follower(pd, col, 2.4) == pytest.approx((1.5, 0.85, -0.01), abs=1e-9)


def test_kick_inverts_the_relaxation():
    level, cpd, nut, seconds = 2.5, 57e-15, 0.0258, 2.44e-6
    for kick, current in ((-1.2e-3, 10e-12), (-1.2e-3, 0.5e-9), (3e-3, 0.5e-9)):
        end = fit.relax(level + kick, level, current, cpd, nut, seconds)
        assert fit.kick_from_decay(level, end, current, cpd, nut, seconds) == pytest.approx(kick, rel=1e-6)


def test_relaxation_decays_with_the_photocurrent():
    # small steps decay as exp(-t I / (C NUT)): one time constant at 0.5 nA
    tau = 57e-15 * 0.0258 / 0.5e-9
    end = fit.relax(2.5 - 1e-4, 2.5, 0.5e-9, 57e-15, 0.0258, tau)
    assert (end - 2.5) / -1e-4 == pytest.approx(math.exp(-1), rel=2e-3)


# AMPLIFIER GAIN AND SETTLING

def test_settling_tau_of_an_exponential_on_a_drift():
    # settles to 80 mV with tau 55 ns while drifting by -0.18 mV/us
    def out(t):
        return 0.080 - 0.18e3 * t - 0.020 * math.exp(-t / 55e-9)
    times = (100e-9, 200e-9)
    late = [(t, out(t)) for t in (2.44e-6, 4.88e-6)]
    tau = fit.settling_tau(times, [out(t) for t in times], *late)
    assert tau == pytest.approx(55e-9, rel=1e-6)


def test_settling_that_overshoots_fails():
    with pytest.raises(fit.FitError, match="not exponential"):
        fit.settling_tau((100e-9, 200e-9), (0.075, 0.0805), (2.44e-6, 0.080), (4.88e-6, 0.080))


def test_cin_cf_inverts_the_model_gain():
    # the model's gain_at: CIN_CF (122 + code - 50)/122 / (1 + 257/122 / A0)
    cin_cf, a0 = 0.994, 6868.0
    for code in (29, 50, 63):
        gain = cin_cf * (72 + code) / 122 / (1 + 257 / 122 / a0)
        assert fit.cin_cf_from_gain(gain, a0) == pytest.approx(cin_cf * fit.nominal_gain(code), rel=1e-12)
    assert fit.nominal_gain(29) == pytest.approx(101 / 122)
    assert fit.nominal_gain(63) == pytest.approx(135 / 122)


def test_gain_law_deviation():
    assert fit.gain_law_deviation_pct(101 / 122, 1.0, 29) == pytest.approx(0.0, abs=1e-12)
    assert fit.gain_law_deviation_pct(0.99 * 135 / 122, 1.0, 63) == pytest.approx(-1.0)
    assert fit.gain_law_deviation_pct(2 * 1.01, 2.0, 50) == pytest.approx(1.0)


def test_deck_at_a_code():
    deck = "title\n.include benches/trim_lines.inc\nr1 a 0 1\n"
    text = fit.at_code(deck, "benches/trim_lines.inc", 29)
    assert ".param trim_code=29\n" in text and ".param trim_code=50" not in text
    assert ".include benches/trim_lines.inc\n" not in text
    assert text.startswith("title\n") and text.endswith("r1 a 0 1\n")
    with pytest.raises(fit.FitError, match="once"):
        fit.at_code("title\n", "benches/trim_lines.inc", 29)
    with pytest.raises(fit.FitError, match="once"):
        fit.at_code(deck + deck, "benches/trim_lines.inc", 29)


def test_codes_are_read():
    assert fit.read_codes("start 0 1\ncode 0 50\nheld 0 1e-11 0.2 0.2\ncode 1 50\n") == {50}
    assert fit.read_codes("code 0 50\ncode 1 29\n") == {29, 50}
    with pytest.raises(fit.FitError, match="unreadable"):
        fit.read_codes("code 0\n")


# RECOVERY

def test_recovery_of_an_exponential():
    tau_ns = 130e3
    trace = [(time, 2.5 - 0.4 * math.exp(-(time - 1e3) / tau_ns)) for time in np.arange(1e3, 1.2e6, 100.0)]
    expected = tau_ns * math.log(0.4 / 2e-3) / 1e3
    assert fit.recovery_us(trace, 1e3, 2.5) == pytest.approx(expected, abs=0.2)


def test_recovery_takes_the_last_excursion():
    # the last excursion re-enters the 2 mV band at 2.8 us, above or below
    trace = [(0.0, 2.49), (1e3, 2.5), (2e3, 2.51), (3e3, 2.5), (4e3, 2.5)]
    assert fit.recovery_us(trace, 0.0, 2.5) == pytest.approx(2.8)
    trace = [(0.0, 2.51), (1e3, 2.5), (2e3, 2.49), (3e3, 2.5)]
    assert fit.recovery_us(trace, 0.0, 2.5) == pytest.approx(2.8)


def test_recovery_that_never_ends_fails():
    with pytest.raises(fit.FitError):
        fit.recovery_us([(0.0, 2.4), (1e3, 2.45)], 0.0, 2.5)
    with pytest.raises(fit.FitError):
        fit.recovery_us([], 0.0, 2.5)


# TEMPERATURE COEFFICIENT

def test_temperature_coefficient_of_a_known_slope():
    import importlib.util
    spec = importlib.util.spec_from_file_location("records_run", os.path.join(ROOT, "records", "run.py"))
    records = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(records)
    temps = [0, 10, 20, 27, 40, 50, 60, 70]
    slopes = [48.0 * (1 + 3300e-6 * (t - 27)) for t in temps]
    assert records.temperature_coefficient(temps, slopes) == pytest.approx(3300, rel=1e-9)
    assert records.temperature_coefficient(temps[::-1], slopes[::-1]) == pytest.approx(3300, rel=1e-9)
    assert records.temperature_coefficient(temps, slopes[::-1]) < 0
    with pytest.raises(ValueError):
        records.temperature_coefficient([27], [48.0])

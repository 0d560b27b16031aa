import math

import numpy as np
import pytest

from drytick import model, modelbench
from drytick.forced import SimError

PERIOD = 1 / 320e3
CURRENT = 100e-9


def white(density, low=1e-3, high=1e12, points=61):
    freqs = np.geomspace(low, high, points)
    return freqs, np.full(points, density)


def lorentzian(sigma, tau, freqs):
    """Single-sided spectrum of the autocorrelation sigma^2 * exp(-|t| / tau)."""
    return 4 * sigma ** 2 * tau / (1 + (2 * np.pi * freqs * tau) ** 2)


def noise(s_line, s_own, s_sensor, freqs=(1e3, 1e9)):
    return {"current": CURRENT, "freqs": list(freqs), "s_line": [s_line] * len(freqs),
            "s_own": [s_own] * len(freqs), "s_sensor": [s_sensor] * len(freqs),
            "gain": 30.0, "f_unity": 5e7, "swing": 0.8}


def test_white_noise_over_a_period():
    density = 2 * 1.602e-19 * CURRENT
    freqs, spectrum = white(density)
    var = model.window_variance(freqs, spectrum, PERIOD, f_low=1e-3)
    rms = math.sqrt(var) / CURRENT / PERIOD
    assert rms == pytest.approx(math.sqrt(density / PERIOD / 2) / CURRENT, rel=1e-3)


@pytest.mark.parametrize("ratio", [0.1, 1.0, 10.0])
def test_one_pole_line_over_a_period(ratio):
    sigma, tau = 1e-9, PERIOD / ratio
    freqs = np.geomspace(1e-5 / tau, 1e5 / tau, 201)
    var = model.window_variance(freqs, lorentzian(sigma, tau, freqs), PERIOD, f_low=1e-5 / tau)
    want = 2 * sigma ** 2 * tau ** 2 * (PERIOD / tau - 1 + math.exp(-PERIOD / tau))
    assert var == pytest.approx(want, rel=1e-2)


def test_line_counts_once_and_own_sources_add():
    # white densities: the line over P and five slots of P/5 give the same S * P / 2
    density = 1e-26
    line = model.period_variances(noise(density, 1e-60, 1e-60), PERIOD, CURRENT, 190e-15)
    own = model.period_variances(noise(1e-60, density, 1e-60), PERIOD, CURRENT, 190e-15)
    want = density * PERIOD / 2 / CURRENT ** 2
    assert line["line"] == pytest.approx(want, rel=3e-3)
    assert own["own"] == pytest.approx(want, rel=3e-3)


def test_sensor_noise_on_each_trip():
    density, c_l = 2e-14, 190e-15
    j = noise(1e-60, 1e-60, density)
    aperture = model.sensor_aperture(j, CURRENT, c_l)
    assert aperture == pytest.approx(min(math.sqrt(0.8 * c_l / (math.pi * 5e7 * CURRENT)),
                                         30 / (math.pi * 5e7)))
    var = model.period_variances(j, PERIOD, CURRENT, c_l)["sensor"]
    assert var == pytest.approx(5 * (c_l / CURRENT) ** 2 * density / (2 * aperture), rel=1e-2)


def test_parts_add_as_variances():
    parts = model.percents({"line": 4.0, "own": 9.0, "sensor": 0.0}, 100.0)
    assert parts["line"] == pytest.approx(2.0)
    assert parts["total"] == pytest.approx(math.sqrt(13.0))


@pytest.mark.parametrize("freqs, spectrum", [
    ([], []),
    ([1e3], [1e-26]),
    ([1e3, 1e6], [1e-26]),
    ([1e3, 1e6, 1e9], [1e-26, float("nan"), 1e-26]),
    ([1e3, 1e6, 1e9], [1e-26, -1e-26, 1e-26]),
    ([1e3, 1e6, 1e9], [1e-26, 0.0, 1e-26]),
    ([1e3, 1e9, 1e6], [1e-26] * 3),
    ([1e4, 1e6, 1e9], [1e-26] * 3),
])
def test_garbled_spectrum_raises(freqs, spectrum):
    with pytest.raises(ValueError):
        model.window_variance(freqs, spectrum, PERIOD)


def test_missing_spectrum_raises():
    j = noise(1e-26, 1e-26, 1e-14)
    del j["s_sensor"]
    with pytest.raises(KeyError):
        model.period_variances(j, PERIOD, CURRENT, 190e-15)


def test_spectrum_file_read_or_refused(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e+03  2.0e-07 \n 1.0e+04  1.0e-07 \n")
    freqs, dens = modelbench.spectrum(good, "deck")
    assert freqs == [1e3, 1e4] and dens == pytest.approx([4e-14, 1e-14])
    for text in ("", " 1.0e+03  2.0e-07 \n", " 1e3 2e-7 1e3 \n 1e4 1e-7 1e4 \n", " 1e3 x \n 1e4 1e-7 \n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(SimError):
            modelbench.spectrum(bad, "deck")
    with pytest.raises(SimError):
        modelbench.spectrum(tmp_path / "none.txt", "deck")

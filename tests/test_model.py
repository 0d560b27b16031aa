import json
import math

import pytest

from drytick import model

# flat parameters: I_in = 100 nA, V_trip = 0.3 V, ov = 0.1, C_L = 190 fF at every T and V
FLAT = {
    "vdd": 1.2,
    "temps": [-10.0, 27.0, 80.0],
    "vdds": [1.08, 1.2, 1.32],
    "i_in": [[100e-9] * 3] * 3,
    "ring": {"c_l": 190e-15, "v_trip": [0.3] * 3, "a": [0.1] * 3, "b": [0.0] * 3, "c": [0.0] * 3,
             "supply_ratio": [1.0] * 3},
    # the stages' own shot noise alone: the line and sensor far below it
    "jitter": {"current": 100e-9, "freqs": [1e3, 1e9], "s_own": [2 * 1.602e-19 * 100e-9] * 2,
               "s_line": [1e-40] * 2, "s_sensor": [1e-30] * 2, "gain": 30.0, "f_unity": 5e7,
               "swing": 0.8},
}


def test_frequency_known_answer():
    m = model.Model(FLAT)
    # 1 uA * 63/63 / (5 * 190 fF * 0.3 V * 1.1) at code 25
    assert m.freq(25, 27, 1.2) == pytest.approx(100e-9 / (5 * 190e-15 * 0.3 * 1.1), rel=1e-9)
    assert m.freq(25, 27, 1.2) == pytest.approx(318_979, abs=1)
    # frequency follows the designed gain
    assert m.freq(63, 27, 1.2) / m.freq(0, 27, 1.2) == pytest.approx(101 / 38, rel=1e-9)


def test_parabola_through_three_points():
    xs, ys = [-10.0, 27.0, 80.0], [1.0, 2.0, 5.0]
    for x, y in zip(xs, ys):
        assert model.parabola(xs, ys, x) == pytest.approx(y)
    # a quadratic is reproduced exactly between the points
    q = [0.5 * x * x - 3 * x + 7 for x in xs]
    assert model.parabola(xs, q, 50.0) == pytest.approx(0.5 * 2500 - 150 + 7)
    with pytest.raises(ValueError):
        model.parabola(xs[:2], ys[:2], 0.0)


def test_temperature_slope_sign():
    p = json.loads(json.dumps(FLAT))
    p["i_in"] = [[90e-9] * 3, [100e-9] * 3, [110e-9] * 3]
    m = model.Model(p)
    assert m.freq(25, 80, 1.2) > m.freq(25, 27, 1.2) > m.freq(25, -10, 1.2)


def test_search_lands_at_target():
    m = model.Model(FLAT)
    code, f = m.search(27, 1.2)
    # 318,979 Hz at code 25, 4,040 Hz a step there: the search keeps f at 64 counts or below
    assert model.count(f) <= model.TARGET_COUNT
    assert model.count(m.freq(code + 1, 27, 1.2)) > model.TARGET_COUNT
    assert code == 25


def test_jitter_shot_noise_known_answer():
    m = model.Model(FLAT)
    f = m.freq(25, 27, 1.2)
    want = 100 * math.sqrt(f / 2 * 2 * 1.602e-19 * 100e-9) / 100e-9
    # the integrals keep 1 kHz to 1 GHz of the white spectrum
    assert m.jitter_pct(25, 27, 1.2) == pytest.approx(want, rel=3e-3)


def test_replay_search_known_codes():
    # count <= 64 holds up to 322.5 kHz: 250 + 3 * 24 = 322 kHz, 200 + 2 * 61 = 322 kHz
    assert model.replay_search(lambda c: 250e3 + 3e3 * c)[0] == 24
    assert model.replay_search(lambda c: 200e3 + 2e3 * c)[0] == 61
    # a clock that falls with the code is out of the logic's reach: it ends at code 0
    assert model.replay_search(lambda c: 450e3 - 3e3 * c)[0] == 0


def test_predict_rejects_bad_arguments(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"corners": {"typ": FLAT}}))
    for argv in (["predict", "--code", "64"], ["predict", "--code", "-1"],
                 ["predict", "--code", "3", "--temp", "100"],
                 ["predict", "--code", "3", "--vdd", "1.5"],
                 ["predict", "--code", "3", "--corner", "nokit"]):
        assert model.main(argv + ["--params", str(path)]) != 0


def test_predict_prints_all_three(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"corners": {"typ": FLAT}}))
    assert model.main(["predict", "--code", "40", "--temp", "80", "--vdd", "1.08",
                       "--params", str(path)]) == 0
    out = capsys.readouterr().out
    assert "corner typ" in out
    assert "frequency at code 40" in out and "calibrated" in out and "jitter" in out


def test_missing_parameter_file_fails(tmp_path):
    assert model.main(["predict", "--code", "3", "--params", str(tmp_path / "none.json")]) != 0

import pytest

from drytick import model, yieldrun
from tests.test_model import FLAT


def spread(sigma_drive=0.0, sigma_legs=0.0):
    s = {"idrv0": {"mean": 1.0, "sigma": sigma_drive}, "ring_q": {"mean": 1.0, "sigma": 0.0}}
    s.update({f"b{b}": {"mean": 1.0, "sigma": sigma_legs} for b in range(6)})
    return s


def test_no_spread_gives_the_model_search():
    m = model.Model(FLAT)
    out = yieldrun.draws(m, 27, 1.2, spread(), 200, seed=1)
    # 63.8 counts at code 25 are always kept; 64.8 at code 26 are kept when the window's phase
    # is below 0.2, so the phase alone spreads the result over these two codes
    assert {r["code"] for r in out} == {25, 26}
    f25 = 318_979.27
    want = {25: 100 * (f25 / 320e3 - 1), 26: 100 * (f25 * 64 / 63 / 320e3 - 1)}
    assert all(r["err_pct"] == pytest.approx(want[r["code"]], abs=1e-3) for r in out)


def test_spread_moves_codes_both_ways():
    m = model.Model(FLAT)
    codes = [r["code"] for r in yieldrun.draws(m, 27, 1.2, spread(0.05), 400, seed=2)]
    assert min(codes) < 25 < max(codes)


def test_spreads_need_samples():
    with pytest.raises(ValueError):
        yieldrun.spreads([{"fixed": 1.0, "iin": 1e-7, "ring_q": 1e-13}])


def test_spreads_known_answer():
    samples = [{"fixed": f, "iin": 63e-9 / 38, "ring_q": 1e-13, **{f"b{b}": f for b in range(6)}}
               for f in (0.9, 1.0, 1.1)]
    sp = yieldrun.spreads(samples)
    # the drive current at code 0 is fixed * iin * 38/63 = fixed nA: sigma 0.1 about a mean of 1
    assert sp["idrv0"]["sigma"] == pytest.approx(0.1)
    # every leg moves with the fixed leg here, so the steps carry no mismatch of their own
    assert sp["b3"]["sigma"] == pytest.approx(0.0, abs=1e-12)


def test_sequence_energy_known_answer():
    e = yieldrun.sequence_energy(1.0, 10.0, 1.2, 0.0)
    # 1 uW for 1.45 ms + 1 ms, and for 15 us + 1 ms at each wake-up
    assert e["power_up"] == pytest.approx(2.45e-9)
    assert e["wake"] == pytest.approx(1.015e-9)
    t_on = 2.45e-3 + 9 * 1.015e-3
    assert e["idle"] == pytest.approx(12e-9 * (0.1 - t_on))
    assert e["sequence"] == pytest.approx(2.45e-9 + 9 * 1.015e-9 + 12e-9 * (0.1 - t_on))
    assert e["per_event"] == pytest.approx(e["sequence"] / 10)


def test_sequence_energy_counts_misses():
    clean = yieldrun.sequence_energy(1.0, 0.0, 1.2, 0.0)
    missed = yieldrun.sequence_energy(1.0, 0.0, 1.2, 1.0)
    assert missed["power_up"] - clean["power_up"] == pytest.approx(1.45e-9)


@pytest.mark.parametrize("args", [(0.0, 1.0, 1.2, 0.0), (1.0, -1.0, 1.2, 0.0), (1.0, 1.0, 1.2, 2.0)])
def test_sequence_energy_refuses_bad_input(args):
    with pytest.raises(ValueError):
        yieldrun.sequence_energy(*args)

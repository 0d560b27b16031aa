from drytick import unitsigma


def test_every_unit_is_its_own_instance(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = unitsigma.deck("ss", -10.0, 1.08, 1.3, 5.2)
    units = [ln for ln in text.splitlines() if ln.startswith("XM")]
    assert len(units) == unitsigma.UNITS
    assert len(set(ln.split()[1] for ln in units)) == unitsigma.UNITS
    assert all("w=1.3u l=5.2u" in ln and " m=" not in ln for ln in units)
    assert "mos_ss_mismatch" in text and ".temp -10.0" in text


def test_bad_arguments_exit_non_zero():
    assert unitsigma.main(["1.3"]) == 2

import pytest

from drytick import record


def _sample(root, corner, k, code, err, step):
    d = root / "spec" / "trim_mc" / f"{corner}_sample_{k}"
    d.mkdir(parents=True)
    (d / "command.log").write_text(f"trial 32: 300.000 kHz, count 60, kept\ncode = {code}\n"
                                   f"f_khz = 320.5\nfreq_err_pct = {err}\nstep_31_32_lsb = {step}\n")


def test_mc_record_orders_samples_and_summarises(tmp_path):
    for k, (code, err, step) in enumerate([(40, 0.5, 1.0), (42, -0.3, 0.9), (41, 0.1, 1.1)], 1):
        _sample(tmp_path, "slow", k, code, err, step)
    _sample(tmp_path, "slow", 10, 39, 0.2, 1.0)
    out = tmp_path / "mc.md"
    assert record.mc(str(tmp_path), str(out)) == 0
    text = out.read_text()
    rows = [ln for ln in text.splitlines() if ln.startswith("| slow | ") and ln.count("|") == 7]
    assert [r.split("|")[2].strip() for r in rows] == ["1", "2", "3", "10"]
    assert "| slow | 4 | -0.30 to +0.50 | 39 to 42 | 1.000, 0.082 |" in text


def test_failed_sample_without_figures_fails(tmp_path):
    d = tmp_path / "spec" / "trim_mc" / "fast_sample_1"
    d.mkdir(parents=True)
    (d / "command.log").write_text("drytick.forced search: ngspice on search.sp has exited\n")
    with pytest.raises(ValueError):
        record.mc(str(tmp_path), str(tmp_path / "mc.md"))
    assert record.main(["mc", str(tmp_path), str(tmp_path / "mc.md")]) == 1


def test_tempco_codes_table(tmp_path):
    d = tmp_path / "spec" / "tempco_codes" / "typ"
    d.mkdir(parents=True)
    lines = []
    for c in (10, 30, 50):
        for t, v in (("m10c", -1.0), ("10c", -0.5), ("27c", 0.0), ("50c", 0.4), ("80c", 0.9)):
            lines += [f"f_c{c}_{t}_khz = 300", f"drift_c{c}_{t}_pct = {v}"]
        lines.append(f"drift_c{c}_span_pct = 1.9")
    (d / "command.log").write_text("\n".join(lines) + "\n")
    out = tmp_path / "t.md"
    assert record.tempco_codes(str(tmp_path), str(out)) == 0
    text = out.read_text()
    assert "| code | -10 C | 10 C | 27 C | 50 C | 80 C | span |" in text
    assert "| 30 | -1.00 % | -0.50 % | +0.00 % | +0.40 % | +0.90 % | 1.90 % |" in text


def _drift_sample(root, k, text):
    d = root / "spec" / "tempco" / f"typ_sample_{k}"
    d.mkdir(parents=True)
    (d / "command.log").write_text(text)


def test_mc_drift_reads_both_holds(tmp_path):
    for k, (d1, d2) in enumerate([(-0.2, -0.1), (0.3, -0.4)], 1):
        _drift_sample(tmp_path, k, f"code = 30\nf_khz = 321.0\ndrift_pct = {d1}\n"
                                   f"f_m10c_khz = 320\ndrift_pct = {d2}\nf_80c_khz = 320\n")
    out = tmp_path / "d.md"
    assert record.mc_drift(str(tmp_path), str(out)) == 0
    text = out.read_text()
    assert "| 2 | 30 | 321.000 | +0.30 | -0.40 |" in text
    assert "within -0.40 to +0.30 %" in text


def test_mc_drift_with_one_hold_fails(tmp_path):
    _drift_sample(tmp_path, 1, "code = 30\nf_khz = 321.0\ndrift_pct = 0.1\n")
    assert record.main(["mc_drift", str(tmp_path), str(tmp_path / "d.md")]) == 1


def test_mc_drift_reads_four_holds(tmp_path):
    holds = "".join(f"drift_pct = {d}\nf_{name}c_khz = 320\n"
                    for d, name in [(-0.5, "m10"), (-0.2, "10"), (0.1, "50"), (0.6, "80")])
    _drift_sample(tmp_path, 1, f"code = 12\nf_khz = 319.0\n{holds}")
    out = tmp_path / "d.md"
    assert record.mc_drift(str(tmp_path), str(out)) == 0
    text = out.read_text()
    assert "| drift at -10 C (%) | drift at 10 C (%) | drift at 50 C (%) | drift at 80 C (%) |" in text
    assert "| 1 | 12 | 319.000 | -0.50 | -0.20 | +0.10 | +0.60 |" in text

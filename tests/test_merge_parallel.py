import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "merge_parallel", Path(__file__).resolve().parent.parent / "layout" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)

NETLIST = """.subckt cell vdd a b
X0 a g vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X1 vdd g a vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X2 b g vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
Cw0 a b 1f
.ends cell
"""


def test_parallel_units_merge_and_dummies_drop():
    out = merge_parallel.merge(NETLIST.splitlines())
    mos = [ln for ln in out if "sg13_lv_pmos" in ln]
    assert len(mos) == 2
    merged = next(ln for ln in mos if "l=4u" in ln)
    assert "w=2e-06" in merged and "ng=2" in merged and "ad=6.8e-13" in merged
    # another length is another device, and the capacitor stays
    assert any("l=8u" in ln and "ng=1" in ln for ln in mos)
    assert "Cw0 a b 1f" in out


def test_netlist_without_mos_fails(tmp_path):
    src = tmp_path / "in.spice"
    src.write_text(".subckt cell a\nCw0 a 0 1f\n.ends\n")
    assert merge_parallel.main([str(src), str(tmp_path / "out.spice")]) == 1


def test_unreadable_value_fails():
    with pytest.raises(ValueError):
        merge_parallel.number("4um")


FLOATING = """.subckt cell a b
X0 a g b b sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
Cw0 a body 2f
Cw1 b body 2f
Cw2 a b 1f
Rfloat0 body 0 1e15
.ends cell
"""


def test_capacitor_only_net_is_removed_by_star_mesh():
    out, floating = merge_parallel.eliminate_floating(FLOATING.splitlines())
    assert floating == ["body"]
    assert not any("body" in ln for ln in out)
    # 1 fF in parallel with 2 fF and 2 fF in series
    caps = [ln for ln in out if ln.startswith("Cw")]
    assert caps == ["Cw0 a b 2e-15"]


def test_tie_on_a_connected_net_fails():
    with pytest.raises(ValueError):
        merge_parallel.eliminate_floating(FLOATING.replace("Rfloat0 body", "Rfloat0 a").splitlines())

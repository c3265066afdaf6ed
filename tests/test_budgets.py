"""Known answers of the drawn-core budgets."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

CASES = Path("tests/cases")
spec = importlib.util.spec_from_file_location("budgets", "layout/budgets.py")
budgets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budgets)

FF = 1e-15


def skew_fs(taps, feed, width=1.0, sheet=1.0, load=FF):
    """Skew in fs (ohm x fF), so that approx compares relative values."""
    return budgets.elmore_skew(taps, feed, width, sheet, load) / FF


def test_elmore_one_sided_chain():
    # two 1-ohm segments, 1 fF at each tap: 2 fF through the first, 1 fF through the second
    assert skew_fs([1.0, 2.0], 0.0) == pytest.approx(1.0)


def test_elmore_feed_position():
    # centre feed: 1*2 + 1*1 = 3 at both ends, 2 at the inner taps
    assert skew_fs([-2.0, -1.0, 1.0, 2.0], 0.0) == pytest.approx(1.0)
    # end feed on the first tap: 1*3, then 2*2, then 1*1, against 0 at the feed
    assert skew_fs([-2.0, -1.0, 1.0, 2.0], -2.0) == pytest.approx(8.0)


def test_elmore_scales_with_sheet_and_width():
    base = skew_fs([1.0, 2.0, 3.0], 0.0)
    assert base == pytest.approx(3 + 2 + 1 - 3)
    assert skew_fs([1.0, 2.0, 3.0], 0.0, width=2.0) == pytest.approx(base / 2)
    assert skew_fs([1.0, 2.0, 3.0], 0.0, sheet=2.0) == pytest.approx(base * 2)


def test_elmore_order_does_not_matter():
    forward = skew_fs([1.0, 3.0, -2.0], 0.0)
    backward = skew_fs([-2.0, 3.0, 1.0], 0.0)
    # far side: 1*2 + 2*1 = 4 at x = 3, near side: 2*1 = 2 at x = -2 and at x = 1
    assert forward == pytest.approx(2.0)
    assert backward == pytest.approx(2.0)


def test_elmore_refuses_nonsense():
    with pytest.raises(ValueError):
        budgets.elmore_skew([1.0], 0.0, 0.0, 1.0, FF)
    with pytest.raises(ValueError):
        budgets.elmore_skew([], 0.0, 1.0, 1.0, FF)


def test_spread_both_orders():
    assert budgets.spread([1.0, 1.02]) == pytest.approx(2 / 1.01)
    assert budgets.spread([1.02, 1.0]) == pytest.approx(2 / 1.01)
    assert budgets.spread([5.0, 5.0, 5.0]) == 0
    with pytest.raises(ValueError):
        budgets.spread([])


def test_net_capacitance_known_netlist():
    text = budgets.read_netlist(CASES / "budget_netlist.spice")
    caps = {net: farads / FF for net, farads in budgets.net_capacitance(text).items()}
    assert caps["mid1"] == pytest.approx(2.5)
    assert caps["out1"] == pytest.approx(2.0)
    assert caps["SCLK"] == pytest.approx(4.0)
    # one nfet of 1 x 0.15 um on SCLK: 8.32 fF/um2 x 0.15 um2 + 0.49 fF
    assert budgets.gate_load(text, "SCLK") / FF == pytest.approx(1.738, rel=1e-3)
    assert budgets.gate_load(text, "VSS") == 0


def test_tap_loading_picks_the_spread():
    caps = {f"mid{i}": FF for i in range(1, 4)} | {f"out{i}": FF for i in range(1, 4)}
    caps["out2"] = 1.03 * FF
    loading = budgets.tap_loading(caps, 1, 3)
    assert loading["mid"][0] == 0
    assert loading["out"][0] == pytest.approx(3 / 1.01)
    del caps["mid3"]
    with pytest.raises(ValueError):
        budgets.tap_loading(caps, 1, 3)


def test_missing_and_garbled_netlists_fail():
    with pytest.raises(FileNotFoundError):
        budgets.read_netlist(CASES / "no_such_netlist.spice")
    with pytest.raises(ValueError):
        budgets.net_capacitance(budgets.read_netlist(CASES / "budget_garbled.spice"))


def write_spine(path, label=True, via=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("nt_core")
    metal = layout.layer(70, 20)
    cell.shapes(metal).insert(db.DBox(0, 10, 40, 12))
    cell.shapes(metal).insert(db.DBox(19, 0, 21, 10))
    if via:
        for x in (5, 15, 25, 35):
            cell.shapes(layout.layer(69, 44)).insert(db.DBox(x - 0.1, 10.9, x + 0.1, 11.1))
    if label:
        cell.shapes(layout.layer(70, 5)).insert(db.DText("SCLK", 20, 0.5))
    cell.shapes(layout.layer(235, 4)).insert(db.DBox(0, 0, 40, 20))
    layout.write(str(path))


def test_spine_geometry_known_drawing(tmp_path):
    path = tmp_path / "spine.gds"
    write_spine(path)
    spine = budgets.spine_geometry(path)
    assert spine["width"] == pytest.approx(2.0)
    assert spine["taps"] == pytest.approx([5, 15, 25, 35])
    assert spine["feed"] == pytest.approx(20)
    assert spine["area"] == pytest.approx(800)


def test_spine_geometry_missing_parts_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        budgets.spine_geometry(tmp_path / "none.gds")
    write_spine(tmp_path / "unlabelled.gds", label=False)
    with pytest.raises(ValueError):
        budgets.spine_geometry(tmp_path / "unlabelled.gds")
    write_spine(tmp_path / "no_vias.gds", via=False)
    with pytest.raises(ValueError):
        budgets.spine_geometry(tmp_path / "no_vias.gds")

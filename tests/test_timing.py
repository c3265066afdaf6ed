"""Known answers of the input timing of the logic."""

import shutil

import numpy as np
import pytest

from nervetap import measure, timing
from nervetap.measure import MeasureError

CASES = "tests/cases"
WORD = ["v(qi0)", "v(qi1)"]


def test_port_delays_known_answer():
    table = measure.read_table(f"{CASES}/port_timing.txt")
    # PHI falls 0.25 ns and rises 0.30 ns after each rising clock edge
    ph = timing.port_delays(table, ["v(phi)"])
    assert sorted(ph) == pytest.approx([0.25e-9, 0.25e-9, 0.30e-9, 0.30e-9], abs=1e-13)
    # The opening at 50.7 ns and the change at 50.9 ns precede the first timed edge
    q = timing.port_delays(table, WORD)
    assert min(q) == pytest.approx(1.2e-9, abs=1e-13)
    assert max(q) == pytest.approx(2.0e-9, abs=1e-13)
    assert len(q) == 6


def test_transitions_known_answer():
    table = measure.read_table(f"{CASES}/port_timing.txt")
    assert timing.transitions(table, ["v(phi)"]) == pytest.approx([0.16e-9] * 4, abs=1e-13)
    assert timing.transitions(table, WORD) == pytest.approx([0.08e-9] * 6, abs=1e-13)


def test_bounds_in_both_orders():
    early = np.array([0.25, 0.30])
    late = np.array([0.40, 0.45])
    assert timing.bounds([early, late]) == (0.25, 0.45)
    assert timing.bounds([late, early]) == (0.25, 0.45)
    with pytest.raises(MeasureError):
        timing.bounds([early, np.array([])])


@pytest.mark.parametrize("order", [("port_timing", "port_timing_late"),
                                   ("port_timing_late", "port_timing")])
def test_corner_timing_picks_across_benches(tmp_path, order):
    for bench, case in zip(timing.BENCHES, order):
        folder = tmp_path / bench / "fast"
        folder.mkdir(parents=True)
        shutil.copy(f"{CASES}/{case}.txt", folder / "run.txt")
    delays, slews = timing.corner_timing(tmp_path, "fast", ports={"ph": ["v(phi)"], "q": WORD})
    # ph takes its minimum from the first die, q from the later one
    assert delays["ph"] == pytest.approx((0.25e-9, 0.45e-9), abs=1e-13)
    assert delays["q"] == pytest.approx((1.1e-9, 2.5e-9), abs=1e-13)


def test_missing_run_fails(tmp_path):
    folder = tmp_path / "detect" / "fast"
    folder.mkdir(parents=True)
    shutil.copy(f"{CASES}/port_timing.txt", folder / "run.txt")
    with pytest.raises(MeasureError):
        timing.corner_timing(tmp_path, "fast", ports={"ph": ["v(phi)"]})


def test_garbled_tables_fail():
    with pytest.raises(MeasureError):
        measure.read_table(f"{CASES}/garbled.txt")
    # no clock column
    with pytest.raises(MeasureError):
        timing.port_delays(measure.read_table(f"{CASES}/edges.txt"), ["v(rise)"])
    # the isolation gates never open
    with pytest.raises(MeasureError):
        timing.port_delays(measure.read_table(f"{CASES}/port_timing_closed.txt"), ["v(phi)"])
    # PHI changes after the clock has stopped
    with pytest.raises(MeasureError):
        timing.port_delays(measure.read_table(f"{CASES}/port_timing_stopped.txt"), ["v(phi)"])


def test_outward_rounding():
    assert timing.floor_ns(0.2209e-9) == pytest.approx(0.220)
    assert timing.ceil_ns(0.5081e-9) == pytest.approx(0.509)
    assert timing.ceil_ns(0.5e-9) == pytest.approx(0.5)

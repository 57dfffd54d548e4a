"""Figures of the comparison with simpler headers (scripts/compare.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

from test_wake import VDD, synthetic_wake, write_record

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import compare  # noqa: E402


def test_settle_time_and_header_peak(tmp_path):
    path = write_record(tmp_path / "wake.dat", synthetic_wake())
    values, _ = compare.figures(path, VDD, reference=False)
    # VVDD - VGND ramps from 22 ns to VDD at 50 ns, so it passes 95% at 48.6 ns; wake rises at 20 ns
    assert values["settle_ns"] == pytest.approx(28.6, abs=0.1)
    # M2 and M3 together before M3 tapers, up to 20 ns after ready
    assert values["i_hdr_peak_ma"] == pytest.approx(6.5, rel=0.01)
    assert values["wake_ns"] == pytest.approx(38.0, abs=0.1)


def test_reference_wake_time_is_its_settle_time(tmp_path):
    columns = synthetic_wake()
    for name in compare.ABSENT:
        del columns[name]
    path = write_record(tmp_path / "reference.dat", columns)
    values, _ = compare.figures(path, VDD, reference=True)
    assert values["wake_ns"] == values["settle_ns"]
    assert values["settle_ns"] == pytest.approx(28.6, abs=0.1)


def test_current_edges_known_answer(tmp_path):
    path = write_record(tmp_path / "wake.dat", synthetic_wake())
    share, fall = compare.current_edges(path, VDD)
    # the header current passes 10% of its 6.5 mA peak at 23.73 ns, 3.73 ns into a 28.6 ns wake
    assert share == pytest.approx(3.73 / 28.6, abs=0.01)
    # 90% at 54.80 ns as M3 tapers, 10% at 60.32 ns as M2 parks
    assert fall == pytest.approx(5.52e-9, abs=0.05e-9)


def test_a_rail_that_never_settles_fails(tmp_path):
    path = write_record(tmp_path / "wake.dat", synthetic_wake(rail_droop_at=70.0))
    with pytest.raises(compare.NotSettled):
        compare.figures(path, VDD, reference=False)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises((compare.WaveformError, OSError)):
        compare.figures(tmp_path / "absent.dat", VDD, reference=False)

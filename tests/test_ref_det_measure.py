"""ref_det's block bench (benches/blocks/ref_det_tb.py): its ramp and threshold on known
answers, and bad inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import measure  # noqa: E402
import ref_det_tb  # noqa: E402


def test_ramp_rises_linearly_to_its_top():
    pts = ref_det_tb.ramp_points(a_max=0.3, t_ramp=10e-9, f=7e9)
    n = 70                                     # cycles in 10 ns at 7 GHz
    assert len(pts) == 4 * n
    highs = [v for _, v in pts[1::4]]          # each cycle's top
    amps = np.array(highs) - 0.8
    assert amps[0] == pytest.approx(0.0) and amps[-1] == pytest.approx(0.3 * (n - 1) / n)
    assert np.allclose(np.diff(amps), 0.3 / n)
    lows = [v for _, v in pts[0::4]]
    assert np.allclose(np.array(lows) - 0.8, -amps)      # symmetric about the common mode
    times = [t for t, _ in pts]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_threshold_reads_the_amplitude_where_ok_rises():
    t = np.linspace(0, 30e-9, 3001)
    ok = np.where(t > 12e-9, 1.2, 0.0)
    # the ramp reaches 0.3 V at 30 ns: ok rising at 12 ns reads 0.12 V
    assert ref_det_tb.threshold(t, ok, 1.2) == pytest.approx(0.12, abs=0.001)
    ok2 = np.where(t > 24e-9, 1.2, 0.0)
    assert ref_det_tb.threshold(t, ok2, 1.2) == pytest.approx(0.24, abs=0.001)


def test_threshold_refuses_ok_high_with_no_clock_or_never_rising():
    t = np.linspace(0, 30e-9, 301)
    with pytest.raises(measure.MeasureError):
        ref_det_tb.threshold(t, np.full_like(t, 1.2), 1.2)
    with pytest.raises(measure.MeasureError):
        ref_det_tb.threshold(t, np.zeros_like(t), 1.2)
    with pytest.raises(measure.MeasureError):
        ref_det_tb.threshold(t[:2], np.zeros(2), 1.2)

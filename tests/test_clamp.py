import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import clamp  # noqa: E402
from held import BenchError  # noqa: E402


def test_zero_crossing_known():
    assert clamp.zero_crossing((1.40, 3e-6), (1.50, -1e-6)) == pytest.approx(1.475)
    assert clamp.zero_crossing((1.50, -1e-6), (1.40, 3e-6)) == pytest.approx(1.475)


def test_zero_crossing_at_an_end():
    assert clamp.zero_crossing((1.40, 0.0), (1.50, -1e-6)) == pytest.approx(1.40)


@pytest.mark.parametrize("low, high", [((1.4, 1e-6), (1.5, 2e-7)), ((1.4, -1e-6), (1.5, -2e-7)),
                                       ((1.4, 1e-6), (1.4, -1e-6))])
def test_no_bracket_refused(low, high):
    with pytest.raises(BenchError):
        clamp.zero_crossing(low, high)

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("bank_steps", ROOT / "benches" / "bank_steps.py")
bank_steps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bank_steps)


def binary_bank(unit=14.0, base=460.0, error=None):
    """Capacitance of each code with unit steps; error maps a bit to its extra capacitance."""
    error = error or {}
    return [base + sum(((code >> bit) & 1) * (unit * 2 ** bit + error.get(bit, 0.0)) for bit in range(4))
            for code in range(16)]


def test_ideal_bank_is_linear():
    lsb, worst, _ = bank_steps.nonlinearity(binary_bank())
    assert lsb == pytest.approx(14.0)
    assert worst == pytest.approx(0.0, abs=1e-12)


def test_short_msb_gives_its_step():
    # MSB 7 fF short: mean step 203/15 fF, and the step 7 to 8 is 7 fF
    lsb, worst, code = bank_steps.nonlinearity(binary_bank(error={3: -7.0}))
    assert lsb == pytest.approx(203 / 15)
    assert worst == pytest.approx(1 - 7 / (203 / 15))
    assert code == 7


def test_long_msb_counts_as_a_short_one():
    # +3 fF: mean 213/15, step 17 fF; -3 fF: mean 207/15, step 11 fF
    _, worst_long, code_long = bank_steps.nonlinearity(binary_bank(error={3: 3.0}))
    _, worst_short, code_short = bank_steps.nonlinearity(binary_bank(error={3: -3.0}))
    assert code_long == code_short == 7
    assert worst_long == pytest.approx(17 / (213 / 15) - 1)
    assert worst_short == pytest.approx(1 - 11 / (207 / 15))


def from_steps(steps, base=460.0):
    caps = [base]
    for step in steps:
        caps.append(caps[-1] + step)
    return caps


@pytest.mark.parametrize("long, short", [(1, 12), (12, 1)])
def test_worst_step_in_either_order(long, short):
    steps = [14.0] * 15
    steps[long] += 4.2
    steps[short] -= 2.8
    lsb, worst, code = bank_steps.nonlinearity(from_steps(steps))
    assert lsb == pytest.approx(211.4 / 15)
    assert code == long
    assert worst == pytest.approx(18.2 / (211.4 / 15) - 1)


def test_falling_bank_is_refused():
    with pytest.raises(bank_steps.MeasurementError):
        bank_steps.nonlinearity(list(reversed(binary_bank())))
    with pytest.raises(bank_steps.MeasurementError):
        bank_steps.nonlinearity([500.0] * 16)


def test_log_of_the_drawn_bank():
    caps = bank_steps.read_log((CASES / "bank_steps_good.log").read_text())
    assert len(caps) == 16
    assert caps[0] == pytest.approx(468.157)
    assert caps[15] == pytest.approx(678.324)
    lsb, worst, _ = bank_steps.nonlinearity(caps)
    assert lsb == pytest.approx((678.324 - 468.157) / 15)
    assert worst < 0.02


@pytest.mark.parametrize("case", ["bank_steps_missing.log", "bank_steps_garbled.log", "bank_steps_bits.log"])
def test_bad_log_is_refused(case):
    with pytest.raises(bank_steps.MeasurementError):
        bank_steps.read_log((CASES / case).read_text())


def test_empty_log_is_refused():
    with pytest.raises(bank_steps.MeasurementError):
        bank_steps.read_log("")

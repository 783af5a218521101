import math

import numpy as np
import pytest

from model.trim import TrimError, TrimResult, search

CODES = 16
BUDGET = 8


class SyntheticTester:
    """Synthetic tester: the power reading as a function of code, with every call logged."""

    def __init__(self, response):
        self.response = response
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.response(code)


def resonance(peak_code, width=2.5, peak_uw=1.3):
    # Delivered power against code near the match resonance, in microwatts
    return lambda code: peak_uw / (1 + ((code - peak_code) / width) ** 2)


def check_result(result, tester):
    assert isinstance(result, TrimResult)
    assert result.count == len(tester.calls) <= BUDGET
    assert len(set(tester.calls)) == len(tester.calls), "a code was read twice"
    assert set(result.readings) == set(tester.calls)
    assert 0 <= result.code < CODES
    for neighbour in (result.code - 1, result.code + 1):
        if 0 <= neighbour < CODES:
            assert neighbour in result.readings
            assert result.readings[neighbour] <= result.reading


@pytest.mark.parametrize("peak_code", range(CODES))
def test_unimodal_every_optimum(peak_code):
    tester = SyntheticTester(resonance(peak_code))
    result = search(tester)
    check_result(result, tester)
    assert result.code == peak_code


@pytest.mark.parametrize("peak_code", [0, 3, 7, 11, 15])
@pytest.mark.parametrize("width", [0.7, 2.5, 8.0])
def test_unimodal_widths(peak_code, width):
    tester = SyntheticTester(resonance(peak_code, width))
    result = search(tester)
    check_result(result, tester)
    assert result.code == peak_code


@pytest.mark.parametrize("peak, expected", [(4.3, {4}), (4.5, {4, 5}), (4.7, {5}), (10.5, {10, 11})])
def test_peak_between_codes(peak, expected):
    tester = SyntheticTester(resonance(peak))
    result = search(tester)
    check_result(result, tester)
    assert result.code in expected


@pytest.mark.parametrize("start", [0, 4, 7, 12, 15])
@pytest.mark.parametrize("peak_code", [0, 7, 15])
def test_other_start_codes(start, peak_code):
    tester = SyntheticTester(resonance(peak_code))
    result = search(tester, start=start)
    check_result(result, tester)
    assert result.code == peak_code
    assert tester.calls[0] == start


def test_flat_response():
    tester = SyntheticTester(lambda code: 0.8)
    result = search(tester)
    check_result(result, tester)
    assert result.code == 7


@pytest.mark.parametrize("level", [0, -0.3])
def test_no_positive_reading_refused(level):
    tester = SyntheticTester(lambda code: level)
    with pytest.raises(TrimError, match="best code 7 reads"):
        search(tester)


def detuned(peak_code, peak_uw, leak_uw=0.6, width=1.5):
    # Held at 1.0 V, a detuned pump's diodes leak more than it rectifies
    return lambda code: resonance(peak_code, width, peak_uw + leak_uw)(code) - leak_uw


@pytest.mark.parametrize("peak_code", [0, 2, 5, 9, 13, 15])
def test_negative_readings_at_detuned_codes(peak_code):
    tester = SyntheticTester(detuned(peak_code, 1.0))
    result = search(tester)
    check_result(result, tester)
    assert result.code == peak_code
    assert min(result.readings.values()) < 0
    assert result.reading == pytest.approx(1.0)


@pytest.mark.parametrize("peak_code", [4, 11])
@pytest.mark.parametrize("left_leak, right_leak", [(0.3, 0.9), (0.9, 0.3)])
def test_unequal_negative_tails(peak_code, left_leak, right_leak):
    # The tails fall below zero by different amounts on the two sides
    def response(code):
        leak = left_leak if code < peak_code else right_leak
        return detuned(peak_code, 0.7, leak)(code)
    tester = SyntheticTester(response)
    result = search(tester)
    check_result(result, tester)
    assert result.code == peak_code
    assert min(result.readings.values()) < 0


def test_negative_valley_between_peaks():
    # Not a response the pump gives, but the search must still end on a
    # positive local maximum with both neighbours read
    for left, right in ((1.0, 0.5), (0.5, 1.0)):
        def response(code):
            return max(detuned(3, left)(code), detuned(12, right)(code))
        tester = SyntheticTester(response)
        result = search(tester)
        check_result(result, tester)
        assert result.code in (3, 12)
        assert result.reading > 0


def test_negative_start_reading():
    tester = SyntheticTester(detuned(1, 0.8, leak_uw=1.5))
    result = search(tester)
    check_result(result, tester)
    assert tester.calls[0] == 7 and result.readings[7] < 0
    assert result.code == 1


def test_two_peaks():
    # Peaks at 3 (higher) and 12. The first probes (7, then 10) favour the
    # right, so the search settles on the lower peak at 12. It returns a local
    # maximum with both neighbours read, never a code between the peaks.
    def response(code):
        return max(resonance(3, 1.5, 1.0)(code), resonance(12, 1.5, 0.8)(code))
    tester = SyntheticTester(response)
    result = search(tester)
    check_result(result, tester)
    assert result.code == 12


def test_two_peaks_higher_found():
    def response(code):
        return max(resonance(4, 1.5, 1.0)(code), resonance(10, 1.5, 1.2)(code))
    tester = SyntheticTester(response)
    result = search(tester)
    check_result(result, tester)
    assert result.code == 10


@pytest.mark.parametrize("seed", range(8))
@pytest.mark.parametrize("peak_code", [2, 7, 11, 14])
def test_noisy_response(seed, peak_code):
    rng = np.random.default_rng(seed)
    ideal = resonance(peak_code, width=3.0)
    tester = SyntheticTester(lambda code: ideal(code) * (1 + 0.02 * rng.standard_normal()))
    result = search(tester)
    check_result(result, tester)
    assert abs(result.code - peak_code) <= 1


def test_random_responses_stay_in_budget():
    rng = np.random.default_rng(2024)
    for _ in range(500):
        values = rng.random(CODES)
        tester = SyntheticTester(lambda code: values[code])
        result = search(tester)
        check_result(result, tester)


@pytest.mark.parametrize("bad", ["1.2", "", None, math.nan, -math.inf, math.inf, True, [1.0], 1 + 1j])
def test_garbled_reading(bad):
    ideal = resonance(9)
    tester = SyntheticTester(lambda code: bad if code == 10 else ideal(code))
    with pytest.raises(TrimError, match="code 10"):
        search(tester)


def test_garbled_first_reading():
    tester = SyntheticTester(lambda code: None)
    with pytest.raises(TrimError, match="code 7"):
        search(tester)
    assert tester.calls == [7]


def test_numpy_readings_accepted():
    ideal = resonance(5)
    tester = SyntheticTester(lambda code: np.float64(ideal(code)))
    result = search(tester)
    check_result(result, tester)
    assert result.code == 5


def test_failed_simulation():
    def read(code):
        if code == 4:
            raise RuntimeError("ngspice exited with status 1")
        return resonance(3)(code)
    with pytest.raises(TrimError, match="ngspice exited") as caught:
        search(read)
    assert isinstance(caught.value.__cause__, RuntimeError)


def test_budget_too_small_refused():
    with pytest.raises(ValueError):
        search(resonance(7), max_readings=4)
    with pytest.raises(ValueError):
        search(resonance(7), start=16)


class SettlingTester(SyntheticTester):
    """First readings off by a code-dependent error, confirmed readings exact."""

    def __init__(self, response, error):
        super().__init__(lambda code: response(code) + error(code))
        self.settled = response
        self.confirmed = []

    def confirm(self, code):
        self.confirmed.append(code)
        return self.settled(code)


def test_confirmation_keeps_a_clear_peak():
    tester = SettlingTester(resonance(9), lambda code: 0.02 * (code % 3 - 1))
    result = search(tester, confirm=tester.confirm)
    check_result(result, tester)
    assert result.code == 9
    assert sorted(tester.confirmed) == [8, 9, 10]
    assert result.reading == pytest.approx(resonance(9)(9))


@pytest.mark.parametrize("peak, low", [(10, 10), (8, 8)])
def test_confirmation_moves_to_a_higher_neighbour(peak, low):
    # The first reading at the true peak reads low, so the search stops beside it
    response = resonance(peak, width=1.5)
    tester = SettlingTester(response, lambda code: -0.5 if code == low else 0.0)
    assert abs(search(SyntheticTester(tester.response)).code - peak) == 1
    result = search(tester, confirm=tester.confirm)
    check_result(result, tester)
    assert result.code == peak
    for code in (peak - 1, peak, peak + 1):
        assert code in tester.confirmed


def test_confirmation_failure_and_garble():
    def broken(code):
        raise RuntimeError("reading reached its extension cap")
    with pytest.raises(TrimError, match="extension cap"):
        search(resonance(5), confirm=broken)
    with pytest.raises(TrimError, match="confirmed reading at code"):
        search(resonance(5), confirm=lambda code: math.nan)


def test_confirmation_within_budget():
    # The search spends all six readings, and the climb to code 1 needs a seventh
    response = resonance(1, width=0.8)
    tester = SettlingTester(response, lambda code: -0.9 if code == 1 else 0.0)
    assert search(SyntheticTester(tester.response)).count == 6
    with pytest.raises(TrimError, match="budget of 6 spent before code 0"):
        search(tester, max_readings=6, confirm=tester.confirm)
    assert search(tester, max_readings=8, confirm=tester.confirm).code == 1

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim as bench  # noqa: E402
from held import LADDER, BenchError  # noqa: E402

OMEGA = 2 * math.pi * bench.FREQ


def bank_log(caps_ff, conductance=1e-6):
    return "\n".join("bank %d = %.6e %.6e" % (code, cap * 1e-15, conductance) for code, cap in enumerate(caps_ff))


def test_bank_log_read():
    caps = [450 + 14 * code for code in range(16)]
    bank = bench.parse_bank(bank_log(caps))
    assert bank[0].imag / OMEGA == pytest.approx(450e-15)
    assert bank[15].imag / OMEGA == pytest.approx(660e-15)
    assert bank[3].real == pytest.approx(1e-6)


def test_bank_log_missing_code_refused():
    lines = bank_log([450 + 14 * code for code in range(16)]).splitlines()
    with pytest.raises(BenchError):
        bench.parse_bank("\n".join(lines[:7] + lines[8:]))


def test_pump_log_read():
    assert bench.parse_pump("noise\npump = 7.4434e-14\n") == pytest.approx(74.434e-15)


@pytest.mark.parametrize("log", ["", "pump = 7.4e-14\npump = 7.5e-14\n", "pump = seven\n"])
def test_pump_log_garbled(log):
    with pytest.raises(BenchError):
        bench.parse_pump(log)


def test_pump_deck_biases_every_ladder_node():
    state = {node: 0.05 * k for k, node in enumerate(LADDER, start=1)}
    deck = bench.pump_deck(state)
    assert "lbias10 bias10 vplate 1" in deck
    assert "lbias1 bias1 xrect.n1 1" in deck
    assert "vbias15 bias15 0 0.75" in deck


def test_pump_deck_missing_node_refused():
    state = {node: 0.5 for node in LADDER[:-1]}
    with pytest.raises(KeyError):
        bench.pump_deck(state)

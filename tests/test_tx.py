import subprocess

import numpy as np
import pytest

from fukari import tx
from fukari.spice import parse_figures

UI = 500e-12


def pwl_points(lines, name):
    """(time, volts) pairs of one PWL source in the transmitter lines."""
    start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    text = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text.append(line.lstrip("+").replace(")", ""))
    values = np.array(" ".join(text).split(), dtype=float)
    return values.reshape(-1, 2)


def crossings(points):
    """Middle times of every ramp, with the level before and after."""
    return [((t0 + t1) / 2, v0, v1) for (t0, v0), (t1, v1) in zip(points[1::2], points[2::2])]


# PRBS7

def test_prbs7_first_bits_and_period():
    bits = tx.prbs7(127 * 3)
    assert bits[:16] == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64


def test_prbs7_period_is_not_shorter():
    bits = tx.prbs7(254)
    for period in range(1, 127):
        assert bits[:127] != bits[period:period + 127]


def test_prbs7_follows_its_polynomial():
    bits = tx.prbs7(300, seed=0x25)
    history = [(0x25 >> (6 - k)) & 1 for k in range(7)]
    sequence = history + bits
    for n in range(7, len(sequence)):
        assert sequence[n] == sequence[n - 7] ^ sequence[n - 6]


def test_prbs7_bad_input():
    for count in (0, -5, 2.5):
        with pytest.raises(ValueError):
            tx.prbs7(count)
    for seed in (0, 0x80, -1):
        with pytest.raises(ValueError):
            tx.prbs7(10, seed=seed)


# Source waveform

def test_levels_and_edge_time():
    lines, sent = tx.netlist([1, 0, 1, 1, 0, 0, 1], start=2e-9, jitter=0)
    p, n = pwl_points(lines, "Vtxp"), pwl_points(lines, "Vtxn")
    assert np.allclose(p[:, 0], n[:, 0])
    diff = p[:, 1] - n[:, 1]
    assert set(np.round(diff, 6)) == {0.0, 0.8, -0.8}
    assert np.allclose((p[:, 1] + n[:, 1]) / 2, 0.9)

    # Full-swing ramps, skipping the first one that starts from zero differential
    for (t0, v0), (t1, v1) in zip(p[3::2], p[4::2]):
        assert abs(v1 - v0) == pytest.approx(0.8)
        assert 0.6 * (t1 - t0) == pytest.approx(40e-12, abs=2e-12)

    assert [bit for _, bit in sent] == [1, 0, 1, 1, 0, 0, 1]
    assert sent[3][0] == pytest.approx(2e-9 + 3 * UI)


def test_edges_sit_on_bit_boundaries():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    lines, sent = tx.netlist(bits, start=1e-9, jitter=0)
    times = [time for time, _, _ in crossings(pwl_points(lines, "Vtxp"))]
    expected = [sent[0][0]] + [sent[k][0] for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    assert np.allclose(times, expected, atol=1e-15)


def test_jitter_rms():
    bits = tx.prbs7(4000)
    lines, sent = tx.netlist(bits, start=1e-9, jitter=0.01, seed=7)
    middles = np.array([time for time, _, _ in crossings(pwl_points(lines, "Vtxp"))])
    nominal = 1e-9 + np.round((middles - 1e-9) / UI) * UI
    error = middles - nominal
    assert error.size > 1500
    assert np.sqrt(np.mean(error**2)) / UI == pytest.approx(0.01, rel=0.1)

    # Same seed, same edges
    again, _ = tx.netlist(bits, start=1e-9, jitter=0.01, seed=7)
    assert again == lines

    clean, _ = tx.netlist(bits, start=1e-9, jitter=0)
    middles = np.array([time for time, _, _ in crossings(pwl_points(clean, "Vtxp"))])
    assert np.max(np.abs(middles - (1e-9 + np.round((middles - 1e-9) / UI) * UI))) < 1e-15


def test_zero_differential_before_start():
    lines, _ = tx.netlist([1, 1, 0], start=3e-9)
    p, n = pwl_points(lines, "Vtxp"), pwl_points(lines, "Vtxn")
    before = p[:, 0] < 3e-9 - 20e-12
    assert before.sum() >= 2
    assert np.allclose(p[before, 1], n[before, 1])
    assert p[0, 0] == 0


def test_loaded_swing_in_ngspice(tmp_path):
    lines, _ = tx.netlist([0] * 6 + [1] * 6, start=1e-9, jitter=0)
    deck = "\n".join(["* transmitter into a 100 ohm load", *lines,
                      "Rload txp txn 100",
                      ".control", "set num_threads=1",
                      "tran 2p 7n",
                      "let vd = v(txp) - v(txn)",
                      "meas tran before find vd at=0.5n",
                      "meas tran low find vd at=3.5n",
                      "meas tran high find vd at=6.5n",
                      "meas tran common find v(txp) at=0.5n",
                      ".endc", ".end", ""])
    (tmp_path / "tx.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "tx.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = parse_figures(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    before, low, high, common = (figures[name] for name in ("before", "low", "high", "common"))
    assert before == pytest.approx(0, abs=1e-6)
    assert high - low == pytest.approx(0.8, rel=0.005)
    assert high == pytest.approx(-low, rel=0.005)
    assert common == pytest.approx(0.9, abs=1e-6)


def test_bad_input():
    with pytest.raises(ValueError):
        tx.netlist([], start=1e-9)
    with pytest.raises(ValueError):
        tx.netlist([1, 0], start=1e-9, ui=-500e-12)
    with pytest.raises(ValueError):
        tx.netlist([1, 2, 0], start=1e-9)
    with pytest.raises(ValueError):
        tx.netlist([1, 0], start=-1e-9)
    with pytest.raises(ValueError):
        tx.netlist([1, 0], start=float("nan"))
    with pytest.raises(ValueError):
        tx.netlist([1, 0], start=0.0)
    with pytest.raises(ValueError):
        tx.netlist([1, 0, 1], start=1e-9, jitter=-0.01)

import numpy as np
import pytest

from fukari import measure
from fukari.measure import MeasurementError

UI = 500e-12


def nrz(bits, amplitude=0.1, edge=100e-12, step=5e-12, shifts=None):
    """Differential NRZ with linear edges; shifts moves single crossings in time."""
    time = np.arange(0, len(bits) * UI, step)
    level = np.where(np.asarray(bits) > 0, amplitude, -amplitude)
    trace = np.full(time.shape, level[0])
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        centre = index * UI + (shifts or {}).get(index, 0.0)
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        trace = np.where(time >= centre - edge / 2, level[index - 1] + (level[index] - level[index - 1]) * ramp, trace)
        trace = np.where(time >= centre + edge / 2, level[index], trace)
    return time, trace


# words and bit order

def test_sample_words_reads_bit_zero_first():
    time = np.linspace(0, 8e-9, 8001)
    clock = np.where(np.mod(time, 4e-9) < 2e-9, 1.8, 0.0)
    bit0 = np.where(time < 4e-9, 1.8, 0.0)
    bit1 = np.where(time < 4e-9, 0.0, 1.8)
    words = measure.sample_words(time, clock, [bit0, bit1], 1.8)
    assert words.tolist() == [[1, 0], [0, 1]]
    assert measure.serialise(words).tolist() == [1, 0, 0, 1]


def test_sample_words_rejects_short_trace():
    with pytest.raises(MeasurementError):
        measure.sample_words([0, 1e-9], [0, 1.8], [[0.0]], 1.8)


def test_serialise_rejects_garbled_words():
    with pytest.raises(MeasurementError):
        measure.serialise([[0, 2]])
    with pytest.raises(MeasurementError):
        measure.serialise([])


# bit comparison

def prbs(count):
    state, bits = 0x7F, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def test_compare_counts_errors_after_alignment():
    sent = prbs(400)
    received = sent[13:313].copy()
    received[[100, 150, 200]] ^= 1
    errors, compared, offset = measure.compare_bits(received, sent, skip=40)
    assert (errors, offset) == (3, 13)
    assert compared == 300 - (40 - 13)


def test_compare_skips_channel_fill():
    sent = prbs(400)
    received = sent[:300].copy()
    received[:40] ^= 1
    assert measure.compare_bits(received, sent, skip=40)[0] == 0


def test_compare_never_inverts():
    sent = prbs(400)
    errors, compared, _ = measure.compare_bits(1 - sent[:300], sent, skip=40)
    assert errors > compared // 4


def test_compare_catches_reversed_word_order():
    sent = prbs(400)
    words = sent[8:328].reshape(-1, 8)[:, ::-1]
    errors, compared, _ = measure.compare_bits(measure.serialise(words), sent, skip=40)
    assert errors > compared // 8


def test_compare_rejects_missing_bits():
    with pytest.raises(MeasurementError):
        measure.compare_bits([], prbs(10), skip=0)
    with pytest.raises(MeasurementError):
        measure.compare_bits([0, 1, 3], prbs(10), skip=0)


# Alexander votes

def test_votes_early_and_late():
    data = np.array([0, 1, 1, 0, 1, 0])
    # edge[n] lies between data[n-1] and data[n]
    edge = np.array([0, 0, 1, 1, 1, 1])
    assert measure.alexander_votes(data, edge) == (3, 1)
    assert measure.alexander_votes(data, np.array([0, 0, 1, 1, 0, 1])) == (4, 0)
    assert measure.alexander_votes(data, np.array([0, 1, 1, 0, 1, 0])) == (0, 4)


def test_votes_need_equal_streams():
    with pytest.raises(MeasurementError):
        measure.alexander_votes([0, 1, 0], [0, 1])


# eye

def test_eye_of_clean_signal():
    bits = prbs(64)
    time, trace = nrz(bits, amplitude=0.1, edge=100e-12)
    width, height, _ = measure.eye(time, trace, UI, 2 * UI, 60 * UI)
    assert width == pytest.approx(1.0, abs=0.02)
    assert height == pytest.approx(0.2, abs=0.002)


def test_eye_width_shrinks_with_crossing_spread():
    bits = prbs(64)
    changes = [index for index in range(1, 64) if bits[index] != bits[index - 1]]
    shifts = {changes[4]: 50e-12, changes[9]: -50e-12}
    time, trace = nrz(bits, shifts=shifts)
    width, _, _ = measure.eye(time, trace, UI, 2 * UI, 60 * UI)
    assert width == pytest.approx(0.8, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_eye_height_takes_worst_levels_in_either_order(order):
    bits = prbs(64)
    time, trace = nrz(bits, amplitude=0.1)
    scale = np.ones_like(trace)
    half = time.size // 2
    low, high = (slice(0, half), slice(half, None))[::order]
    scale[low] = np.where(trace[low] > 0, 0.8, 0.6)
    scale[high] = np.where(trace[high] > 0, 1.0, 0.9)
    _, height, _ = measure.eye(time, trace * scale, UI, 2 * UI, 60 * UI)
    assert height == pytest.approx(0.08 + 0.06, abs=0.002)


def test_eye_rejects_flat_or_short_signal():
    time = np.linspace(0, 20 * UI, 2001)
    with pytest.raises(MeasurementError):
        measure.eye(time, np.full(time.shape, 0.1), UI, 0, 20 * UI)
    with pytest.raises(MeasurementError):
        measure.eye(time, np.sin(time / UI), UI, 0, 2 * UI)
    with pytest.raises(MeasurementError):
        measure.eye(time, np.full(time.shape, np.nan), UI, 0, 20 * UI)


# energy

def test_energy_per_bit_of_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = 10e-3 + 2e-3 * np.sin(2 * np.pi * time / 1e-9)
    energy = measure.energy_per_bit(time, current, 1.8, 2e9, 0, 100e-9)
    assert energy == pytest.approx(9e-12, rel=1e-3)


def test_energy_rejects_swapped_sign_and_empty_window():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit(time, np.full(time.shape, -10e-3), 1.8, 2e9, 0, 100e-9)
    with pytest.raises(MeasurementError):
        measure.energy_per_bit(time, np.full(time.shape, 10e-3), 1.8, 2e9, 200e-9, 300e-9)


# output delay after the word clock

def test_output_delays_min_and_max():
    time = np.linspace(0, 16e-9, 16001)
    clock = np.where(np.mod(time, 4e-9) < 2e-9, 1.8, 0.0)
    late = np.where(np.mod(time - 0.6e-9, 8e-9) < 4e-9, 1.8, 0.0)
    early = np.where(np.mod(time - 0.2e-9, 8e-9) < 4e-9, 0.0, 1.8)
    low, high = measure.output_delays(time, clock, [late, early], 1.8, after=1e-9)
    assert low == pytest.approx(0.2e-9, abs=2e-12)
    assert high == pytest.approx(0.6e-9, abs=2e-12)
    low2, high2 = measure.output_delays(time, clock, [early, late], 1.8, after=1e-9)
    assert (low2, high2) == (low, high)

import numpy as np
import pytest

from fukari import channel
from fukari.spice import SimulationError


def db(value):
    return 20 * np.log10(np.abs(value))


@pytest.fixture(scope="module")
def ladder():
    return channel.subckt_text()


@pytest.fixture(scope="module")
def sweep(ladder, tmp_path_factory):
    return channel.ladder_sdd21(tmp_path_factory.mktemp("ac"), 1e6, 5e9, 40, subckt=ladder)


@pytest.fixture(scope="module")
def pulse(ladder, tmp_path_factory):
    return channel.ladder_pulse(tmp_path_factory.mktemp("pulse"), subckt=ladder)


# Analytic model

def test_analytic_loss_at_1ghz():
    assert db(channel.analytic_sdd21(1e9)[0]) == pytest.approx(-14.0, abs=0.3)


def test_analytic_lossless_line_is_a_pure_delay(monkeypatch):
    for name in ("R_DC", "R_SKIN", "TAN_DELTA"):
        monkeypatch.setattr(channel, name, 0.0)
    freq = np.array([1e6, 1e8, 1e9, 3e9])
    delay = channel.LENGTH * np.sqrt(channel.EPS_R) / channel.LIGHT
    assert delay == pytest.approx(2.0014e-9, rel=1e-4)
    assert np.allclose(channel.analytic_sdd21(freq), np.exp(-2j * np.pi * freq * delay), atol=1e-9)


def test_analytic_dc_is_the_series_resistance():
    expected = 100 / (100 + channel.R_DC * channel.LENGTH)
    assert channel.analytic_sdd21([0.0])[0] == pytest.approx(expected)
    assert abs(channel.analytic_sdd21([1.0])[0]) == pytest.approx(expected, rel=1e-3)


def test_permittivity_at_1ghz():
    eps = channel.permittivity(1e9)[0]
    assert eps.real == pytest.approx(channel.EPS_R, rel=1e-9)
    assert -eps.imag / eps.real == pytest.approx(channel.TAN_DELTA, rel=1e-9)


def test_peak_time_of_a_known_pulse():
    time = np.arange(4000) * 1e-12
    wave = np.exp(-0.5 * ((time - 1.2345e-9) / 150e-12) ** 2)
    assert channel.peak_time(time, wave) == pytest.approx(1.2345e-9, abs=0.05e-12)
    assert channel.pulse_delay(time, wave) == pytest.approx(1.2345e-9 - (channel.EDGE + channel.UI) / 2,
                                                            abs=0.05e-12)


# Ladder against the analytic model

def test_ladder_size(ladder):
    assert ladder.splitlines()[1] == ".subckt channel txp txn rxp rxn vss"
    assert 1000 < channel.element_count(ladder) < 2500
    assert not any(line.split()[0][0].upper() in "OTYU" for line in ladder.splitlines()[2:-1])


def test_ladder_loss_at_1ghz(ladder, tmp_path):
    freq, sdd21 = channel.ladder_sdd21(tmp_path, 1e9, 1e9, subckt=ladder)
    assert freq[0] == pytest.approx(1e9)
    assert db(sdd21[0]) == pytest.approx(-14.0, abs=0.3)


def test_ladder_magnitude_follows_analytic(sweep):
    freq, sdd21 = sweep
    band = (freq >= 10e6) & (freq <= 3e9 * 1.001)
    assert band.sum() > 90
    error = db(sdd21[band]) - db(channel.analytic_sdd21(freq[band]))
    assert np.max(np.abs(error)) < 0.5


def test_ladder_phase_follows_analytic(sweep):
    freq, sdd21 = sweep
    analytic = channel.analytic_sdd21(freq)
    phase = np.unwrap(np.angle(sdd21))
    reference = np.unwrap(np.angle(analytic))
    band = (freq >= 10e6) & (freq <= 3e9 * 1.001)
    assert np.max(np.abs(np.degrees(phase - reference)[band])) < 2.0

    # Group delay from 100 MHz, below which the internal inductance makes it climb steeply
    omega = 2 * np.pi * freq
    error = np.gradient(reference, omega) - np.gradient(phase, omega)
    band = (freq >= 100e6) & (freq <= 3e9 * 1.001)
    assert np.max(np.abs(error[band])) < 15e-12


def test_pulse_matches_fft(pulse):
    time, wave = pulse
    ref_time, reference = channel.analytic_pulse()
    assert np.allclose(time[:10], ref_time[:10], atol=1e-15)
    ladder = np.interp(ref_time, time, wave)
    assert wave.max() == pytest.approx(reference.max(), rel=0.05)
    assert reference.max() == pytest.approx(0.193, abs=0.002)
    assert np.sqrt(np.mean((ladder - reference) ** 2)) < 0.01 * reference.max()
    assert np.max(np.abs(ladder - reference)) < 0.03 * reference.max()


def test_absolute_delay(pulse):
    assert channel.analytic_delay() == pytest.approx(2.282e-9, abs=2e-12)
    assert channel.pulse_delay(*pulse) == pytest.approx(channel.analytic_delay(), abs=5e-12)


def test_delay_check_catches_one_percent(tmp_path):
    time, wave = channel.ladder_pulse(tmp_path, step=2e-12, subckt=channel.subckt_text(channel.LENGTH * 1.01))
    error = channel.pulse_delay(time, wave) - channel.analytic_delay()
    assert error > 5e-12
    assert error == pytest.approx(0.01 * channel.analytic_delay(), rel=0.2)


# Bad input

def test_bad_length():
    for length in (-0.3, 0.0, float("nan")):
        with pytest.raises(ValueError):
            channel.analytic_sdd21([1e9], length)
        with pytest.raises(ValueError):
            channel.subckt_text(length)


def test_bad_frequencies():
    for freq in ([1e9, float("nan")], [], [-1e9], [float("inf")]):
        with pytest.raises(ValueError):
            channel.analytic_sdd21(freq)


def test_failed_run_raises(tmp_path):
    with pytest.raises(SimulationError):
        channel.ladder_sdd21(tmp_path, subckt="* no channel here")
    broken = channel.subckt_text().replace("Lp0 ", "Lp0 txp ", 1)
    with pytest.raises(SimulationError):
        channel.ladder_pulse(tmp_path, subckt=broken)


def test_garbled_pulse_raises():
    time = np.arange(100) * 1e-12
    with pytest.raises(ValueError):
        channel.peak_time(time, np.full(100, np.nan))
    with pytest.raises(ValueError):
        channel.peak_time(time, time)
    with pytest.raises(ValueError):
        channel.peak_time(time[:2], time[:2])

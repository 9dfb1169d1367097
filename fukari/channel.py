"""Bench channel: a 30 cm FR-4 differential stripline as an RLGC model and as a SPICE ladder."""

import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from fukari.spice import SimulationError

# Line, per unit length of one conductor
LIGHT = 299792458.0
LENGTH = 0.30           # m, trace length of the bench
EPS_R = 4.0             # FR-4 at 1 GHz, usual for glass-epoxy laminate
TAN_DELTA = 0.02        # FR-4 at 1 GHz, usual for standard laminate
Z_ODD = 50.0            # ohm, half of the 100 ohm differential impedance
Z_EVEN = 60.0           # ohm, a loosely coupled edge-coupled stripline pair
R_DC = 30.0             # ohm/m, a narrow trace of about 35 um by 17 um copper
R_SKIN = 1.6444e-2      # ohm/(m sqrt(Hz)), sets SDD21 to -14.0 dB at 1 GHz
DEBYE_LOW = 1e6         # Hz, wideband Debye edges, so tan delta is flat well past both
DEBYE_HIGH = 1e11       # ends of the band that the lane uses
REFERENCE = 50.0        # ohm per side, the 100 ohm differential reference

# Ladder
SECTIONS = 150          # about 13 ps of line each
LOSS_EVERY = 5          # LC sections per skin and dielectric group
SKIN_POLES = np.array([2.42e6, 22.1e6, 94.2e6, 423e6, 1.85e9, 30e9])
DIELECTRIC_POLES = np.array([30e6, 300e6, 3e9])
FIT_BAND = (10e6, 4e9)

# Test bit, the transmitter's edges
UI = 500e-12
EDGE = 40e-12 / 0.6


def _check_length(length):
    if not np.isfinite(length) or length <= 0:
        raise ValueError(f"channel length must be positive, got {length}")


def _check_freq(freq):
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    if freq.size == 0 or not np.all(np.isfinite(freq)) or np.any(freq < 0):
        raise ValueError("frequencies must be finite and not negative")
    return freq


def permittivity(freq):
    """Complex relative permittivity (eps' - j eps'') of the wideband Debye dielectric."""
    jw = 2j * np.pi * _check_freq(freq)
    w_low, w_high, w_ref = 2 * np.pi * DEBYE_LOW, 2 * np.pi * DEBYE_HIGH, 2 * np.pi * 1e9
    slope = TAN_DELTA * EPS_R / (np.arctan(w_ref / w_low) - np.arctan(w_ref / w_high))
    eps_inf = EPS_R - slope * 0.5 * np.log((w_high**2 + w_ref**2) / (w_low**2 + w_ref**2))
    return eps_inf + slope * np.log((w_high + jw) / (w_low + jw))


def line_constants():
    """Self and mutual inductance, capacitance to ground and coupling capacitance per metre."""
    speed = LIGHT / np.sqrt(EPS_R)
    l_odd, l_even = Z_ODD / speed, Z_EVEN / speed
    c_odd, c_even = 1 / (Z_ODD * speed), 1 / (Z_EVEN * speed)
    return {"L": (l_even + l_odd) / 2, "M": (l_even - l_odd) / 2,
            "Cg": c_even, "Cm": (c_odd - c_even) / 2}


def skin_impedance(freq):
    """Conductor impedance per metre, internal inductance included."""
    return R_DC + R_SKIN * np.sqrt(_check_freq(freq)) * (1 + 1j)


def _propagation(freq):
    """Odd-mode series impedance, shunt admittance and propagation constant per metre."""
    constants = line_constants()
    jw = 2j * np.pi * freq
    z = skin_impedance(freq) + jw * (constants["L"] - constants["M"])
    y = jw * (constants["Cg"] + 2 * constants["Cm"]) * permittivity(freq) / EPS_R
    return z, y, np.sqrt(z * y)


def analytic_sdd21(freq, length=LENGTH):
    """Mixed-mode SDD21 of the pair, which for a symmetric pair is its odd mode in 50 ohm."""
    _check_length(length)
    freq = _check_freq(freq)
    dc = freq == 0
    z, y, gamma = _propagation(np.where(dc, 1.0, freq))
    zc, zr = np.sqrt(z / y), REFERENCE
    s21 = 2 * zc * zr / ((zc**2 + zr**2) * np.sinh(gamma * length) + 2 * zc * zr * np.cosh(gamma * length))

    # The telegrapher form is 0/0 at DC, where the line is only its resistance
    return np.where(dc, 2 * zr / (2 * zr + R_DC * length), s21)


def pulse_spectrum(freq, center):
    """Spectrum of one 1 V bit with linear edges, centred on `center`."""
    freq = _check_freq(freq)
    return UI * np.sinc(freq * UI) * np.sinc(freq * EDGE) * np.exp(-2j * np.pi * freq * center)


def bit_center():
    """Centre of the test bit, which starts its rising ramp at time zero."""
    return (EDGE + UI) / 2


def analytic_pulse(step=1e-12, span=12e-9, length=LENGTH):
    """Differential pulse response at 50 ohm loads for a 1 V differential source bit.

    The FFT window is far longer than the span kept, so that the skin-effect tail
    does not wrap around into it."""
    _check_length(length)
    count = int(round(256e-9 / step))
    freq = np.fft.rfftfreq(count, step)

    # A matched source launches half of its open-circuit voltage
    spectrum = analytic_sdd21(freq, length) * pulse_spectrum(freq, bit_center()) / 2
    wave = np.fft.irfft(spectrum, count) / step
    kept = int(round(span / step))
    return np.arange(kept) * step, wave[:kept]


def peak_time(time, wave):
    """Time of the largest sample, refined by a parabola through its neighbours."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.size < 3 or time.size != wave.size or not np.all(np.isfinite(wave)) \
            or not np.all(np.isfinite(time)):
        raise ValueError("pulse response is empty or garbled")
    index = int(np.argmax(wave))
    if index == 0 or index == wave.size - 1:
        raise ValueError("pulse peak sits at the edge of the record")
    left, middle, right = wave[index - 1:index + 2]
    curvature = left - 2 * middle + right
    if curvature >= 0:
        raise ValueError("pulse peak is flat")
    shift = 0.5 * (left - right) / curvature
    return time[index] + shift * (time[index + 1] - time[index])


def pulse_delay(time, wave):
    """Delay from the centre of the source bit to the peak of the received pulse."""
    return peak_time(time, wave) - bit_center()


def analytic_delay(length=LENGTH):
    return pulse_delay(*analytic_pulse(length=length))


def _fit(basis, target):
    """Non-negative least squares of relative error."""
    weight = 1 / np.abs(target)
    matrix = basis * weight[:, None]
    goal = target * weight
    solution, _ = nnls(np.vstack([matrix.real, matrix.imag]), np.concatenate([goal.real, goal.imag]))
    return solution


def dielectric_branches():
    """Lossless fraction of every capacitance and its series R-C branches.

    Branches are (capacitance fraction, time constant), fitted to the Debye permittivity."""
    freq = np.geomspace(*FIT_BAND, 200)
    jw = 2j * np.pi * freq[:, None]
    tau = 1 / (2 * np.pi * DIELECTRIC_POLES)
    basis = np.hstack([np.ones_like(jw), 1 / (1 + jw * tau)])
    fraction = _fit(basis, permittivity(freq) / EPS_R)
    return fraction[0], [(f, t) for f, t in zip(fraction[1:], tau) if f > 0]


def _chain(*matrices):
    out = matrices[0]
    for matrix in matrices[1:]:
        out = np.einsum("fij,fjk->fik", out, matrix)
    return out


def _series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([zero, one], -1)], -2)


def _shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.stack([np.stack([one, zero], -1), np.stack([y, one], -1)], -2)


def group_impedance(freq, length=LENGTH):
    """Conductor impedance that one loss group needs for the analytic propagation constant.

    We solve the periodic cell of LOSS_EVERY lumped sections for the series impedance that
    gives the analytic Bloch propagation. This folds the dispersion of the lumped sections
    and the lumping of the loss into the skin fit, which costs fewer elements than sections."""
    _check_length(length)
    freq = _check_freq(freq)
    constants = line_constants()
    delta = length / SECTIONS
    jw = 2j * np.pi * freq
    c_odd = constants["Cg"] + 2 * constants["Cm"]
    c_fraction, dielectric = dielectric_branches()
    y_node = jw * c_odd * delta * c_fraction
    y_loss = sum(jw * fraction * c_odd * delta * LOSS_EVERY / (1 + jw * tau) for fraction, tau in dielectric)
    z_inductor = jw * (constants["L"] - constants["M"]) * delta

    # Cell from one loss node to the next, the skin network sitting ahead of the first inductor
    head = _shunt(y_node / 2 + y_loss)
    rest = [_series(z_inductor)]
    for _ in range(LOSS_EVERY - 1):
        rest += [_shunt(y_node), _series(z_inductor)]
    tail = _chain(*rest, _shunt(y_node / 2))

    # The trace is linear in the added series impedance
    bare = np.einsum("fii->f", _chain(head, tail))
    unit = np.zeros((freq.size, 2, 2), complex)
    unit[:, 0, 1] = 1
    slope = np.einsum("fii->f", _chain(head, unit, tail))
    _, _, gamma = _propagation(freq)
    return (2 * np.cosh(gamma * delta * LOSS_EVERY) - bare) / slope


def skin_branches(length=LENGTH):
    """Parallel R-L branches of one loss group, in series with its DC resistance."""
    freq = np.geomspace(*FIT_BAND, 200)
    jw = 2j * np.pi * freq[:, None]
    tau = 1 / (2 * np.pi * SKIN_POLES)
    group = length / SECTIONS * LOSS_EVERY
    resistance = _fit(jw * tau / (1 + jw * tau), group_impedance(freq, length) - R_DC * group)
    return [(r, r * t) for r, t in zip(resistance, tau) if r > 0]


def subckt_text(length=LENGTH):
    """The coupled ladder as `.subckt channel txp txn rxp rxn vss`."""
    _check_length(length)
    if SECTIONS % LOSS_EVERY:
        raise ValueError("SECTIONS must be a multiple of LOSS_EVERY")
    constants = line_constants()
    delta = length / SECTIONS
    group = delta * LOSS_EVERY
    skin = skin_branches(length)
    c_fraction, dielectric = dielectric_branches()
    lines = [f"* {length * 100:g} cm FR-4 stripline pair as a coupled RLGC ladder",
             ".subckt channel txp txn rxp rxn vss"]

    def node(side, index):
        if index == 0:
            return f"tx{side}"
        if index == SECTIONS:
            return f"rx{side}"
        return f"{side}{index}"

    def shunt(index, lossy):
        out = []
        weight = 0.5 if index in (0, SECTIONS) else 1.0
        p, n = node("p", index), node("n", index)
        places = (("p", p, "vss", constants["Cg"]), ("n", n, "vss", constants["Cg"]), ("m", p, n, constants["Cm"]))
        for name, a, b, cap in places:
            out.append(f"C{name}{index} {a} {b} {cap * delta * weight * c_fraction:.6e}")
        for pole, (fraction, tau) in enumerate(dielectric if lossy else []):
            for name, a, b, cap in places:
                branch = cap * group * fraction
                inner = f"d{name}{index}_{pole}"
                out.append(f"Rd{name}{index}_{pole} {a} {inner} {tau / branch:.6e}")
                out.append(f"Cd{name}{index}_{pole} {inner} {b} {branch:.6e}")
        return out

    def series(index, lossy):
        out = []
        for side in "pn":
            start, end = node(side, index), node(side, index + 1)
            if lossy:
                chain = [start] + [f"s{side}{index}_{k}" for k in range(len(skin) + 1)]
                out.append(f"Rs{side}{index} {chain[0]} {chain[1]} {R_DC * group:.6e}")
                for k, (r, l) in enumerate(skin):
                    out.append(f"Rs{side}{index}_{k} {chain[k + 1]} {chain[k + 2]} {r:.6e}")
                    out.append(f"Ls{side}{index}_{k} {chain[k + 1]} {chain[k + 2]} {l:.6e}")
                start = chain[-1]
            out.append(f"L{side}{index} {start} {end} {constants['L'] * delta:.6e}")
        out.append(f"K{index} Lp{index} Ln{index} {constants['M'] / constants['L']:.6f}")
        return out

    # Loss groups centred in every run of LOSS_EVERY sections
    middle = LOSS_EVERY // 2
    for index in range(SECTIONS + 1):
        lines += shunt(index, index % LOSS_EVERY == middle)
        if index < SECTIONS:
            lines += series(index, index % LOSS_EVERY == middle)
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def write_subckt(path, length=LENGTH):
    path = Path(path)
    path.write_text(subckt_text(length))
    return path


def element_count(text):
    return sum(1 for line in text.splitlines() if re.match(r"[RLCK]", line))


def _ngspice(run_dir, name, deck, output):
    """Run one deck of plain elements and return the rows of the data file that it writes."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    data = run_dir / output
    data.unlink(missing_ok=True)
    (run_dir / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                                capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past 600 s") from None
    text = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(text)

    # ngspice can exit 0 after an error, so the log and the data file are checked too
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|failed|singular matrix|timestep too small", line, re.I)]
    if result.returncode != 0 or bad or not data.exists():
        raise SimulationError(f"{name}: ngspice failed ({result.returncode}): "
                              + "; ".join(bad[:3]) + f" (see {run_dir / name}.log)")
    try:
        rows = np.loadtxt(data, ndmin=2)
    except ValueError as garbled:
        raise SimulationError(f"{name}: garbled data in {data}: {garbled}") from None
    if rows.size == 0 or not np.all(np.isfinite(rows)):
        raise SimulationError(f"{name}: empty or garbled data in {data}")
    return rows


def _testbench(subckt, sources, control):
    return "\n".join([
        "* channel testbench, 50 ohm per side at both ends",
        subckt.rstrip(),
        *sources,
        "Rtp sp txp 50",
        "Rtn sn txn 50",
        "Xch txp txn rxp rxn 0 channel",
        "Rlp rxp 0 50",
        "Rln rxn 0 50",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        ""])


def ladder_sdd21(run_dir, start=1e6, stop=5e9, per_decade=40, subckt=None):
    """SDD21 of the ladder from an ngspice ac run, as (freq, complex SDD21).

    A start equal to the stop runs that one frequency."""
    sweep = f"lin 1 {start:g} {stop:g}" if start == stop else f"dec {per_decade} {start:g} {stop:g}"
    deck = _testbench(subckt or subckt_text(),
                      ["Vsp sp 0 dc 0 ac 0.5", "Vsn sn 0 dc 0 ac 0.5 180"],
                      [f"ac {sweep}",
                       "let vd = v(rxp) - v(rxn)",
                       "wrdata sdd21.txt real(vd) imag(vd)"])
    rows = _ngspice(run_dir, "channel_ac", deck, "sdd21.txt")
    if rows.shape[1] != 4:
        raise SimulationError("channel_ac: unexpected columns in sdd21.txt")

    # 1 V differential from a matched source launches 0.5 V
    return rows[:, 0], 2 * (rows[:, 1] + 1j * rows[:, 3])


def ladder_pulse(run_dir, step=1e-12, span=12e-9, subckt=None):
    """Differential pulse response of the ladder to one 1 V differential bit, as (time, volts)."""
    width = UI - EDGE
    deck = _testbench(subckt or subckt_text(),
                      [f"Vsp sp 0 pulse(0 0.5 0 {EDGE:.6e} {EDGE:.6e} {width:.6e} 1)",
                       f"Vsn sn 0 pulse(0 -0.5 0 {EDGE:.6e} {EDGE:.6e} {width:.6e} 1)"],
                      [f"tran {step:g} {span:g} 0 {step:g}",
                       "let vd = v(rxp) - v(rxn)",
                       "linearize vd",
                       "wrdata pulse.txt vd"])
    rows = _ngspice(run_dir, "channel_pulse", deck, "pulse.txt")
    if rows.shape[1] != 2:
        raise SimulationError("channel_pulse: unexpected columns in pulse.txt")
    return rows[:, 0], rows[:, 1]

"""Model parameters from the block decks at one corner."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from fukari import channel, interp, spice

DECKS = spice.ROOT / "benches" / "decks"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CORNER_DIR = spice.ROOT / "model" / "corners"
TT_PARAMS = CORNER_DIR / "tt.params"

UI = 500e-12
PAD_STEP = 10e-12           # s, grid of the pad step table
PAD_SPAN = 64e-9            # s, step table length, one PRBS7 period
FINE = 1e-12                # s, grid of the channel calculation
WINDOW = 2 ** 18            # points of the channel calculation, 262 ns at FINE
TX_SWING = 0.8              # V differential into 100 ohm, as fukari/tx.py sends it
TX_EDGE = 40e-12 / 0.6      # s, the whole linear ramp of a 40 ps 20-80 % edge
TX_SOURCE = 50.0            # ohm per side
TX_PAD = 200e-15            # F per side

# No deck gives the samplers' input-referred noise, so we take the budget's 2 mV rms.
NOISE_MV = 2.0

# trim codes of the short trim table
TRIM_CODES = (-127, -96, -64, -32, 0, 32, 64, 96, 127)

# No deck measures how long the steering takes to move the clock. The routed logic drives
# the steering about 3.0 ns after ck250 at ss_100C_1v60, almost all of it its clock tree and
# clock to output (flow note), and the interpolator's load pole and cml2cmos add about 200 ps.
# We take that slow figure at every corner.
STEER_DELAY_PS = 3200.0

# figures that the distance to the typical set compares
KEY_FREQUENCIES = (1e8, 5e8, 1e9, 2e9)
KEY_SCALARS = ("ctle_swing_mv", "aperture_ps", "regen_tau_ps", "c_in_ff", "r_term_ohm", "ck250_delay_ps")


class ParameterError(ValueError):
    pass


# rational fit

def _basis(s, poles):
    """Real basis of a pole set: 1/(s - a) for a real pole, and two functions for each pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def _solve(matrix, target, weight):
    stacked = np.vstack([(matrix * weight[:, None]).real, (matrix * weight[:, None]).imag])
    goal = np.concatenate([(target * weight).real, (target * weight).imag])
    solution, *_ = np.linalg.lstsq(stacked, goal, rcond=None)
    return solution


def _relocate(s, response, poles, weight):
    """One vector-fitting pass: the zeros of the weighting function become the new poles."""
    phi = _basis(s, poles)
    count = phi.shape[1]
    matrix = np.hstack([phi, np.ones((s.size, 1)), -response[:, None] * phi])
    solution = _solve(matrix, response, weight)
    sigma = solution[count + 1:]
    state = np.zeros((count, count))
    drive = np.zeros(count)
    k = 0
    for pole in poles:
        if pole.imag == 0:
            state[k, k] = pole.real
            drive[k] = 1
            k += 1
        else:
            state[k:k + 2, k:k + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            drive[k] = 2
            k += 2
    zeros = np.linalg.eigvals(state - np.outer(drive, sigma))
    zeros = np.where(zeros.real > 0, -zeros.conjugate(), zeros)
    return np.array([z for z in zeros if z.imag >= 0])


def vector_fit(freq, response, order, passes=30):
    """Poles, residues (each pair listed once with its conjugate) and direct term of a rational fit."""
    freq = np.asarray(freq, float)
    response = np.asarray(response, complex)
    if freq.size < 3 * order or not np.all(np.isfinite(response)) or np.any(freq <= 0):
        raise ParameterError("the ac response is too short or not finite for the fit")
    # frequencies in GHz keep the least-squares problems well conditioned
    scale = 2 * np.pi * 1e9
    s = 2j * np.pi * freq / scale
    weight = 1 / np.abs(response)
    peaks = 2 * np.pi * np.geomspace(freq[0] * 3, freq[-1], order // 2) / scale
    poles = -peaks / 100 + 1j * peaks
    for _ in range(passes):
        poles = _relocate(s, response, poles, weight)
    solution = _solve(np.hstack([_basis(s, poles), np.ones((s.size, 1))]), response, weight)
    full_poles, residues = [], []
    k = 0
    for pole in poles:
        if pole.imag == 0:
            full_poles.append(complex(pole.real, 0.0))
            residues.append(complex(solution[k], 0.0))
            k += 1
        else:
            full_poles += [pole, pole.conjugate()]
            residue = complex(solution[k], solution[k + 1])
            residues += [residue, residue.conjugate()]
            k += 2
    return np.array(full_poles) * scale, np.array(residues) * scale, float(solution[-1])


def rational(freq, poles, residues, direct):
    s = 2j * np.pi * np.asarray(freq, float)[:, None]
    return direct + np.sum(residues / (s - poles), axis=1)


def fit_front(freq, response, orders=(4, 6, 8, 10), tolerance=0.002):
    """The lowest order whose largest relative error up to 10 GHz stays within the tolerance."""
    band = freq <= 1e10
    best = None
    for order in orders:
        poles, residues, direct = vector_fit(freq, response, order)
        error = float(np.max(np.abs(rational(freq[band], poles, residues, direct) / response[band] - 1)))
        if np.all(poles.real < 0) and (best is None or error < best[3]):
            best = (poles, residues, direct, error)
        if best is not None and best[3] <= tolerance:
            break
    if best is None or best[3] > 5 * tolerance:
        raise ParameterError(f"no stable fit of the front end within {5 * tolerance:.0%}")
    return best


def read_ac(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such ac table")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as garbled:
        raise ParameterError(f"{path}: garbled: {garbled}") from None
    if rows.shape[0] < 30 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise ParameterError(f"{path}: expected rows of frequency, real and imaginary parts")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise ParameterError(f"{path}: frequencies do not rise")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


# limiter

def limiter(linear, level, order):
    return linear / (1 + np.abs(linear / level) ** order) ** (1 / order)


def fit_limiter(inputs_mv, outputs_mv):
    """Level and sharpness of the limiter behind the linear gain, from peak-to-peak sine figures."""
    inputs = np.asarray(inputs_mv, float)
    outputs = np.asarray(outputs_mv, float)
    if inputs.size < 4 or inputs.size != outputs.size or np.any(inputs <= 0) or np.any(outputs <= 0):
        raise ParameterError("the swing deck gave too few or non-positive amplitudes")

    def residual(x):
        gain, level, order = np.exp(x)
        return np.log(2 * limiter(gain * inputs / 2, level, order) / outputs)

    start = np.log([outputs[0] / inputs[0], outputs.max() / 2, 2.0])
    fit = least_squares(residual, start)
    gain, level, order = np.exp(fit.x)
    return float(level), float(order), float(np.max(np.abs(fit.fun)))


# channel

def pad_transfer(freq, c_in, r_term, length=channel.LENGTH):
    """Pad voltage over the TX source's open-circuit voltage, per side (so also differentially)."""
    freq = np.asarray(freq, float)
    live = freq > 0
    f = np.where(live, freq, 1.0)
    z, y, gamma = channel._propagation(f)
    zc = np.sqrt(z / y)
    gl = gamma * length
    a, b, c, d = np.cosh(gl), zc * np.sinh(gl), np.sinh(gl) / zc, np.cosh(gl)

    # TX pad capacitance ahead of the line
    jw = 2j * np.pi * f
    c = c + jw * TX_PAD * a
    d = d + jw * TX_PAD * b
    load = 1 / r_term + jw * c_in
    transfer = 1 / (a + b * load + TX_SOURCE * (c + d * load))
    dc = r_term / (TX_SOURCE + channel.R_DC * length + r_term)
    return np.where(live, transfer, dc)


def pad_step(c_in, r_term, length=channel.LENGTH):
    """Differential pad response to a TX step from the low to the high level, on the FINE grid."""
    freq = np.fft.rfftfreq(WINDOW, FINE)
    derivative = 2 * TX_SWING * np.sinc(freq * TX_EDGE) * pad_transfer(freq, c_in, r_term, length)
    return np.cumsum(np.fft.irfft(derivative, WINDOW))


def pad_impulse(c_in, r_term, step, count):
    """Pad impulse response (V/s per volt of differential source) on the AMI grid."""
    freq = np.fft.rfftfreq(count, step)
    return np.fft.irfft(pad_transfer(freq, c_in, r_term), count) / step


# decks

def _deck(name):
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise ParameterError(f"{path}: no such deck")
    return path.read_text()


def trim_figure(code):
    """The trim table deck's name for the threshold at a signed trim code, such as trim_table_m96_mv."""
    sign = "m" if code < 0 else "p" if code > 0 else ""
    return f"trim_table_{sign}{abs(code)}_mv"


TRIM_NAMES = [trim_figure(code) for code in TRIM_CODES]

# each block deck with the figures that it must print and the files that it writes
BLOCK_DECKS = {
    "interp": ((), ("interp_phase.txt",)),
    "front_ac": (("dc_gain_db", "gain_1ghz_db"), ("front_ac.txt",)),
    "ctle_swing": ([f"{kind}_mvppd_{index}" for index in range(7) for kind in ("in", "out")], ()),
    "sampler_aperture": (("aperture_ps", "clk_to_q_ps", "clk_to_q_10mv_ps"), ()),
    "rx_term_tb": (("c_in_ff", "r_term_ohm"), ()),
    "clkdiv_tb": (("ck250_delay_ps",), ()),
    "sampler_regen": (("regen_tau_ps", "late_input_mv"), ()),
    "sampler_trim_table": (TRIM_NAMES, ()),
}


def run_deck(setting, name, figures=(), outputs=()):
    """Run one block deck in the setting's run folder; returns its figures and the paths of its output files.

    Output files left in the folder by an earlier run are removed first, so that a deck that
    does not write one fails here instead of passing on old data."""
    deck = _deck(name)
    paths = {output: setting.run_dir / output for output in outputs}
    for path in paths.values():
        path.unlink(missing_ok=True)
    values = spice.run(setting, name, deck, figures=figures)
    missing = [output for output, path in paths.items() if not path.is_file()]
    if missing:
        raise ParameterError(f"{name}: wrote no {', '.join(missing)} (see {setting.run_dir / name}.log)")
    return values, paths


def measure(setting):
    """Run the block decks at the setting's corner and return the raw figures and tables."""
    runs = {name: run_deck(setting, name, *BLOCK_DECKS[name]) for name in BLOCK_DECKS}

    found = {}
    found["front"] = read_ac(runs["front_ac"][1]["front_ac.txt"])
    swing = runs["ctle_swing"][0]
    found["swing"] = ([swing[f"in_mvppd_{i}"] for i in range(7)], [swing[f"out_mvppd_{i}"] for i in range(7)])
    for name in ("sampler_aperture", "rx_term_tb", "clkdiv_tb", "sampler_regen"):
        found.update(runs[name][0])
    table = runs["sampler_trim_table"][0]
    found["trim_table"] = (np.array(TRIM_CODES, float), np.array([table[name] for name in TRIM_NAMES]))
    found["phase"] = interp.read_table(runs["interp"][1]["interp_phase.txt"])
    return found


def pad_table(c_in, r_term, length=channel.LENGTH):
    """The pad step on its PAD_STEP grid over PAD_SPAN for a channel of the given length (m), and its note."""
    if not 0 < length <= 10:
        raise ParameterError(f"channel length {length} m is outside 0 to 10 m")
    step = pad_step(c_in, r_term, length)
    kept = step[:int(round(PAD_SPAN / FINE)) + 1:int(round(PAD_STEP / FINE))]
    settle = 1 - step[int(round(PAD_SPAN / FINE))] / (2 * TX_SWING * pad_transfer([0.0], c_in, r_term, length)[0].real)
    return list(kept), f"pad step: {length * 100:g} cm channel, {settle:.2%} short of its DC level at {PAD_SPAN * 1e9:g} ns"


def build(found, length=channel.LENGTH):
    """The parameter set as an ordered dict of name to list of numbers, and the notes for its header.

    The pad step is that of a channel of the given length (m), the lane's own by default."""
    freq, response = found["front"]
    poles, residues, direct, fit_error = fit_front(freq, response)
    level, order, swing_error = fit_limiter(*found["swing"])
    tau, late = found["regen_tau_ps"], found["late_input_mv"]
    trim_codes, trim_mv = found["trim_table"]
    c_in = found["c_in_ff"] * 1e-15
    r_term = found["r_term_ohm"]
    kept, pad_note = pad_table(c_in, r_term, length)
    table = found["phase"]

    pairs = lambda values: [x for value in values for x in (value.real, value.imag)]
    parameters = {
        "ctle_poles": pairs(poles),
        "ctle_residues": pairs(residues),
        "ctle_direct": [direct],
        "ctle_swing_mv": [level],
        "ctle_limit_order": [order],
        "pad_step_ps": [PAD_STEP * 1e12],
        "pad_step": kept,
        "aperture_ps": [found["aperture_ps"]],
        "noise_mv": [NOISE_MV],
        "offset_mv": [0.0, 0.0, 0.0, 0.0],
        "trim_codes": list(trim_codes),
        "trim_mv": list(trim_mv),
        "regen_tau_ps": [tau],
        "late_input_mv": [late],
        "ck250_delay_ps": [found["ck250_delay_ps"]],
        "steer_delay_ps": [STEER_DELAY_PS],
        "c_in_ff": [found["c_in_ff"]],
        "r_term_ohm": [r_term],
        **{column: list(table[column]) for column in ("ck_rise", "ck_fall", "cke_rise", "cke_fall")},
    }
    notes = [
        f"front end: {poles.size} poles, largest error to 10 GHz {fit_error:.2%}",
        f"limiter: largest error {swing_error:.2%} over the swing deck's amplitudes",
        pad_note,
        f"noise: {NOISE_MV:g} mV rms assumed; steering delay: {STEER_DELAY_PS:g} ps from the routed logic at the slow corner",
    ]
    return parameters, notes


def write(path, parameters, notes, header):
    lines = [f"# {header}"] + [f"# {note}" for note in notes]
    for name, values in parameters.items():
        lines.append(f"{name} = " + " ".join(f"{value:.9g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, rest = text.partition("=")
        try:
            values = [float(word) for word in rest.split()]
        except ValueError:
            raise ParameterError(f"{path}:{number}: not a number: {line!r}") from None
        if not equals or not name.strip() or not values or not all(map(math.isfinite, values)):
            raise ParameterError(f"{path}:{number}: expected 'name = value ...': {line!r}")
        parameters[name.strip()] = values
    return parameters


def key_figures(parameters):
    """Figures that say how a parameter set differs: front-end gain at a few frequencies and block figures."""
    try:
        poles = np.array(parameters["ctle_poles"][0::2]) + 1j * np.array(parameters["ctle_poles"][1::2])
        residues = np.array(parameters["ctle_residues"][0::2]) + 1j * np.array(parameters["ctle_residues"][1::2])
        gains = np.abs(rational(KEY_FREQUENCIES, poles, residues, parameters["ctle_direct"][0]))
        figures = {f"gain_{f / 1e9:g}ghz": float(g) for f, g in zip(KEY_FREQUENCIES, gains)}
        figures.update({name: parameters[name][0] for name in KEY_SCALARS})
        figures["pad_step_final"] = parameters["pad_step"][-1]
        rise = np.array(parameters["ck_rise"])
    except (KeyError, IndexError) as missing:
        raise ParameterError(f"parameter set lacks {missing}") from None
    return figures, rise


def distance(path, reference=TT_PARAMS):
    """Largest relative difference of the key figures, the interpolator phases taken against the clock period."""
    figures, rise = key_figures(read(path))
    base, base_rise = key_figures(read(reference))
    if rise.size != base_rise.size:
        raise ParameterError("the phase tables differ in length")
    worst = max(abs(figures[name] / base[name] - 1) if base[name] else abs(figures[name]) for name in base)
    phase = np.max(np.abs(interp.wrap_deg((rise - base_rise) * 0.36))) / 360
    return float(max(worst, phase))


# entry points

def make(setting, path, *_, length=channel.LENGTH):
    """Measure at the setting's corner and write the parameter file; returns its notes.

    A third argument, the deck order that benches once used to share runs, is ignored."""
    parameters, notes = build(measure(setting), length)
    write(path, parameters, notes, f"model parameters at {setting.corner}, from the block decks")
    return notes


def with_channel(source, target, length):
    """Copy a parameter set with the pad step of another channel length; the decks are not run again,
    because the step depends only on the line and on c_in_ff and r_term_ohm."""
    parameters = read(source)
    try:
        c_in, r_term = parameters["c_in_ff"][0] * 1e-15, parameters["r_term_ohm"][0]
    except KeyError as missing:
        raise ParameterError(f"{source}: no {missing}") from None
    parameters["pad_step"], note = pad_table(c_in, r_term, length)
    header = []
    for line in Path(source).read_text().splitlines()[1:]:
        if not line.startswith("#"):
            break
        if not line.startswith("# pad step:"):
            header.append(line[1:].strip())
    write(target, parameters, header + [note], f"{source} with another channel, by fukari/model_params.py --from")
    return note


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", required=True,
                        help="the parameter file to write ({corner} is replaced by the sign-off corner)")
    parser.add_argument("--length", type=float, default=channel.LENGTH,
                        help=f"channel length of the pad step in m (default {channel.LENGTH:g})")
    parser.add_argument("--from", dest="source",
                        help="take this parameter set and change only its channel, instead of running the decks")
    arguments = parser.parse_args()
    if arguments.source:
        print(f"# {with_channel(arguments.source, arguments.write, arguments.length)}")
        return
    setting = spice.Setting.from_environment()
    path = arguments.write.replace("{corner}", setting.corner)
    for note in make(setting, path, length=arguments.length):
        print(f"# {note}")


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, spice.SimulationError, interp.TableError, OSError) as failure:
        print(f"model parameters failed: {failure}", file=sys.stderr)
        sys.exit(1)

"""Driver of the GetWave library's own loop: jitter tolerance, jitter transfer, dither and latency."""

import ctypes
import math
import sys
from pathlib import Path

import numpy as np

from fukari import model_params, spice

LIBRARY = spice.ROOT / "build" / "model" / "libfukari_ami.so"
UI = 500e-12
UPDATE = 4e-9
BER_TARGET = 1e-12

# jitter tolerance
JTOL_HZ = 1e6
JTOL_RJ_UI = 0.01
JTOL_PERIODS = 54           # SJ periods a trial, the first four left for the loop to settle
JTOL_SETTLE = 4
JTOL_RANGE = (0.0, 4.0)     # UIpp
JTOL_RESOLUTION = 0.01      # UIpp
JTOL_OFFSET_MV = 6.0        # residual sampler offset after trim, the budget's target, +6 on D0 and -6 on D1

# jitter transfer, small-signal: its SJ is below the locked loop's own dither
JTF_HZ = (0.1e6, 0.3e6, 1e6, 2e6, 3e6, 5e6, 7e6, 10e6, 12e6, 15e6, 18e6, 20e6, 25e6)
JTF_UIPP = 0.1
JTF_PERIODS = 16            # at least, in the analysed half
JTF_HALF = 20000            # updates in the analysed half at least, so that the dither leaks little into the bin

# locked loop, no SJ
LOCK_UPDATES = 2000
DITHER_UPDATES = 20000


class ModelError(RuntimeError):
    pass


def _library(path=LIBRARY):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no model library (make model)")
    lib = ctypes.CDLL(str(path))
    lib.fk_lane_open.restype = ctypes.c_void_p
    lib.fk_lane_open.argtypes = [ctypes.c_char_p, ctypes.c_ulong, ctypes.c_char_p, ctypes.c_int]
    lib.fk_lane_set.argtypes = [ctypes.c_void_p, ctypes.c_char_p, ctypes.c_double]
    lib.fk_lane_get.argtypes = [ctypes.c_void_p, ctypes.c_char_p, ctypes.POINTER(ctypes.c_double)]
    lib.fk_lane_step.argtypes = [ctypes.c_void_p, ctypes.c_uint, ctypes.c_uint, ctypes.c_uint, ctypes.c_uint,
                                 ctypes.POINTER(ctypes.c_uint), ctypes.c_int,
                                 ctypes.POINTER(ctypes.c_uint), ctypes.POINTER(ctypes.c_uint)]
    lib.fk_lane_sent.argtypes = [ctypes.c_void_p, ctypes.POINTER(ctypes.c_uint)]
    double_array = np.ctypeslib.ndpointer(np.float64, flags="C_CONTIGUOUS")
    int_array = np.ctypeslib.ndpointer(np.int32, flags="C_CONTIGUOUS")
    lib.fk_lane_loop.argtypes = [ctypes.c_void_p, ctypes.c_int, double_array, double_array, int_array]
    lib.fk_lane_error.restype = ctypes.c_char_p
    lib.fk_lane_error.argtypes = [ctypes.c_void_p]
    lib.fk_lane_close.argtypes = [ctypes.c_void_p]
    lib.fk_filter_update.argtypes = [ctypes.c_void_p, ctypes.c_int, ctypes.c_int]
    return lib


class Lane:
    """One lane of the model, with its line, samplers and the model's copy of the loop."""

    def __init__(self, params, seed=1, library=LIBRARY, **settings):
        self._handle = None
        self._lib = _library(library)
        error = ctypes.create_string_buffer(512)
        self._handle = self._lib.fk_lane_open(str(params).encode(), seed, error, len(error))
        if not self._handle:
            raise ModelError(f"fk_lane_open: {error.value.decode()}")
        for name, value in settings.items():
            self.set(name, value)

    def close(self):
        if self._handle:
            self._lib.fk_lane_close(self._handle)
            self._handle = None

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def __del__(self):
        self.close()

    def _check(self, status, call):
        if status != 0:
            raise ModelError(f"{call}: {self._lib.fk_lane_error(self._handle).decode()}")

    def set(self, name, value):
        self._check(self._lib.fk_lane_set(self._handle, name.encode(), float(value)), f"set {name}")

    def get(self, name):
        value = ctypes.c_double()
        self._check(self._lib.fk_lane_get(self._handle, name.encode(), ctypes.byref(value)), f"get {name}")
        return value.value

    def step(self, pid_therm, pid_sign, pie_therm, pie_sign, trims=(0, 0, 0, 0), cal_en=False):
        trim = (ctypes.c_uint * 4)(*trims)
        data, edge = ctypes.c_uint(), ctypes.c_uint()
        self._check(self._lib.fk_lane_step(self._handle, pid_therm, pid_sign, pie_therm, pie_sign, trim,
                                           int(cal_en), ctypes.byref(data), ctypes.byref(edge)), "step")
        return data.value, edge.value

    def sent(self):
        bits = ctypes.c_uint()
        self._check(self._lib.fk_lane_sent(self._handle, ctypes.byref(bits)), "sent")
        return bits.value

    def loop(self, updates):
        """Run the model's own loop; returns the clock and line phases (UI) and the votes, one an update."""
        clock = np.zeros(updates)
        line = np.zeros(updates)
        votes = np.zeros(updates, np.int32)
        self._check(self._lib.fk_lane_loop(self._handle, updates, clock, line, votes), "loop")
        return clock, line, votes


def steering(code):
    """Thermometer and sign bits of a code, after the README's quadrant table."""
    quadrant, step = divmod(code % 64, 16)
    count = step if quadrant % 2 == 0 else 16 - step
    sign_i = quadrant in (1, 2)
    sign_q = quadrant in (2, 3)
    return (1 << count) - 1, (2 if sign_q else 0) | (1 if sign_i else 0)


def jitter_tolerance_trial(params, uipp, seed=1, hz=JTOL_HZ, rj_ui=JTOL_RJ_UI, periods=JTOL_PERIODS,
                           settle=JTOL_SETTLE, offset_mv=JTOL_OFFSET_MV):
    """BER estimate and bits counted under SJ of uipp at hz with random jitter, after the loop has locked."""
    with Lane(params, seed, rj_ui=rj_ui, offset_d0_mv=offset_mv, offset_d1_mv=-offset_mv) as lane:
        lane.loop(LOCK_UPDATES)
        lane.set("sj_hz", hz)
        lane.set("sj_uipp", uipp)
        per_period = 1 / (hz * UPDATE)
        lane.loop(int(round(settle * per_period)))
        lane.set("count", 1)
        lane.loop(int(round((periods - settle) * per_period)))
        return lane.get("ber_estimate"), int(lane.get("bits"))


def jitter_tolerance(params, seed=1, hz=JTOL_HZ, search=JTOL_RANGE):
    """Largest SJ amplitude at hz (UIpp) whose BER estimate stays at 1e-12 or better, by bisection
    over search; the top of the range comes back when it passes."""
    low, high = search
    ber, bits = jitter_tolerance_trial(params, low, seed, hz=hz)
    if ber > BER_TARGET:
        raise ModelError(f"the BER estimate is {ber:.3g} without SJ")
    ber, _ = jitter_tolerance_trial(params, high, seed, hz=hz)
    if ber <= BER_TARGET:
        return high, bits
    while high - low > JTOL_RESOLUTION:
        middle = (low + high) / 2
        ber, _ = jitter_tolerance_trial(params, middle, seed, hz=hz)
        if ber <= BER_TARGET:
            low = middle
        else:
            high = middle
    return low, bits


def windowed_amplitude(signal, period_updates):
    """Complex amplitude at one frequency, from a triangular-windowed DFT over the run's second half."""
    signal = np.asarray(signal, float)
    if signal.size < 4 or not np.all(np.isfinite(signal)):
        raise ModelError("too short or not finite for the DFT")
    half = signal[signal.size // 2:]
    half = half - half.mean()
    window = np.bartlett(half.size + 2)[1:-1]
    phase = np.exp(-2j * np.pi * np.arange(half.size) / period_updates)
    return 2 * np.sum(window * half * phase) / np.sum(window)


def jitter_transfer(params, hz, uipp=JTF_UIPP, seed=1, periods=JTF_PERIODS, rj_ui=JTOL_RJ_UI):
    """Gain (output over input amplitude) and phase of the loop at one SJ frequency."""
    per_period = 1 / (hz * UPDATE)
    periods = max(periods, int(np.ceil(JTF_HALF / per_period)))
    updates = int(round(2 * periods * per_period))
    with Lane(params, seed, sj_hz=hz, rj_ui=rj_ui) as lane:
        lane.loop(LOCK_UPDATES)
        lane.set("sj_uipp", uipp)
        clock, line, _ = lane.loop(updates)
    ratio = windowed_amplitude(clock, per_period) / windowed_amplitude(line, per_period)
    return float(abs(ratio)), float(np.angle(ratio))


def jitter_transfer_peaking(params, seed=1, frequencies=JTF_HZ):
    gains = [jitter_transfer(params, hz, seed=seed)[0] for hz in frequencies]
    return 20 * math.log10(max(gains)), gains


def fixed_code(params, code, words, seed=1, rj_ui=JTOL_RJ_UI, **settings):
    """The lane held at one data code (edge at code + 16) for some words after 20 to settle:
    its BER estimate, the counted error rate and the estimate's timing term."""
    with Lane(params, seed=seed, rj_ui=rj_ui, **settings) as lane:
        bits = steering(code) + steering(code + 16)
        for _ in range(20):
            lane.step(*bits)
        lane.set("count", 1)
        for _ in range(words):
            lane.step(*bits)
        return lane.get("ber_estimate"), lane.get("errors") / lane.get("bits"), lane.get("ber_timing")


def locked(params, seed=1, rj_ui=JTOL_RJ_UI, updates=DITHER_UPDATES, **settings):
    """Dither (UIpp of clock against line), vote runs, latency and psi of a locked loop without SJ."""
    with Lane(params, seed, rj_ui=rj_ui, **settings) as lane:
        lane.loop(LOCK_UPDATES)
        lane.set("count", 1)
        clock, line, votes = lane.loop(updates)
        error = clock - line
        figures = {name: lane.get(name) for name in (
            "psi", "vote_run_high", "vote_run_low", "latency_updates", "latency_mean_updates",
            "transition_density", "rj_ui_actual", "walk_ui_actual", "ber_estimate", "errors", "bits")}
    figures["dither_uipp"] = float(np.ptp(error[error.size // 2:]))
    return figures


def bench(params, seed=1):
    """Every figure of the model bench for one parameter set."""
    figures = locked(params, seed)
    tolerance, bits = jitter_tolerance(params, seed)
    peaking, _ = jitter_transfer_peaking(params, seed)
    figures.update({"jtol_1mhz_uipp": tolerance, "jtol_bits": bits, "jtf_peaking_db": peaking})
    return figures


def corner(setting, seed=1):
    """Parameters from the block decks at the setting's corner, then the model's figures."""
    params = setting.run_dir / "model.params"
    model_params.make(setting, params)
    figures = bench(params, seed)
    if setting.corner == "tt":
        figures["params_distance"] = model_params.distance(params)
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        print_figures(corner(spice.Setting.from_environment()))
    except (ModelError, spice.SimulationError, OSError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

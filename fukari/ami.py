"""AMI eye of a pattern through the bench channel, run by pyibis-ami through AMI_GetWave."""

import logging
from pathlib import Path

import numpy as np

from fukari import measure, model_params, spice

IBS = spice.ROOT / "build" / "model" / "fukari.ibs"
UI = 500e-12
STEP = UI / 64              # AMI sample interval
OVERSAMPLE = 8              # channel grid is STEP / OVERSAMPLE
TAIL = 60e-9                # s of settling added to the channel window
IMPULSE = 64e-9             # s of channel impulse response handed to AMI_Init

class AmiError(RuntimeError):
    pass


def source_points(text, name):
    """(time, volts) points of one PWL source in a netlist text, as fukari/tx.py writes it."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if line.split()[:1] == [name]), None)
    if start is None or "pwl(" not in lines[start]:
        raise AmiError(f"no PWL source {name} in the transmitter netlist")
    values = []
    for line in lines[start + 1:]:
        words = line.lstrip("+").split()
        if not line.startswith("+") or words == [")"]:
            break
        try:
            values += [float(word) for word in words]
        except ValueError:
            raise AmiError(f"source {name}: not a number in {line!r}") from None
    if len(values) < 4 or len(values) % 2:
        raise AmiError(f"source {name} has fewer than two points or an odd count of values")
    points = np.array(values).reshape(-1, 2)
    if not np.all(np.isfinite(points)) or np.any(np.diff(points[:, 0]) < 0):
        raise AmiError(f"source {name} is garbled")
    return points


def pad_wave(transmitter, parameters, stop, step=STEP):
    """Differential pad voltage from the transmitter's open-circuit sources, on the AMI grid from time 0.

    The line ends back at zero after stop, so that the window's wrap-around falls on a settled line."""
    positive = source_points(transmitter, "Vtxp")
    negative = source_points(transmitter, "Vtxn")
    fine = step / OVERSAMPLE
    count = 1 << int(np.ceil(np.log2((stop + TAIL) / fine)))
    time = np.arange(count) * fine
    source = np.interp(time, positive[:, 0], positive[:, 1]) - np.interp(time, negative[:, 0], negative[:, 1])
    source[time > stop + 1e-9] = 0.0
    freq = np.fft.rfftfreq(count, fine)
    transfer = model_params.pad_transfer(freq, parameters["c_in_ff"][0] * 1e-15, parameters["r_term_ohm"][0])
    wave = np.fft.irfft(np.fft.rfft(source) * transfer, count)[::OVERSAMPLE]
    kept = int(np.ceil(stop / UI)) * int(round(UI / step))
    return wave[:kept]


def load(ibs=IBS):
    """The .ibs model, its .ami text and library path, as pyibis-ami reads them."""
    from pyibisami.ibis.file import IBISModel

    ibs = Path(ibs)
    if not ibs.is_file():
        raise AmiError(f"{ibs}: no .ibs (make model)")
    logging.getLogger("pyibisami").setLevel(logging.ERROR)
    try:
        ibis = IBISModel(str(ibs))
    except ValueError as failure:
        raise AmiError(f"{ibs}: {failure}") from None
    model = ibis.model
    if not model.dll_file or not ibis.ami_path.is_file() or not ibis.dll_path.is_file():
        raise AmiError(f"{ibs}: no AMI executable and .ami file for this platform beside it")
    return model, ibis.ami_path.read_text(), ibis.dll_path


def clock_times(buffer):
    """The clock times of one GetWave call's buffer, up to its -1."""
    buffer = np.asarray(buffer, float)
    end = np.flatnonzero(buffer == -1.0)
    return buffer[:end[0]] if end.size else buffer


def run(wave, params_path=None, code=-1, clock_offset_ps=0.0, seed=1, step=STEP, ibs=IBS, impulse=None, corner="tt"):
    """The sampler-input waveform and the clock times that AMI_GetWave returns for a pad waveform.

    The model takes the corner's built-in parameters, or the parameter file when one is given."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel
    from traits.api import TraitError

    _, ami_text, library = load(ibs)
    wave = np.asarray(wave, float)
    per_bit = int(round(UI / step))
    if wave.size == 0 or wave.size % per_bit:
        raise AmiError(f"the pad waveform holds {wave.size} samples, not a whole number of bits")
    configurator = AMIParamConfigurator(ami_text)
    settings = {"corner": corner, "code": code, "clock_offset_ps": clock_offset_ps, "seed": seed}
    if params_path is not None:
        settings["parameter_file"] = str(Path(params_path).resolve())
    for name, value in settings.items():
        try:
            configurator.set_param_val(["Model_Specific", name], value)
        except TraitError as failure:
            raise AmiError(f"AMI parameter {name}: {failure}") from None
    if impulse is None:
        impulse = np.zeros(int(round(IMPULSE / step)))
        impulse[0] = 1 / step
    initializer = configurator.get_init(UI, step, np.asarray(impulse, float), configurator.input_ami_params)
    model = AMIModel(str(library))
    model.initialize(initializer)
    if "(error" in model.ami_params_out:
        raise AmiError(f"AMI_Init: {model.msg.decode() if model.msg else model.ami_params_out}")
    # one call, because pyibis-ami joins the clock-time buffers of several calls with their unused ends
    out, clocks, outputs = model.getWave(wave, bits_per_call=wave.size // per_bit)
    failed = [text for text in outputs if "(error" in text]
    if failed:
        raise AmiError(f"AMI_GetWave: {failed[0]}")
    return out, clock_times(clocks) + UI / 2


def timing_margins(time, wave, instants, start, stop):
    """Left and right timing margins (UI) of sampling instants from the edges of the eye between start and stop.

    The margin is measured from the median phase of the instants to the eye edges that measure.eye finds."""
    width, _, centre = measure.eye(time, wave, UI, start, stop)
    instants = np.asarray(instants, float)
    instants = instants[(instants >= start) & (instants <= stop)]
    if instants.size == 0:
        raise AmiError("no sampling instant lies in the eye window")
    phase = np.median(np.mod(instants - start - centre + UI / 2, UI)) - UI / 2
    return width / 2 + phase / UI, width / 2 - phase / UI


def lane_eye(transmitter, params_path, code, clock_offset_ps, first, stop, seed=1, ibs=IBS):
    """Eye width (UI), height (mV) and the model's margins at D0 and D1 for a fixed code, from the AMI run."""
    parameters = model_params.read(params_path)
    wave = pad_wave(transmitter, parameters, stop)
    impulse = model_params.pad_impulse(parameters["c_in_ff"][0] * 1e-15, parameters["r_term_ohm"][0],
                                       STEP, int(round(IMPULSE / STEP)))
    out, instants = run(wave, params_path, code, clock_offset_ps, seed, ibs=ibs, impulse=impulse)
    time = np.arange(out.size) * STEP
    width, height, _ = measure.eye(time, out, UI, first, stop)
    figures = {"ami_eye_width_ui": width, "ami_eye_height_mv": height * 1e3}
    for name, chosen in (("d0", instants[0::2]), ("d1", instants[1::2])):
        left, right = timing_margins(time, out, chosen, first, stop)
        figures[f"ami_margin_{name}_left_ui"] = left
        figures[f"ami_margin_{name}_right_ui"] = right
    return figures, time, out

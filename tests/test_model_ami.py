import ctypes
import re

import numpy as np
import pytest

from fukari import ami, measure, model, model_params

UI = 500e-12
STEP = UI / 32
PER_BIT = 32


class Ami:
    """AMI_Init, AMI_GetWave and AMI_Close called directly, to see their return values."""

    def __init__(self):
        self.lib = ctypes.CDLL(str(model.LIBRARY))
        self.lib.AMI_Init.restype = ctypes.c_long
        self.lib.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long,
                                      ctypes.c_double, ctypes.c_double, ctypes.c_char_p,
                                      ctypes.POINTER(ctypes.c_char_p), ctypes.POINTER(ctypes.c_void_p),
                                      ctypes.POINTER(ctypes.c_char_p)]
        self.lib.AMI_GetWave.restype = ctypes.c_long
        self.lib.AMI_GetWave.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long,
                                         ctypes.POINTER(ctypes.c_double), ctypes.POINTER(ctypes.c_char_p),
                                         ctypes.c_void_p]
        self.lib.AMI_Close.argtypes = [ctypes.c_void_p]
        self.handle = ctypes.c_void_p()

    def init(self, parameters, impulse=None, bit_time=UI, step=STEP):
        impulse = np.zeros(256) if impulse is None else np.asarray(impulse, float)
        self.impulse = (ctypes.c_double * impulse.size)(*impulse)
        out, message = ctypes.c_char_p(), ctypes.c_char_p()
        status = self.lib.AMI_Init(self.impulse, impulse.size, 0, step, bit_time, parameters.encode(),
                                   ctypes.byref(out), ctypes.byref(self.handle), ctypes.byref(message))
        return status, message.value.decode()

    def get_wave(self, wave):
        wave = np.asarray(wave, float)
        buffer = (ctypes.c_double * max(wave.size, 1))(*wave)
        clocks = (ctypes.c_double * (wave.size // PER_BIT + 8))()
        out = ctypes.c_char_p()
        status = self.lib.AMI_GetWave(buffer, wave.size, clocks, ctypes.byref(out), self.handle)
        times = np.array(clocks[:])
        return status, np.array(buffer[:wave.size]), times[:np.argmax(times < 0)], out.value.decode()

    def close(self):
        if self.handle:
            self.lib.AMI_Close(self.handle)


@pytest.fixture
def direct():
    opened = Ami()
    yield opened
    opened.close()


def parameters(**extra):
    leaves = {"parameters": f'"{model_params.TT_PARAMS}"', "code": 0, **extra}
    return "(fukari " + " ".join(f"({name} {value})" for name, value in leaves.items()) + ")"


def test_pyibisami_loads_the_ibs_and_ami():
    found, ami_text, library = ami.load()
    assert found.mtype == "Input"
    committed = re.search(r"C_comp\s+([0-9.]+)fF\s+([0-9.]+)fF\s+([0-9.]+)fF", ami.IBS.read_text())
    assert [value * 1e15 for value in found.ccomp] == pytest.approx([float(x) for x in committed.groups()])
    assert library.name == "libfukari_ami.so"
    assert "(Init_Returns_Impulse" in ami_text


def test_init_filters_the_impulse_with_the_front_end_gain(direct):
    impulse = np.zeros(4096)
    impulse[0] = 1 / STEP
    status, message = direct.init(parameters(), impulse)
    assert status == 1, message
    dc_gain = model.Lane(model_params.TT_PARAMS).get("dc_gain")
    assert np.sum(np.array(direct.impulse[:])) * STEP == pytest.approx(dc_gain, rel=0.01)


def test_getwave_step_settles_at_the_dc_gain_and_clocks_every_bit(direct):
    status, message = direct.init(parameters())
    assert status == 1, message
    wave = np.full(PER_BIT * 200, 0.01)
    wave[:PER_BIT * 10] = 0.0
    status, out, clocks, _ = direct.get_wave(wave)
    assert status == 1
    dc_gain = model.Lane(model_params.TT_PARAMS).get("dc_gain")
    assert out[-1] == pytest.approx(0.01 * dc_gain, rel=0.01)
    assert np.diff(clocks) == pytest.approx(UI, abs=5e-12)


@pytest.mark.parametrize("text, words", [
    ("(fukari (code abc))", "not a number"),
    ("(fukari (code 3)", "expected ')'"),
    ("(fukari (volume 3))", "not one of this model's"),
    ("(fukari (code 99))", "outside its range"),
    ("(fukari (code 1 2))", "more than one value"),
    ("(fukari (parameters /no/such.params))", "quoted file name"),
    ('(fukari (parameters "/no/such.params"))', "cannot open"),
    ("fukari (code 1)", "expected '('"),
])
def test_garbled_parameters_fail_init(direct, text, words):
    status, message = direct.init(text)
    assert status == 0
    assert words in message


def test_init_rejects_a_bad_impulse_and_rate(direct):
    impulse = np.zeros(64)
    impulse[3] = np.nan
    status, message = direct.init(parameters(), impulse)
    assert status == 0 and "not finite at sample 3" in message
    status, message = direct.init(parameters(), bit_time=400e-12)
    assert status == 0 and "500 ps" in message


def test_empty_truncated_and_nan_waveforms_fail_getwave(direct):
    assert direct.init(parameters())[0] == 1
    status, _, _, out = direct.get_wave([])
    assert status == 0 and "empty" in out
    status, _, _, out = direct.get_wave(np.zeros(PER_BIT * 4 + 5))
    assert status == 0 and "truncated" in out
    wave = np.zeros(PER_BIT * 4)
    wave[17] = np.nan
    status, _, _, out = direct.get_wave(wave)
    assert status == 0 and "not finite at sample 17" in out


def test_run_through_pyibisami_raises_on_errors(tmp_path):
    with pytest.raises(ami.AmiError, match="cannot open"):
        ami.run(np.zeros(PER_BIT * 2 * 40), tmp_path / "missing.params")
    with pytest.raises(ami.AmiError, match="whole number of bits"):
        ami.run(np.zeros(64 * 40 + 3), model_params.TT_PARAMS)
    wave = np.zeros(64 * 40)
    wave[100] = np.inf
    with pytest.raises(ami.AmiError, match="not finite"):
        ami.run(wave, model_params.TT_PARAMS)


def test_timing_margins_of_a_known_eye():
    # 1010 with 100 ps edges whose crossings sit 50 ps early and late in turn: an eye of 0.8 UI
    crossings = np.arange(80) * UI + np.where(np.arange(80) // 2 % 2, -50e-12, 50e-12)
    knots, levels = [0.0], [-1.0]
    for k, crossing in enumerate(crossings):
        level = 1.0 if k % 2 == 0 else -1.0
        knots += [crossing - 50e-12, crossing + 50e-12]
        levels += [-level, level]
    time = np.arange(0, 39e-9, 1e-12)
    wave = np.interp(time, knots[1:], levels[1:])
    instants = np.arange(80) * UI + 0.3 * UI
    left, right = ami.timing_margins(time, wave, instants, 2e-9, 38e-9)
    assert left == pytest.approx(0.2, abs=0.01)
    assert right == pytest.approx(0.6, abs=0.01)

    # 0.05 UI after the nominal crossing lies inside the crossing spread
    left, right = ami.timing_margins(time, wave, instants - 0.25 * UI, 2e-9, 38e-9)
    assert left == pytest.approx(-0.05, abs=0.01)
    assert right == pytest.approx(0.85, abs=0.01)
    with pytest.raises(ami.AmiError):
        ami.timing_margins(time, wave, [50e-9], 2e-9, 38e-9)


def test_source_points_read_the_transmitter_and_reject_garbage():
    text = "Vtxp a 0 pwl(\n+ 0 0.9  1e-9 1.3\n+ 2e-9 0.5\n+ )\nRtxp a b 50\n"
    assert ami.source_points(text, "Vtxp").tolist() == [[0, 0.9], [1e-9, 1.3], [2e-9, 0.5]]
    with pytest.raises(ami.AmiError):
        ami.source_points(text, "Vtxn")
    with pytest.raises(ami.AmiError):
        ami.source_points(text.replace("1e-9 1.3", "1e-9 x"), "Vtxp")


def test_lane_eye_is_open_at_typical_and_its_margins_add_up():
    from fukari import channel, tx

    lines, _ = tx.netlist(tx.prbs7(200), start=5e-9)
    first = 5e-9 + channel.analytic_delay() + 40 * UI
    stop = 5e-9 + channel.analytic_delay() + 180 * UI
    figures, time, out = ami.lane_eye("\n".join(lines), model_params.TT_PARAMS, 60, 66.7, first, stop)
    assert 0.7 < figures["ami_eye_width_ui"] < 0.95
    assert 300 < figures["ami_eye_height_mv"] < 700
    total = figures["ami_margin_d0_left_ui"] + figures["ami_margin_d0_right_ui"]
    assert total == pytest.approx(figures["ami_eye_width_ui"], abs=1e-9)
    width, height, _ = measure.eye(time, out, UI, first, stop)
    assert height * 1e3 == pytest.approx(figures["ami_eye_height_mv"])

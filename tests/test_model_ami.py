import ctypes
import re
import shutil

import numpy as np
import pytest

from fukari import ami, measure, model, model_params

UI = 500e-12
STEP = UI / 32
PER_BIT = 32
PAYLOAD_BITS = 400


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
    leaves = {"code": 0, **extra}
    return "(fukari " + " ".join(f"({name} {value})" for name, value in leaves.items()) + ")"


def payload(seed=1, bits=PAYLOAD_BITS, per_bit=PER_BIT):
    """Random NRZ of +-200 mV at the pads with 40 ps ramps."""
    levels = np.where(np.random.default_rng(seed).integers(0, 2, bits), 0.2, -0.2)
    wave = np.repeat(levels, per_bit)
    ramp = max(1, int(round(40e-12 / (UI / per_bit))))
    return np.convolve(np.concatenate([np.full(ramp - 1, wave[0]), wave]), np.ones(ramp) / ramp, "valid")


# the declared triple, alone in a folder

def declared_triple(folder):
    """The .ibs and the library and .ami that its [Algorithmic Model] names, copied alone into a folder."""
    shutil.copy(ami.IBS, folder)
    named = re.search(r"^Executable\s+Linux_gcc_64\s+(\S+)\s+(\S+)", ami.IBS.read_text(), re.M)
    assert named, "no Linux_gcc_64 executable in the .ibs"
    for name in named.groups():
        shutil.copy(ami.IBS.parent / name, folder)
    assert sorted(path.name for path in folder.iterdir()) == sorted([ami.IBS.name, *named.groups()])
    return folder / ami.IBS.name


@pytest.fixture(scope="module")
def triple(tmp_path_factory):
    return declared_triple(tmp_path_factory.mktemp("triple"))


def pyibisami_model(ibs, **settings):
    """AMI_Init through pyibis-ami's own AMIModel and AMIModelInitializer, with the .ami's defaults."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    _, ami_text, library = ami.load(ibs)
    values = {**AMIParamConfigurator(ami_text).input_ami_params, **settings}
    initializer = AMIModelInitializer(values, sample_interval=ctypes.c_double(STEP), bit_time=ctypes.c_double(UI))
    impulse = np.zeros(256)
    impulse[0] = 1 / STEP
    initializer.channel_response = impulse
    opened = AMIModel(str(library))
    opened.initialize(initializer)
    return opened


def blocks(opened, wave, bits_per_call):
    """GetWave a block at a time: the output, each call's clock times and output parameters."""
    outputs, clocks, texts = [], [], []
    for first in range(0, wave.size, bits_per_call * PER_BIT):
        out, buffer, text = opened.getWave(wave[first:first + bits_per_call * PER_BIT], bits_per_call=bits_per_call)
        outputs.append(out)
        clocks.append(ami.clock_times(buffer))
        texts += text
    return np.concatenate(outputs), clocks, texts


def decisions(out, clocks):
    """What a simulator's slicer takes: the output's sign half a UI after each clock time."""
    time = np.arange(out.size) * STEP
    return np.interp(clocks + UI / 2, time, out) > 0


@pytest.fixture(scope="module")
def long_call(triple):
    opened = pyibisami_model(triple)
    return blocks(opened, payload(), PAYLOAD_BITS)


def test_the_declared_triple_runs_alone_at_one_bit_a_call(triple):
    opened = pyibisami_model(triple)
    assert "(error" not in opened.ami_params_out
    assert "corner tt" in opened.msg.decode()
    out, clocks, texts = blocks(opened, payload(bits=60), 1)
    assert not [text for text in texts if "(error" in text]
    assert all(times.size <= 1 for times in clocks)
    assert np.concatenate(clocks).size >= 50
    assert np.all(np.isfinite(out))


@pytest.mark.parametrize("corner", model_params.CORNERS)
def test_every_corner_set_is_built_in_and_matches_its_committed_file(triple, corner):
    built_in = pyibisami_model(triple, corner=corner, code=10)
    from_file = pyibisami_model(triple, parameter_file=str(model_params.CORNER_DIR / f"{corner}.params"), code=10)
    assert f"corner {corner}" in built_in.msg.decode()
    assert np.array_equal(np.array(built_in.initOut), np.array(from_file.initOut))
    wave = payload(bits=40)
    first, second = blocks(built_in, wave, 40), blocks(from_file, wave, 40)
    assert np.array_equal(first[0], second[0])
    assert np.array_equal(first[1][0], second[1][0]) and first[1][0].size > 20


def test_corner_sets_differ(triple):
    wave = payload(bits=40)
    outputs = [blocks(pyibisami_model(triple, corner=corner, code=10), wave, 40)[0] for corner in ("tt", "ss_cold")]
    assert not np.allclose(outputs[0], outputs[1])


BAD_SETTINGS = [
    ({"corner": "ss_warm"}, "corner 'ss_warm' is not one of"),
    ({"parameter_file": "/no/such/model.params"}, "cannot open"),
    ({"parameter_file": "{folder}/garbled.params"}, "not a finite number"),
    ({"code": 64}, "outside its range"),
    ({"noise_mv": -1.0}, "outside its range"),
    ({"clock_offset_ps": 1500.0}, "outside its range"),
    ({"volume": 3}, "not one of this model's"),
]


@pytest.mark.parametrize("settings, words", BAD_SETTINGS)
def test_a_missing_or_bad_parameter_surfaces_through_pyibisami(triple, tmp_path, settings, words):
    (tmp_path / "garbled.params").write_text("aperture_ps = forty\n")
    settings = {name: value.format(folder=tmp_path) if isinstance(value, str) else value
                for name, value in settings.items()}
    opened = pyibisami_model(triple, **settings)
    assert words in opened.msg.decode()
    assert "(error" in opened.ami_params_out

    # GetWave without a model repeats the failure instead of passing the input through quietly
    _, clocks, texts = blocks(opened, payload(bits=4), 4)
    assert all("(error" in text and words in text for text in texts)
    assert all(times.size == 0 for times in clocks)


def test_a_bad_corner_fails_the_eye_run():
    with pytest.raises(ami.AmiError, match="ss_warm"):
        ami.run(np.zeros(64 * 40), corner="ss_warm")


@pytest.mark.parametrize("bits_per_call", [1, 2, 3, 80])
def test_any_block_size_gives_the_long_call_s_decisions_and_clock_times(triple, long_call, bits_per_call):
    long_out, long_clocks, long_texts = long_call
    long_clocks = np.concatenate(long_clocks)
    opened = pyibisami_model(triple)
    out, clocks, texts = blocks(opened, payload(), bits_per_call)
    assert not [text for text in texts if "(error" in text]
    assert all(times.size <= bits_per_call for times in clocks)

    # a call returns at most a clock time a bit, so short calls leave the last few for later calls
    joined = np.concatenate(clocks)
    assert long_clocks.size - 8 <= joined.size <= long_clocks.size
    assert np.array_equal(joined, long_clocks[:joined.size])
    assert np.array_equal(out, long_out)
    assert np.array_equal(decisions(out, joined), decisions(long_out, long_clocks[:joined.size]))
    assert re.search(r"\(code (\d+)\)", texts[-1]).group(1) == re.search(r"\(code (\d+)\)", long_texts[-1]).group(1)

    # the loop moved, so the comparison covers its decisions
    assert np.ptp(np.diff(joined[0::2])) > 1e-12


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
    ("(fukari (corner tt ss_hot))", "more than one value"),
    ('(fukari (corner "typical"))', "is not one of"),
    ("(fukari (parameter_file /no/such.params))", "quoted file name"),
    ('(fukari (parameter_file "/no/such.params"))', "cannot open"),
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


def test_each_call_s_clock_times_end_with_minus_one(direct):
    assert direct.init(parameters())[0] == 1
    counts = []
    wave = payload(bits=40)
    for first in range(0, wave.size, 3 * PER_BIT):
        block = wave[first:first + 3 * PER_BIT]
        buffer = (ctypes.c_double * (block.size // PER_BIT + 8))(*([7.0] * (block.size // PER_BIT + 8)))
        status = direct.lib.AMI_GetWave((ctypes.c_double * block.size)(*block), block.size, buffer,
                                        ctypes.byref(ctypes.c_char_p()), direct.handle)
        assert status == 1
        times = list(buffer)
        end = times.index(-1.0)
        assert end <= block.size // PER_BIT
        assert np.all(np.diff(times[:end]) > 0)
        counts.append(end)
    assert counts[0] == 0 and sum(counts) > 30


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
        ami.run(np.zeros(64 * 40 + 3))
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

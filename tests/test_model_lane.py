import ctypes
import sys
from pathlib import Path

import numpy as np
import pytest

from fukari import model, model_params

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))
import lane_model  # noqa: E402

PARAMS = model_params.TT_PARAMS


@pytest.fixture
def lane():
    with model.Lane(PARAMS, seed=3) as opened:
        yield opened


def test_every_code_decodes_back(lane):
    # the steering reaches the clock 3.2 ns after ck250, so a code shows in the samples of the
    # word after next
    for code in list(range(64)) + [0, 63]:
        steering = model.steering(code) + model.steering(code + 16)
        for _ in range(3):
            lane.step(*steering)
        assert lane.get("code") == code


@pytest.mark.parametrize("therm, sign", [
    (0b1011, 0),        # not a thermometer code
    (0xFFFF, 0),        # quadrant 0 with every cell on Q: code 16 is written with si set
    (0x0000, 1),        # quadrant 1 with no cell on Q: code 32 is written with sq set
    (0x1FFFF, 0),       # seventeen bits
    (0x0003, 4),        # a third sign bit
])
def test_illegal_steering_is_an_error(lane, therm, sign):
    with pytest.raises(model.ModelError, match="illegal steering: pid"):
        lane.step(therm, sign, *model.steering(16))
    with pytest.raises(model.ModelError, match="illegal steering: pie"):
        lane.step(*model.steering(0), therm, sign)


def test_words_carry_the_sent_bits_at_the_eye_centre(lane):
    steering = model.steering(0) + model.steering(16)
    for _ in range(4):
        lane.step(*steering)
    errors = 0
    for _ in range(200):
        data, _ = lane.step(*steering)
        errors += bin(data ^ lane.sent()).count("1")
    assert errors == 0
    assert lane.get("errors") == 0 and lane.get("bits") > 1600


@pytest.mark.xfail(strict=True, reason="start_ui 0.5 puts D0 on the error count's bit boundary, 21 ps after the PRBS7 "
                   "line's mean crossing, so only the 5 latest of 64 transitions err (15 errors in 402 bits)")
def test_half_a_unit_interval_off_gives_errors():
    with model.Lane(PARAMS, seed=3, start_ui=0.5) as lane:
        steering = model.steering(0) + model.steering(16)
        for _ in range(50):
            lane.step(*steering)
        assert lane.get("errors") > 0.2 * lane.get("bits")


def test_a_line_phase_at_the_eye_edge_gives_errors_and_the_centre_none():
    rates = []
    for start in np.arange(0, 1, 0.05):
        with model.Lane(PARAMS, seed=3, start_ui=start) as lane:
            steering = model.steering(0) + model.steering(16)
            for _ in range(50):
                lane.step(*steering)
            rates.append(lane.get("errors") / lane.get("bits"))
    assert min(rates) == 0
    assert max(rates) > 0.2


def test_trim_sign_raises_the_threshold_with_the_line_cut_off(lane):
    steering = model.steering(0) + model.steering(16)

    # a trim reaches the sampler with the steering's delay, so two words go by first
    def ones(trims):
        count = 0
        for word in range(42):
            data, edge = lane.step(*steering, trims=trims, cal_en=True)
            count += bin(data & 0x55).count("1") if word >= 2 else 0
        return count

    lane.set("noise_mv", 2.0)
    assert 40 < ones((0, 0, 0, 0)) < 120
    # +10 raises D0's threshold (fewer ones), sign bit set lowers it
    assert ones((10, 0, 0, 0)) < 5
    assert ones((0x80 | 10, 0, 0, 0)) > 155


def test_offset_moves_calibration_and_a_wide_trim_is_rejected(lane):
    # the trim of the measured table that lowers the threshold by the 30 mV offset
    table = model_params.read(PARAMS)
    magnitude = int(round(-np.interp(-30.0, table["trim_mv"], table["trim_codes"])))
    lane.set("offset_d0_mv", 30.0)
    steering = model.steering(0) + model.steering(16)
    ones = sum(bin(lane.step(*steering, trims=(0x80 | magnitude, 0, 0, 0), cal_en=True)[0] & 0x55).count("1")
               for _ in range(60))
    assert 40 < ones < 200
    with pytest.raises(model.ModelError, match="wider than 8 bits"):
        lane.step(*steering, trims=(256, 0, 0, 0))


def test_silence_and_dead_line_carry_no_bits(lane):
    steering = model.steering(0) + model.steering(16)
    lane.set("line", 1)
    for _ in range(10):
        lane.step(*steering)
    with pytest.raises(model.ModelError, match="no bits"):
        lane.sent()
    lane.set("line", 2)
    bad = 0
    for _ in range(200):
        data, edge = lane.step(*steering)
        for i in range(1, 8):
            if (data >> i & 1) == (data >> (i - 1) & 1):
                bad += (edge >> i & 1) != (data >> i & 1)
    assert bad > 100


def test_open_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(model.ModelError, match="cannot open"):
        model.Lane(tmp_path / "missing.params")
    garbled = tmp_path / "garbled.params"
    garbled.write_text(PARAMS.read_text().replace("aperture_ps = ", "aperture_ps = x"))
    with pytest.raises(model.ModelError, match="not a finite number"):
        model.Lane(garbled)
    short = tmp_path / "short.params"
    short.write_text("\n".join(line for line in PARAMS.read_text().splitlines() if not line.startswith("ck_fall")))
    with pytest.raises(model.ModelError, match="no parameter ck_fall"):
        model.Lane(short)


def test_unknown_setting_and_figure(lane):
    with pytest.raises(model.ModelError, match="no setting"):
        lane.set("volume", 3)
    with pytest.raises(model.ModelError, match="outside"):
        lane.set("line", 7)
    with pytest.raises(model.ModelError, match="no figure"):
        lane.get("volume")


def new_filter(kp=2, ki=16, integ_limit=630, density_floor=16, code=0):
    therm, sign = model.steering(code)
    state = lane_model.Filter(kp, ki, integ_limit, density_floor, therm, sign)
    state.code = code
    return state


def update(state, vote, transitions=8, times=1):
    for _ in range(times):
        model._library().fk_filter_update(ctypes.byref(state), vote, transitions)
    return state


def test_filter_proportional_path_in_quarter_codes():
    # Kp 1/2: a code every second vote; the binary code follows one update later
    state = update(new_filter(ki=0, code=10), 1)
    assert (state.fraction, state.moved, state.code) == (2, 0, 10)
    update(state, 1)
    assert (state.fraction, state.moved, state.code) == (0, 1, 10)
    assert (state.therm, state.sign) == model.steering(11)
    update(state, 0)
    assert (state.moved, state.code) == (0, 11)

    # down from a fraction of zero steps at once and leaves half a code
    update(state, -1)
    assert (state.fraction, state.moved) == (2, -1)
    assert (state.therm, state.sign) == model.steering(10)

    # Kp 1/4: four votes a code
    state = new_filter(kp=1, ki=0, code=0)
    moves = [update(state, -1).moved for _ in range(8)]
    assert moves == [-1, 0, 0, 0, -1, 0, 0, 0]
    assert (state.therm, state.sign) == model.steering(62)


def test_filter_steering_steps_through_every_code_both_ways():
    state = new_filter(ki=0, code=0)
    for code in list(range(1, 64)) + [0]:
        update(state, 1, times=2)
        assert (state.therm, state.sign) == model.steering(code), code
    for code in [63] + list(range(62, -1, -1)):
        update(state, -1, times=2)
        assert (state.therm, state.sign) == model.steering(code), code


def test_filter_fine_accumulator_carries_in_slices():
    # a quarter code an update: the top slice gets 1 an update and carries on the
    # fourth, and the carry steps the code in the update after
    state = new_filter(code=5)
    state.integ = 1024
    moves = [update(state, 0, transitions=0).moved for _ in range(9)]
    assert moves == [0, 0, 0, 0, 1, 0, 0, 0, 1]
    assert (state.therm, state.sign) == model.steering(7)

    # the lowest bit reaches the top through one registered carry a slice
    state = new_filter()
    state.integ = 1
    state.fine[:] = [3] * 6
    update(state, 0, transitions=0)
    assert (list(state.fine), list(state.carry), state.carry_top) == ([0, 3, 3, 3, 3, 3], [1, 0, 0, 0, 0], 0)
    update(state, 0, transitions=0, times=5)
    assert (list(state.fine), list(state.carry), state.carry_top) == ([1, 1, 0, 0, 0, 0], [0] * 5, 1)
    update(state, 0, transitions=0)
    assert state.moved == 1

    # a negative integral: the sign stops every carry but the one it lacks
    state = new_filter(code=0)
    state.integ = -1024
    moves = [update(state, 0, transitions=0).moved for _ in range(9)]
    assert moves == [0, -1, 0, 0, 0, -1, 0, 0, 0]
    assert (state.therm, state.sign) == model.steering(62)


def test_filter_defers_an_integral_step_that_meets_a_proportional_one():
    state = new_filter(code=20)
    state.fraction, state.carry_top = 2, 1
    update(state, 1, transitions=0)
    assert (state.moved, state.pending, state.fraction) == (1, 1, 0)
    update(state, 1, transitions=0)
    assert (state.moved, state.pending, state.fraction) == (1, 0, 2)
    assert (state.therm, state.sign) == model.steering(22)

    # opposite steps cancel
    state = new_filter(code=20)
    state.fraction, state.carry_top = 0, 1
    update(state, -1, transitions=0)
    assert (state.moved, state.pending, state.fraction) == (0, 0, 2)


def test_filter_integral_once_a_batch_from_the_batch_before():
    state = new_filter(ki=16, density_floor=16)
    for vote in (1, 1, 0, 1):
        update(state, vote, transitions=4)
    assert (state.slot, state.batch_votes, state.integ) == (0, 3, 0)
    assert list(state.batch_transitions) == [4, 4, 4, 4]
    for vote in (-1, 0, 0, 0):
        update(state, vote, transitions=2)
    assert (state.batch_votes, state.integ, list(state.history)) == (-1, 48, [16, 0, 0])
    update(state, 0, transitions=2, times=4)
    assert (state.integ, list(state.history)) == (32, [8, 16, 0])


def test_filter_holds_below_the_density_floor_and_clamps():
    # 15 transitions over 16 words hold the integral, 16 move it
    state = new_filter(ki=100, integ_limit=250, density_floor=16)
    update(state, 1, transitions=1, times=15)
    update(state, 1, transitions=0)
    update(state, 1, transitions=1, times=4)
    assert state.integ == 0
    state = new_filter(ki=100, integ_limit=250, density_floor=16)
    update(state, 1, transitions=1, times=20)
    assert state.integ == 250
    update(state, -1, transitions=1, times=24)
    assert state.integ == -250

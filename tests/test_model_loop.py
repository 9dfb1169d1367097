import re

import numpy as np
import pytest

from fukari import model, model_params

PARAMS = model_params.TT_PARAMS

# one bang-bang step (Kp = 2 quarter codes) an update is 0.5 / (8 UI x 32 codes) = 1953 ppm
STEP_PPM = 0.5 / (8 * 32) * 1e6

# updates from a bit's sampling instant to the step its vote causes, with the logic's two registers
LATENCY = 5


def first_order(ppm, updates=4000):
    with model.Lane(PARAMS, seed=2, ki=0, rj_ui=0.01, ppm=ppm) as lane:
        clock, line, _ = lane.loop(updates)
        errors = lane.get("errors")
    error = clock - line
    return float(np.ptp(error[updates // 2:])), errors


@pytest.mark.parametrize("sign", [1, -1])
def test_first_order_loop_tracks_below_one_step_an_update_and_slips_above(sign):
    tracked, _ = first_order(sign * 0.8 * STEP_PPM)
    assert tracked < 0.3
    slipped, errors = first_order(sign * 1.2 * STEP_PPM)
    assert slipped > 3.0
    assert errors > 0


@pytest.mark.xfail(strict=True, reason="the loop locks near code 0, where the tt phase table's steps (18 to 23 ps) "
                   "exceed their neighbours', so the data clock follows 100 kHz SJ of 0.2 UIpp with -0.14 dB")
def test_low_frequency_jitter_transfer_is_unity():
    gain, phase = model.jitter_transfer(PARAMS, 1e5, uipp=0.2)
    assert abs(20 * np.log10(gain)) < 0.1
    assert abs(phase) < 0.05


def test_low_frequency_jitter_transfer_is_unity_with_an_even_phase_table(tmp_path):
    # the tt parameters with every interpolator table replaced by steps of exactly 1/64 of the period
    values = model_params.read(PARAMS)
    lines = []
    for line in PARAMS.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name in ("ck_rise", "ck_fall", "cke_rise", "cke_fall"):
            even = (values[name][0] + 1000.0 * np.arange(64) / 64) % 1000.0
            line = f"{name} = " + " ".join(f"{value:.4f}" for value in even)
        lines.append(line)
    even = tmp_path / "even.params"
    even.write_text("\n".join(lines) + "\n")

    gain, phase = model.jitter_transfer(even, 1e5, uipp=0.2)
    assert abs(20 * np.log10(gain)) < 0.1
    assert abs(phase) < 0.05


def test_jitter_transfer_falls_well_above_the_loop_bandwidth():
    gain, _ = model.jitter_transfer(PARAMS, 50e6, uipp=0.2, periods=40)
    assert gain < 0.5


def test_dither_grows_with_latency_as_two_l_plus_one_steps(tmp_path):
    # The dither is a peak-to-peak figure, and a single update in a run can reach a code
    # beyond the swing (seed 1 without the logic's registers), so we take the median of three seeds.
    # The lane's own part of the latency is held at one update (a steering delay of 500 ps),
    # so that the loop runs from L = 2 to L = 6.
    params = tmp_path / "steering_500ps.params"
    params.write_text(re.sub(r"^steer_delay_ps = .*$", "steer_delay_ps = 500", PARAMS.read_text(), flags=re.M))

    def median(extra_latency):
        runs = [model.locked(params, seed=seed, updates=6000, extra_latency=extra_latency) for seed in (1, 2, 3)]
        return {name: float(np.median([run[name] for run in runs]))
                for name in ("latency_updates", "dither_uipp", "vote_run_high")}

    base, later = median(0), median(4)
    assert later["latency_updates"] - base["latency_updates"] == pytest.approx(4.0, abs=0.05)

    # four more updates of latency add 2 x 4 bang-bang steps of 1/64 UI to the swing
    assert later["dither_uipp"] - base["dither_uipp"] == pytest.approx(8 / 64, abs=0.03)
    assert later["vote_run_high"] - base["vote_run_high"] == pytest.approx(8, abs=2)


def test_psi_and_vote_runs_flag_slew_limiting():
    locked = model.locked(PARAMS, updates=4000)
    assert locked["psi"] == 256
    assert locked["vote_run_high"] <= 2 * LATENCY + 3 and locked["vote_run_low"] <= 2 * LATENCY + 3
    with model.Lane(PARAMS, seed=2, ki=4, ppm=-1.5 * STEP_PPM) as lane:
        lane.loop(3000)
        assert lane.get("psi") == 1024
        assert lane.get("vote_run_high") > 30


def test_latency_counts_from_the_sample_to_the_step():
    # the steering reaches the clock 3.2 ns after ck250, so the lane alone takes two updates
    one_stage = model.locked(PARAMS, updates=2000, extra_latency=0)
    assert 2.0 < one_stage["latency_mean_updates"] < one_stage["latency_updates"] <= 4.0

    # the logic's registers of the pair counts and of the vote add two updates
    logic = model.locked(PARAMS, updates=2000)
    assert logic["latency_updates"] - one_stage["latency_updates"] == pytest.approx(2.0, abs=0.05)
    assert LATENCY - 0.5 < logic["latency_mean_updates"] < logic["latency_updates"] <= LATENCY + 0.5


def test_windowed_amplitude_known_sine():
    period = 250.0
    k = np.arange(4000)
    signal = 0.3 * np.sin(2 * np.pi * k / period + 0.4) + 0.05 * np.sin(2 * np.pi * k / 37)
    amplitude = model.windowed_amplitude(signal, period)
    assert abs(amplitude) == pytest.approx(0.3, rel=0.01)
    with pytest.raises(model.ModelError):
        model.windowed_amplitude([1.0, np.nan, 2.0, 3.0, 4.0], period)


def test_ber_estimate_matches_counted_errors_with_offset_and_noise():
    def run(offset, noise):
        with model.Lane(PARAMS, seed=5, noise_mv=noise, offset_d0_mv=offset, offset_d1_mv=offset) as lane:
            lane.loop(300)
            lane.set("count", 1)
            lane.loop(4000)
            return lane.get("ber_estimate"), lane.get("errors") / lane.get("bits")

    # 200 mV of offset puts the threshold some noise sigmas under the ones' levels
    estimate, counted = run(200.0, 60.0)
    assert 0.01 < counted < 0.1
    assert estimate == pytest.approx(counted, rel=0.1)

    # more noise or more offset is worse, either sign of offset alike, and no offset gives nothing
    assert run(200.0, 30.0)[0] < estimate / 3
    assert run(150.0, 60.0)[0] < estimate < run(250.0, 60.0)[0]
    assert run(-200.0, 60.0)[0] == pytest.approx(estimate, rel=0.3)
    assert run(0.0, 2.0)[0] < 1e-30


def fixed_code_ber(rj, code):
    return model.fixed_code(PARAMS, code, 6000, seed=5, rj_ui=rj, noise_mv=0.5)


def test_ber_estimate_timing_term_matches_counted_errors_near_the_eye_edge():
    # code 50 samples about 0.4 UI before the typical lock point, near the left eye edge
    estimate, counted, timing = fixed_code_ber(0.06, 50)
    assert 0.002 < counted < 0.05
    assert estimate == pytest.approx(counted, rel=0.15)
    assert timing == pytest.approx(estimate, rel=0.01)

    # less jitter or a code nearer the centre is better, no jitter leaves nothing
    assert fixed_code_ber(0.04, 50)[0] < estimate / 3
    assert fixed_code_ber(0.06, 52)[0] < estimate / 10
    assert fixed_code_ber(0.0, 50)[0] < 1e-30


def test_holding_on_bits_without_transitions_lowers_the_dither():
    # a random payload has long runs; without the hold each of their bits repeats the last vote
    held = model.locked(PARAMS, updates=10000, line=3, extra_latency=0)
    repeated = model.locked(PARAMS, updates=10000, line=3, tristate=0, extra_latency=0)
    assert held["dither_uipp"] < repeated["dither_uipp"] - 1 / 64
    assert held["transition_density"] == pytest.approx(0.5, abs=0.02)

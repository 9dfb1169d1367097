"""lane_settings of the logic bench: the code, trims and steering that go to the transistor lane."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import lane_model  # noqa: E402
import runner  # noqa: E402

# the README's quadrant table: (si, sq) and the cells on the Q side for code 16q + k
QUADRANTS = {0: (0, 0, lambda k: k), 1: (1, 0, lambda k: 16 - k), 2: (1, 1, lambda k: k), 3: (0, 1, lambda k: 16 - k)}


def table_steering(code):
    si, sq, cells = QUADRANTS[code % 64 // 16]
    return (1 << cells(code % 16)) - 1, si | sq << 1


def signed_trim(value):
    magnitude = value & 0x7F
    return -magnitude if value & 0x80 else magnitude


@pytest.fixture(scope="module")
def settings(tmp_path_factory):
    return runner.lane_settings(build_dir=tmp_path_factory.mktemp("settings"))


def test_steering_is_the_quadrant_table_at_the_code(settings):
    code = settings["mean_code"]
    assert 0 <= code < 64
    assert (settings["pid_therm"], settings["pid_sign"]) == table_steering(code)
    assert (settings["pie_therm"], settings["pie_sign"]) == table_steering((code + 16) % 64)


def test_table_steering_catches_a_swapped_sign():
    # codes 16 and 48 have the same thermometer and only the sign pair tells them apart
    assert table_steering(16)[0] == table_steering(48)[0]
    assert table_steering(16)[1] != table_steering(48)[1]
    assert table_steering(20) == lane_model.steering(20)


def test_trims_are_near_zero_without_offsets(settings):
    # the typical parameters have no sampler offsets, so every search ends within a few steps
    # of zero; a reversed trim polarity would run each one to a rail at 127
    trims = settings["trims"]
    assert len(trims) == 4
    assert all(0 <= trim <= 0xFF and trim != 0x80 for trim in trims)
    assert all(abs(signed_trim(trim)) <= 4 for trim in trims)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(runner.BenchError):
        runner.lane_settings(params=tmp_path / "missing.params", build_dir=tmp_path / "build")

"""Interpolator phase figures on synthetic tables."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fukari import interp

CODES = np.arange(64)
STEP_PS = 1000.0 / 64


def write_table(path, rise, fall=None, edge_rise=None, edge_fall=None, rows=None):
    rise = np.asarray(rise, dtype=float)
    fall = rise + 500.0 if fall is None else np.asarray(fall, dtype=float)
    edge_rise = rise + 250.0 if edge_rise is None else np.asarray(edge_rise, dtype=float)
    edge_fall = edge_rise + 500.0 if edge_fall is None else np.asarray(edge_fall, dtype=float)
    lines = ["# code ck_rise ck_fall cke_rise cke_fall, in ps after the ck0 rise through 1.40 V"]
    for code in CODES:
        lines.append(f"{code} {rise[code]:.4f} {fall[code]:.4f} {edge_rise[code]:.4f} {edge_fall[code]:.4f}")
    if rows is not None:
        lines = lines[:1] + lines[1:][:rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(path):
    return interp.figures(interp.read_table(path))


def ideal(offset_ps=400.0):
    return offset_ps + CODES * STEP_PS


# linearity

def test_ideal_line_has_no_error(tmp_path):
    values = figures_of(write_table(tmp_path / "t.txt", ideal()))
    assert values["nonmonotonic_steps"] == 0
    assert values["inl_deg"] == pytest.approx(0.0, abs=1e-3)
    assert values["spacing_error_deg"] == pytest.approx(0.0, abs=1e-3)
    assert values["duty_error_ps"] == pytest.approx(0.0, abs=1e-3)
    assert values["codes"] == 64


def test_half_sine_bow(tmp_path):
    # A bow of 12 sin(pi c / 64) degrees has the mean 12 cot(pi / 128) / 64 = 7.638,
    # so the fitted line leaves 7.638 degrees at code 0. Without the fit it would read 12.
    bow_deg = 12.0 * np.sin(np.pi * CODES / 64)
    values = figures_of(write_table(tmp_path / "t.txt", ideal() + bow_deg * 1000.0 / 360.0))
    assert values["inl_deg"] == pytest.approx(7.638, abs=0.1)
    assert values["nonmonotonic_steps"] == 0


def test_cosine_bow(tmp_path):
    bow_deg = 10.0 * np.cos(2 * np.pi * CODES / 64)
    values = figures_of(write_table(tmp_path / "t.txt", ideal(30.0) + bow_deg * 1000.0 / 360.0))
    assert values["inl_deg"] == pytest.approx(10.0, abs=0.1)


def test_one_backward_step(tmp_path):
    rise = ideal()
    rise[20] -= 22.0
    values = figures_of(write_table(tmp_path / "t.txt", rise))
    assert values["nonmonotonic_steps"] == 1


def test_flat_step_counts(tmp_path):
    rise = ideal()
    rise[41] = rise[40]
    assert figures_of(write_table(tmp_path / "t.txt", rise))["nonmonotonic_steps"] == 1


def test_step_from_last_code_to_first(tmp_path):
    rise = ideal()
    rise[63] = rise[0] + 1000.0 + 3.0
    assert figures_of(write_table(tmp_path / "t.txt", rise))["nonmonotonic_steps"] == 1


def test_wrap_at_full_period_is_no_step_back(tmp_path):
    # Code 0 sits at 300 degrees, so the phase passes 360 near code 11, and the
    # deck may also report an edge a period late.
    rise = ideal(833.3)
    rise[5] += 1000.0
    values = figures_of(write_table(tmp_path / "t.txt", rise))
    assert values["nonmonotonic_steps"] == 0
    assert values["inl_deg"] == pytest.approx(0.0, abs=1e-3)


# spacing and duty cycle

def test_spacing_error(tmp_path):
    rise = ideal()
    edge = rise + 250.0
    edge[7] += 3.0 * 1000.0 / 360.0
    values = figures_of(write_table(tmp_path / "t.txt", rise, edge_rise=edge, edge_fall=rise + 750.0))
    assert values["spacing_error_deg"] == pytest.approx(3.0, abs=0.01)


def test_swapped_clocks_read_as_a_large_spacing_error(tmp_path):
    rise = ideal()
    values = figures_of(write_table(tmp_path / "t.txt", rise + 250.0, edge_rise=rise))
    assert values["spacing_error_deg"] == pytest.approx(180.0, abs=0.01)


def test_duty_error(tmp_path):
    rise = ideal()
    fall = rise + 500.0
    fall[33] += 8.0
    values = figures_of(write_table(tmp_path / "t.txt", rise, fall=fall))
    assert values["duty_error_ps"] == pytest.approx(8.0, abs=0.01)


def test_edge_clock_duty_counts(tmp_path):
    rise = ideal()
    edge = rise + 250.0
    values = figures_of(write_table(tmp_path / "t.txt", rise, edge_rise=edge, edge_fall=edge + 494.0))
    assert values["duty_error_ps"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_worst_is_independent_of_order(tmp_path, first, second):
    rise = ideal()
    fall = rise + 500.0
    edge = rise + 250.0
    fall[[10, 50][first]] += 8.0
    fall[[10, 50][second]] -= 5.0
    edge[[10, 50][first]] -= 3.0 * 1000.0 / 360.0
    edge[[10, 50][second]] += 2.0 * 1000.0 / 360.0
    values = figures_of(write_table(tmp_path / "t.txt", rise, fall=fall, edge_rise=edge, edge_fall=edge + 500.0))
    assert values["duty_error_ps"] == pytest.approx(8.0, abs=0.01)
    assert values["spacing_error_deg"] == pytest.approx(3.0, abs=0.01)


# bad tables

def test_missing_table(tmp_path):
    with pytest.raises(interp.TableError):
        interp.read_table(tmp_path / "absent.txt")


def test_short_table(tmp_path):
    with pytest.raises(interp.TableError):
        interp.read_table(write_table(tmp_path / "t.txt", ideal(), rows=63))


def test_non_numeric_row(tmp_path):
    path = write_table(tmp_path / "t.txt", ideal())
    path.write_text(path.read_text().replace("\n12 ", "\n12 failed ", 1))
    with pytest.raises(interp.TableError):
        interp.read_table(path)


def test_failed_row_from_the_deck(tmp_path):
    path = write_table(tmp_path / "t.txt", ideal())
    lines = path.read_text().splitlines()
    lines[13] = "12 failed"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(interp.TableError):
        interp.read_table(path)


# command

def run_post(*arguments, environment=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "interp_post.py"), *arguments],
                          capture_output=True, text=True, env=environment)


def test_post_prints_figures(tmp_path):
    rise = ideal()
    fall = rise + 500.0
    fall[3] += 4.0
    done = run_post(str(write_table(tmp_path / "t.txt", rise, fall=fall)))
    assert done.returncode == 0
    assert "nonmonotonic_steps = 0" in done.stdout
    assert "duty_error_ps = 4" in done.stdout
    assert "codes = 64" in done.stdout


def test_post_reads_the_run_folder(tmp_path):
    write_table(tmp_path / "interp_phase.txt", ideal())
    done = run_post(environment={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0
    assert "inl_deg = 0" in done.stdout


@pytest.mark.parametrize("rows", [None, 63])
def test_post_fails_on_a_bad_table(tmp_path, rows):
    path = tmp_path / "t.txt"
    if rows is not None:
        write_table(path, ideal(), rows=rows)
    done = run_post(str(path))
    assert done.returncode != 0
    assert "=" not in done.stdout

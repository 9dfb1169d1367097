import numpy as np
import pytest

from fukari import spice

DIVIDER = """
V1 a 0 1.8
R1 a b 1k
R2 b 0 2k
C1 b 0 1p
.control
tran 10p 2n
let mid = v(b)[100]
echo "ratio = $&mid"
write divider.raw v(a) v(b)
.endc
"""


@pytest.fixture
def setting(tmp_path):
    return spice.Setting("tt", tmp_path, header=_empty(tmp_path / "header.spice"),
                         netlist=_empty(tmp_path / "cells.spice"))


def _empty(path):
    path.write_text("* none\n")
    return path


def test_parse_figures_takes_plain_lines_only():
    text = "ratio = 1.2e-3\nv(b) = 3\nnote: x = 4\n  gain_db = -6.02 \n"
    assert spice.parse_figures(text) == {"ratio": 1.2e-3, "gain_db": -6.02}


def test_run_reads_figures_and_raw(setting):
    figures = spice.run(setting, "divider", DIVIDER, figures=("ratio",))
    assert figures["ratio"] == pytest.approx(1.2, rel=1e-3)
    raw = spice.read_raw(setting.run_dir / "divider.raw")
    assert raw["time"][-1] == pytest.approx(2e-9)
    assert np.allclose(raw["v(a)"], 1.8)
    assert raw["v(b)"][-1] == pytest.approx(1.2, rel=1e-3)


def test_run_fails_on_missing_figure_and_bad_deck(setting):
    with pytest.raises(spice.SimulationError):
        spice.run(setting, "divider", DIVIDER, figures=("gain",))
    with pytest.raises(spice.SimulationError):
        spice.run(setting, "broken", DIVIDER.replace("v(b)", "v(nowhere)"))


def test_read_raw_rejects_garbled_file(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\nBinary:\n" + bytes(8))
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)
    with pytest.raises(FileNotFoundError):
        spice.read_raw(tmp_path / "missing.raw")


def test_corner_header_follows_limits():
    header = spice.corner_header("ss_cold")
    assert "parameters_fet_ss.spice" in header
    assert "res_high__cap_high.spice" in header
    assert ".temp -40" in header
    assert ".param vdd=1.71" in header
    with pytest.raises(KeyError):
        spice.corner_header("nokit")

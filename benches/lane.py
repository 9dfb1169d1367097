"""Interpolator, model and lane benches: block decks at the corner, the model's parameters, the logic on the model, and the transistor lane."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
from fukari import ami, channel, interp, measure, model, model_params, spice, tx  # noqa: E402
from fukari import preflight  # noqa: E402
import runner  # noqa: E402

UI = 500e-12
BIT_RATE = 1 / UI
FILL_BITS = 40
# The bits compared move by up to 7 with the phase of ck250 against the stop (255 to 262 of 310
# sent), so 312 keep about 257 or more against the 254 of the prbs_bits row
LANE_BITS = 312
# A whole ck250 period before 5 ns, which keeps the word boundaries of the sign-off runs so far;
# the 40 fill bits settle the lane before any bit is compared
PATTERN_START = 1e-9
CK0_CROSSING = 66.7e-12
TRIM_BITS = 8
SAMPLERS = ("d0", "d1", "e0", "e1")
# CTLE sources, which are the tails' drains, by stage
TAILS = ("v(xlane.xctle1.sp)", "v(xlane.xctle1.sn)", "v(xlane.xctle2.sp)", "v(xlane.xctle2.sn)")

# 1 GHz quadrature clocks, 1.2 to 1.6 V with 133 ps edges, written as B sources: a pulse source
# puts a breakpoint on each corner, eight a ns, and ngspice restarts with small steps after each
CLOCKS = """
.func trapezoid(x) {max(0, min(1, min(x/133p, (633p - x)/133p)))}
.func clock_wave(delay) {time < delay ? 1.2 : 1.2 + 0.4*trapezoid(time - delay - 1n*floor((time - delay)/1n))}
Bck0 s0 0 V = clock_wave(0)
Bck90 s90 0 V = clock_wave(250p)
Bck180 s180 0 V = clock_wave(500p)
Bck270 s270 0 V = clock_wave(750p)
Rck0 s0 ck0 50
Rck90 s90 ck90 50
Rck180 s180 ck180 50
Rck270 s270 ck270 50
"""

BOARD = """
Xchannel txp txn chp chn 0 channel
Cacp chp rxp 100n
Cacn chn rxn 100n
"""


class BenchError(RuntimeError):
    pass


def transmitter(count):
    bits = tx.prbs7(count)
    lines, _ = tx.netlist(bits, start=PATTERN_START)
    return np.asarray(bits), "\n".join(lines)


def control_levels(found):
    """Steering as rx_pi_decode drives it at the found code, and the trims that calibration found."""
    levels = {}
    for prefix in ("pid", "pie"):
        therm = int(found[f"{prefix}_therm"])
        sign = int(found[f"{prefix}_sign"])
        levels.update({f"{prefix}_t{bit}": bool(therm >> bit & 1) for bit in range(16)})
        levels[f"{prefix}_si"] = bool(sign & 1)
        levels[f"{prefix}_sq"] = bool(sign >> 1 & 1)
    trims = [int(value) for value in found["trims"]]
    if len(trims) != len(SAMPLERS) or any(not 0 <= value < 1 << TRIM_BITS for value in trims):
        raise BenchError(f"trims from the logic are not {len(SAMPLERS)} values of {TRIM_BITS} bits: {trims}")
    for sampler, trim in zip(SAMPLERS, trims):
        levels.update({f"trim_{sampler}_{bit}": bool(trim >> bit & 1) for bit in range(TRIM_BITS)})
    levels["cal_en"] = False
    return levels


def lane_deck(levels, stop):
    bits, source = transmitter(LANE_BITS + 60)
    controls = [f"V{name} {name} 0 {'{vdd}' if high else 0}" for name, high in levels.items()]
    therm = lambda prefix: " ".join(f"{prefix}_t{bit}" for bit in range(15, -1, -1))
    trims = " ".join(f"trim_{sampler}_{bit}" for sampler in SAMPLERS for bit in range(TRIM_BITS - 1, -1, -1))
    outputs = [f"data{bit}" for bit in range(7, -1, -1)] + [f"edge{bit}" for bit in range(7, -1, -1)] + ["ck250"]
    lane = " ".join(["Xlane vdd 0 rxp rxn ck0 ck90 ck180 ck270 iref",
                     therm("pid"), "pid_si pid_sq", therm("pie"), "pie_si pie_sq",
                     trims, "cal_en", *outputs, "rx_lane"])
    loads = [f"Cl{name} {name} 0 10f" for name in outputs]
    saves = " ".join(f"v({name})" for name in outputs)
    probes = "v(rxp) v(rxn) v(xlane.samp_p) v(xlane.samp_n) v(xlane.ckd) i(vdd) " + " ".join(TAILS)
    # KLU, and steps chosen by the truncation error up to 20 ps (lane note, Run time)
    body = "\n".join([
        source, BOARD, channel.subckt_text(), CLOCKS,
        "Vdd vdd 0 {vdd}", "Iref vdd iref 50u", *controls, lane, *loads,
        ".option klu",
        ".control", "set num_threads=1",
        f"save {saves} {probes}",
        f"tran 20p {stop:.4e}",
        f"write lane.raw {saves} {probes}",
        ".endc"])
    return bits, source, body


def sampling_instants(time, clock, vdd, aperture, after):
    """D0 and D1 sampling instants: the data clock's rising and falling crossings plus the aperture delay."""
    rising = measure.crossings(time, clock, vdd / 2, +1)
    falling = measure.crossings(time, clock, vdd / 2, -1)
    return rising[rising > after] + aperture, falling[falling > after] + aperture


def analyse(raw, bits, vdd, stop, aperture):
    time = raw["time"]
    arrival = PATTERN_START + channel.analytic_delay()
    first = arrival + FILL_BITS * UI
    data = [raw[f"v(data{bit})"] for bit in range(8)]
    edge = [raw[f"v(edge{bit})"] for bit in range(8)]
    clock = raw["v(ck250)"]
    data_words = measure.sample_words(time, clock, data, vdd, after=PATTERN_START)
    edge_words = measure.sample_words(time, clock, edge, vdd, after=PATTERN_START)
    received = measure.serialise(data_words)
    errors, compared, offset = measure.compare_bits(received, bits, skip=FILL_BITS)
    early, late = measure.alexander_votes(received[max(0, FILL_BITS - offset):],
                                          measure.serialise(edge_words)[max(0, FILL_BITS - offset):])
    differential = raw["v(xlane.samp_p)"] - raw["v(xlane.samp_n)"]
    width, height, _ = measure.eye(time, differential, UI, first, stop)
    supply = -raw["i(vdd)"]
    energy = measure.energy_per_bit(time, supply, vdd, BIT_RATE, first, stop)
    periods = 2 * 127 * UI
    mean = measure.mean_level(time, raw["v(rxp)"] - raw["v(rxn)"], stop - periods, stop)
    delay_low, delay_high = measure.output_delays(time, clock, data + edge, vdd, after=first)
    running = time >= PATTERN_START
    stage1 = min(raw[name][running].min() for name in TAILS[:2])
    stage2 = min(raw[name][running].min() for name in TAILS[2:])
    figures = {
        "errors": errors, "bits": compared, "bit_offset": offset,
        "eye_width_ui": width, "eye_height_mv": height * 1e3,
        "energy_pj_per_bit": energy * 1e12, "input_mean_mv": mean * 1e3,
        "votes_early": early, "votes_late": late,
        "word_delay_min_ps": delay_low * 1e12, "word_delay_max_ps": delay_high * 1e12,
        "tail_vds_min_mv": min(stage1, stage2) * 1e3,
        "tail_vds_min_stage1_mv": stage1 * 1e3, "tail_vds_min_stage2_mv": stage2 * 1e3,
    }
    for name, instants in zip(("d0", "d1"), sampling_instants(time, raw["v(xlane.ckd)"], vdd, aperture, first)):
        left, right = ami.timing_margins(time, differential, instants, first, stop)
        figures[f"margin_{name}_left_ui"] = left
        figures[f"margin_{name}_right_ui"] = right
    return figures


def compare(transistors, amodel):
    """AMI eye against the transistor eye, and the largest difference of the timing margins."""
    margins = [abs(amodel[f"ami_margin_{name}_{side}_ui"] - transistors[f"margin_{name}_{side}_ui"])
               for name in ("d0", "d1") for side in ("left", "right")]
    return {
        "ami_height_error_pct": 100 * abs(amodel["ami_eye_height_mv"] / transistors["eye_height_mv"] - 1),
        "ami_width_error_pct": 100 * abs(amodel["ami_eye_width_ui"] / transistors["eye_width_ui"] - 1),
        "margin_error_ui": max(margins),
    }


def line_phase(params):
    """Start phase (UI) of the model's own line that puts its bit boundaries at the sampler inputs
    where the lane deck's arrive, so that a code found on the model means the same in the deck.

    The model's line at phase 0 has its boundaries half a UI before D0's instant at code 0, and the
    deck's transmitter starts its bits on the UI grid from PATTERN_START."""
    values = model_params.read(params)
    with model.Lane(params) as lane:
        delay = lane.get("crossing_delay_ps") * 1e-12
    boundary = (values["ck_rise"][0] + values["aperture_ps"][0]) * 1e-12 - UI / 2
    return float(np.mod((PATTERN_START + delay - CK0_CROSSING - boundary) / UI + 0.5, 1.0) - 0.5)


def parameters(setting):
    params = setting.run_dir / "model.params"
    model_params.make(setting, params)
    return params


def model_bench(setting):
    params = parameters(setting)
    figures = model.bench(params)
    worst, cases = runner.lock_time(params, build_dir=setting.run_dir / "logic")
    for name, entry in cases.items():
        if not entry["passed"]:
            print(f"{name} failed: {entry['note']}", file=sys.stderr)
    figures["lock_word_clocks"] = worst
    figures["lock_cases_failed"] = sum(not entry["passed"] for entry in cases.values())
    if setting.corner == "tt":
        figures["params_distance"] = model_params.distance(params)
    return figures


def lane_bench(setting):
    params = parameters(setting)
    swing = spice.parse_figures((setting.run_dir / "ctle_swing.log").read_text())
    start = line_phase(params)
    found = runner.lane_settings(params, build_dir=setting.run_dir / "logic", start_ui=start)
    code = int(found["mean_code"])
    figures = {"line_phase_ui": start, "code_data": code, "code_edge": (code + 16) % 64}
    figures.update({f"trim_{sampler}": value for sampler, value in zip(SAMPLERS, found["trims"])})

    # headroom from this run's swing deck, for the datasheet
    figures["largest_input_mvppd"] = swing["largest_input_mvppd"]
    figures["largest_input_knee_reached"] = swing["knee_reached"]

    stop = PATTERN_START + channel.analytic_delay() + LANE_BITS * UI
    bits, source, body = lane_deck(control_levels(found), stop)
    spice.run(setting, "lane", body, includes=["spice/rx_lane.spice"])
    raw = spice.read_raw(setting.run_dir / "lane.raw")
    aperture = model_params.read(params)["aperture_ps"][0] * 1e-12
    transistors = analyse(raw, bits, setting.vdd, stop, aperture)
    figures.update(transistors)

    first = PATTERN_START + channel.analytic_delay() + FILL_BITS * UI
    amodel, _, _ = ami.lane_eye(source, params, code, CK0_CROSSING * 1e12, first, stop)
    figures.update(amodel)
    figures.update(compare(transistors, amodel))
    return figures


def interp_bench(setting):
    _, files = model_params.run_deck(setting, "interp", (), ("interp_phase.txt",))
    return interp.figures(interp.read_table(files["interp_phase.txt"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("interp", "model", "lane"))
    arguments = parser.parse_args()
    preflight.run(preflight.lane_bench, arguments.bench)
    setting = spice.Setting.from_environment()
    figures = {"interp": interp_bench, "model": model_bench, "lane": lane_bench}[arguments.bench](setting)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, measure.MeasurementError, model.ModelError,
            model_params.ParameterError, ami.AmiError, runner.BenchError, interp.TableError, OSError, ValueError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

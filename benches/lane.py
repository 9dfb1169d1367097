"""Lane bench: block decks at the corner, codes from their measurements, then the whole transistor lane."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fukari import channel, interp, measure, spice, tx  # noqa: E402

UI = 500e-12
BIT_RATE = 1 / UI
FILL_BITS = 40
LANE_BITS = 330
FRONT_BITS = 120
PATTERN_START = 5e-9
CLOCK_PERIOD = 1e-9
CK0_CROSSING = 66.7e-12
DECKS = spice.ROOT / "benches" / "decks"

CLOCKS = """
Vck0 s0 0 pulse(1.2 1.6 0 133p 133p 367p 1n)
Vck90 s90 0 pulse(1.2 1.6 250p 133p 133p 367p 1n)
Vck180 s180 0 pulse(1.2 1.6 500p 133p 133p 367p 1n)
Vck270 s270 0 pulse(1.2 1.6 750p 133p 133p 367p 1n)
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


def block_figures(setting):
    """Sampler aperture, CTLE response and the interpolator phase table at this corner."""
    figures = {}
    aperture = spice.run(setting, "sampler_aperture", (DECKS / "sampler_aperture.sp").read_text(),
                         figures=("aperture_ps",))
    figures["aperture_ps"] = aperture["aperture_ps"]
    ctle = spice.run(setting, "ctle_ac", (DECKS / "ctle_ac.sp").read_text(),
                     figures=("dc_gain_db", "peaking_db"))
    figures["ctle_peaking_db"] = ctle["peaking_db"]
    spice.run(setting, "interp", (DECKS / "interp.sp").read_text())
    table = interp.read_table(setting.run_dir / "interp_phase.txt")
    return figures, table


def transmitter(count):
    bits = tx.prbs7(count)
    lines, _ = tx.netlist(bits, start=PATTERN_START)
    return np.asarray(bits), "\n".join(lines)


def frontend_centre(setting):
    """Eye centre at the sampler inputs, from a short run of the line side alone."""
    bits, source = transmitter(FRONT_BITS)
    stop = PATTERN_START + channel.analytic_delay() + FRONT_BITS * UI
    body = "\n".join([
        source, BOARD, channel.subckt_text(),
        "Vdd vdd 0 {vdd}", "Iref vdd iref 50u", "Vcal cal_en 0 0",
        "Xbias vdd 0 iref vbn bias",
        "Xterm vdd 0 rxp rxn inp inn vterm cal_en rx_term",
        "Xctle1 vdd 0 inp inn midp midn vbn ctle_stage",
        "Xctle2 vdd 0 midp midn sampp sampn vbn ctle_stage",
        # samplers held in precharge stand for their input load
        *[f"Xs{index} vdd 0 sampp sampn 0 q{index} qb{index} 0 0 0 0 0 0 sampler" for index in range(4)],
        "Cwsp sampp 0 30f", "Cwsn sampn 0 30f",
        ".control", "set num_threads=1", f"tran 5p {stop:.4e}",
        "write frontend.raw v(sampp) v(sampn)", ".endc"])
    spice.run(setting, "frontend", body)
    raw = spice.read_raw(setting.run_dir / "frontend.raw")
    first = PATTERN_START + channel.analytic_delay() + FILL_BITS * UI
    width, height, centre = measure.eye(raw["time"], raw["v(sampp)"] - raw["v(sampn)"], UI, first, stop)
    return first + centre, width, height


def choose_code(table, aperture, centre):
    """The data code whose D0 sampling instant lies nearest an eye centre."""
    instants = CK0_CROSSING + table["ck_rise"] * 1e-12 + aperture
    distance = np.mod(instants - centre + UI / 2, UI) - UI / 2
    code = int(np.argmin(np.abs(distance)))
    return code, float(distance[code])


def steering(prefix, code):
    quadrant, step = divmod(code % 64, 16)
    sign_i = quadrant in (1, 2)
    sign_q = quadrant in (2, 3)
    count = step if quadrant in (0, 2) else 16 - step
    levels = {f"{prefix}_t{bit}": bit < count for bit in range(16)}
    levels[f"{prefix}_si"] = sign_i
    levels[f"{prefix}_sq"] = sign_q
    return levels


def lane_deck(code, stop):
    bits, source = transmitter(LANE_BITS + 60)
    levels = {**steering("pid", code), **steering("pie", code + 16)}
    for sampler in ("d0", "d1", "e0", "e1"):
        levels.update({f"trim_{sampler}_{bit}": False for bit in range(6)})
    levels["cal_en"] = False
    controls = [f"V{name} {name} 0 {'{vdd}' if high else 0}" for name, high in levels.items()]
    therm = lambda prefix: " ".join(f"{prefix}_t{bit}" for bit in range(15, -1, -1))
    trims = " ".join(f"trim_{sampler}_{bit}" for sampler in ("d0", "d1", "e0", "e1") for bit in range(5, -1, -1))
    outputs = [f"data{bit}" for bit in range(7, -1, -1)] + [f"edge{bit}" for bit in range(7, -1, -1)] + ["ck250"]
    lane = " ".join(["Xlane vdd 0 rxp rxn ck0 ck90 ck180 ck270 iref",
                     therm("pid"), "pid_si pid_sq", therm("pie"), "pie_si pie_sq",
                     trims, "cal_en", *outputs, "rx_lane"])
    loads = [f"Cl{name} {name} 0 10f" for name in outputs]
    saves = " ".join(f"v({name})" for name in outputs)
    body = "\n".join([
        source, BOARD, channel.subckt_text(), CLOCKS,
        "Vdd vdd 0 {vdd}", "Iref vdd iref 50u", *controls, lane, *loads,
        ".control", "set num_threads=1",
        f"save {saves} v(rxp) v(rxn) v(xlane.samp_p) v(xlane.samp_n) v(xlane.ckd) i(vdd)",
        f"tran 5p {stop:.4e}",
        f"write lane.raw {saves} v(rxp) v(rxn) v(xlane.samp_p) v(xlane.samp_n) v(xlane.ckd) i(vdd)",
        ".endc"])
    return bits, body


def analyse(raw, bits, vdd, stop):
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
    width, height, _ = measure.eye(time, raw["v(xlane.samp_p)"] - raw["v(xlane.samp_n)"], UI, first, stop)
    supply = -raw["i(vdd)"]
    energy = measure.energy_per_bit(time, supply, vdd, BIT_RATE, first, stop)
    periods = 2 * 127 * UI
    mean = measure.mean_level(time, raw["v(rxp)"] - raw["v(rxn)"], stop - periods, stop)
    delay_low, delay_high = measure.output_delays(time, clock, data + edge, vdd, after=first)
    return {
        "errors": errors, "bits": compared, "bit_offset": offset,
        "eye_width_ui": width, "eye_height_mv": height * 1e3,
        "energy_pj_per_bit": energy * 1e12, "input_mean_mv": mean * 1e3,
        "votes_early": early, "votes_late": late,
        "word_delay_min_ps": delay_low * 1e12, "word_delay_max_ps": delay_high * 1e12,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside sign-off at this corner, on our own model header")
    arguments = parser.parse_args()
    if arguments.corner:
        setting = spice.Setting(arguments.corner, spice.ROOT / "build" / "lane" / arguments.corner)
    else:
        setting = spice.Setting.from_environment()

    figures, table = block_figures(setting)
    centre, front_width, front_height = frontend_centre(setting)
    code, residual = choose_code(table, figures["aperture_ps"] * 1e-12, centre)
    figures.update({"code_data": code, "code_edge": (code + 16) % 64,
                    "code_residual_ps": residual * 1e12,
                    "frontend_eye_width_ui": front_width, "frontend_eye_height_mv": front_height * 1e3})

    stop = PATTERN_START + channel.analytic_delay() + LANE_BITS * UI
    bits, body = lane_deck(code, stop)
    spice.run(setting, "lane", body, includes=["spice/rx_lane.spice"])
    raw = spice.read_raw(setting.run_dir / "lane.raw")
    figures.update(analyse(raw, bits, setting.vdd, stop))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

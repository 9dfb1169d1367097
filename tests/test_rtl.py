"""RTL in Icarus: loop filter against the model's, interpolator decode, Alexander votes, PRBS
checker, clock gate, reset test and the latency measurement of the logic bench."""

import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
sys.path.insert(0, str(BENCH))

import lane_model  # noqa: E402
import runner  # noqa: E402
from fukari import tx  # noqa: E402

DEFAULTS = (2, 16, 630, 16)
WIDE = (1, 200, 2047, 30)

# filter_tb's columns after "update"; packed arrays are split below
COLUMNS = ["code", "therm", "sign", "pie_therm", "pie_sign", "fraction", "pending", "fine", "carry", "carry_top",
           "sign_top", "integ", "slot", "vote_sum", "batch_votes", "word_transitions", "batch_transitions",
           "history", "moved", "mean_code"]
PACKED = {"fine": (2, 6), "carry": (1, 5), "word_transitions": (4, 3), "batch_transitions": (4, 4), "history": (6, 3)}
CODE_OF = {lane_model.steering(code): code for code in range(64)}


def simulate(tmp_path, top, plusarg=None):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing"
    image = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, RTL), str(BENCH / f"{top}.sv")],
                   check=True, capture_output=True, text=True)
    command = ["vvp", "-n", str(image)] + ([plusarg] if plusarg else [])
    output = subprocess.run(command, check=True, capture_output=True, text=True).stdout
    return [line.split() for line in output.splitlines()]


def read_votes(path=ROOT / "tests" / "cases" / "votes.txt"):
    steps = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            vote, transitions = map(int, line.split())
            assert vote in (-1, 0, 1) and 0 <= transitions <= 8, line
            steps.append((vote, transitions))
    return steps


def run_filter(tmp_path, steps, settings, forced_code=0):
    """The filter's registers after each update, from filter_tb."""
    stream = tmp_path / "stream.txt"
    stream.write_text(" ".join(map(str, (*settings, forced_code))) + "\n"
                      + "".join(f"{vote} {transitions}\n" for vote, transitions in steps))
    rows = []
    for line in simulate(tmp_path, "filter_tb", f"+stream={stream}"):
        if line[0] == "update":
            row = dict(zip(COLUMNS, map(int, line[1:]), strict=True))
            for name, (width, count) in PACKED.items():
                row[name] = [(row[name] >> (width * index)) & ((1 << width) - 1) for index in range(count)]
            rows.append(row)
    assert len(rows) == len(steps)
    return rows


def check_against_model(rows, expected):
    """Every register against the model, the step at most one code, the code counter one update
    behind the steering state, and the edge steering 16 codes on."""
    for index, (row, model) in enumerate(zip(rows, expected)):
        assert {name: row[name] for name in model} == model, f"update {index}"
        assert abs(row["moved"]) <= 1, f"update {index}"
        code = CODE_OF[(row["therm"], row["sign"])]
        assert (row["pie_therm"], row["pie_sign"]) == lane_model.steering(code + 16), f"update {index}"
        if index:
            assert (rows[index - 1]["therm"], rows[index - 1]["sign"]) == lane_model.steering(row["code"]), \
                f"update {index}"


def held_batches(states, floor):
    """Batches whose summed vote the density floor kept out of the integral."""
    return sum(before["slot"] == 3 and before["batch_votes"] != 0
               and sum(before["batch_transitions"]) + sum(before["history"]) < floor
               for before in states[:-1])


# loop filter

@pytest.mark.parametrize("settings", [DEFAULTS, WIDE])
def test_filter_follows_model_on_recorded_votes(tmp_path, settings):
    library = lane_model.load()
    steps = read_votes()
    expected = lane_model.filter_stream(library, *settings, steps)
    check_against_model(run_filter(tmp_path, steps, settings), expected)


@pytest.mark.parametrize("settings", [DEFAULTS, WIDE])
def test_filter_stream_holds_every_case(settings):
    steps = read_votes()
    states = lane_model.filter_stream(lane_model.load(), *settings, steps)
    _, _, limit, floor = settings

    # an integral step that waits inside a run of equal votes
    deferred = [index for index, state in enumerate(states) if state["pending"] != 0
                and 0 < index < len(steps) - 1 and steps[index - 1][0] == steps[index][0] == steps[index + 1][0] != 0]
    assert len(deferred) >= 10

    integrals = [state["integ"] for state in states]
    assert integrals.count(limit) >= 4 and integrals.count(-limit) >= 4
    assert held_batches(states, floor) >= 10

    codes = [state["code"] for state in states]
    assert sum(a == 63 and b == 0 for a, b in zip(codes, codes[1:])) >= 2
    assert sum(a == 0 and b == 63 for a, b in zip(codes, codes[1:])) >= 2
    assert all(abs(state["moved"]) <= 1 for state in states)


def test_filter_steps_through_every_code_both_ways(tmp_path):
    # two votes a code at Kp 1/2 with no integral: 70 codes up through the wrap and back
    steps = [(1, 8)] * 140 + [(-1, 8)] * 140
    settings = (2, 0, 630, 16)
    rows = run_filter(tmp_path, steps, settings)
    check_against_model(rows, lane_model.filter_stream(lane_model.load(), *settings, steps))
    codes = [row["code"] for row in rows]
    assert set(codes[:140]) == set(range(64)) and set(codes[140:]) == set(range(64))


def test_filter_model_missing_fails(tmp_path):
    with pytest.raises(lane_model.ModelError):
        lane_model.load(tmp_path / "missing.so")


def test_mean_code_across_the_wrap(tmp_path):
    # codes 63, 63, 63, 0, 0, 1, 0, 0 repeating: the mean is 63.75, which a plain
    # average of the codes would put at 23.75
    pattern = [-1, -1, 1, 1, 1, 1, -1, -1]
    steps = [(vote, 8) for vote in pattern * 40]
    rows = run_filter(tmp_path, steps, (2, 0, 630, 16))
    codes = [row["code"] for row in rows]
    assert codes[1:9] == [63, 63, 63, 0, 0, 1, 0, 0]
    assert rows[-1]["mean_code"] == round(63.75 * 64)
    assert (rows[-1]["mean_code"] + 32) // 64 % 64 == 0


def test_mean_code_of_a_steady_code(tmp_path):
    rows = run_filter(tmp_path, [(0, 0)] * 140, (2, 0, 630, 16), forced_code=41)
    assert {row["code"] for row in rows} == {41}
    assert rows[-1]["mean_code"] == 41 * 64


# interpolator decode

QUADRANT_TABLE = {0: (0x0000, 0b00), 5: (0x001F, 0b00), 15: (0x7FFF, 0b00), 16: (0xFFFF, 0b01),
                  20: (0x0FFF, 0b01), 31: (0x0001, 0b01), 32: (0x0000, 0b11), 47: (0x7FFF, 0b11),
                  48: (0xFFFF, 0b10), 63: (0x0001, 0b10)}


def test_steering_rule_matches_quadrant_table():
    for code, value in QUADRANT_TABLE.items():
        assert lane_model.steering(code) == value, code


def test_pi_decode_all_codes(tmp_path):
    lines = simulate(tmp_path, "decode_tb")
    reset = [tuple(map(int, line[1:])) for line in lines if line[0] == "reset"]
    assert reset == [(0, 0, *lane_model.steering(0))]
    decoded = [tuple(map(int, line[1:])) for line in lines if line[0] == "code"]
    assert [code for code, *_ in decoded] == list(range(64))
    for code, forcing, forced_code, therm, sign in decoded:
        assert (forcing, forced_code) == (code % 2, code)
        assert (therm, sign) == lane_model.steering(code), code
        if code in QUADRANT_TABLE:
            assert (therm, sign) == QUADRANT_TABLE[code]


# Alexander votes

# (data, edge) in hex and the expected (vote, transitions, bad edges)
WORDS = [
    ("00", "00", (0, 0, 0)),
    ("ff", "00", (1, 1, 7)),    # one rising transition, edge equal to the bit before it
    ("00", "01", (1, 1, 0)),    # carry: bit 7 of the last word is 1, edge[0] sides with it
    ("00", "00", (0, 0, 0)),
    ("01", "01", (-1, 2, 0)),   # both edges side with the bit after them
    ("55", "00", (0, 8, 0)),    # four early, four late
    ("55", "aa", (1, 8, 0)),
    ("80", "80", (-1, 1, 0)),   # bit 6 to bit 7 late; bit 7 carries into the next word
    ("00", "00", (-1, 1, 0)),   # carry: edge[0] equals the new bit 0, so late
]


def run_alexander(tmp_path, pairs):
    words = tmp_path / "words.txt"
    words.write_text("".join(f"{data} {edge}\n" for data, edge in pairs))
    return [tuple(map(int, line[1:])) for line in simulate(tmp_path, "alexander_tb", f"+words={words}")
            if line[0] == "word"]


def test_alexander_hand_made_words(tmp_path):
    results = run_alexander(tmp_path, [(data, edge) for data, edge, _ in WORDS])
    assert results == [expected for _, _, expected in WORDS]
    last = 0
    for data, edge, (vote, transitions, bad) in WORDS:
        early, late, reference_bad = lane_model.alexander(int(data, 16), int(edge, 16), last)
        assert (int(early > late) - int(late > early), early + late, reference_bad) == (vote, transitions, bad)
        last = int(data, 16) >> 7


def test_alexander_random_words(tmp_path):
    # the sums are built without adders, so every vote and count is checked
    # against the reference on random words, ties and carries included
    rng = random.Random(11)
    pairs = [(rng.randrange(256), rng.randrange(256)) for _ in range(600)]
    results = run_alexander(tmp_path, [(f"{data:02x}", f"{edge:02x}") for data, edge in pairs])
    last = 0
    for index, ((data, edge), result) in enumerate(zip(pairs, results, strict=True)):
        early, late, bad = lane_model.alexander(data, edge, last)
        assert result == (int(early > late) - int(late > early), early + late, bad), f"word {index}"
        last = data >> 7


# PRBS checker

def prbs_words(count):
    bits = tx.prbs7(16 * count)
    return [sum(bits[16 * index + bit] << bit for bit in range(16)) for index in range(count)]


def run_checker(tmp_path, rows):
    words = tmp_path / "prbs.txt"
    words.write_text("".join(f"{word:04x} {valid} {clear}\n" for word, valid, clear in rows))
    return [int(line[1]) for line in simulate(tmp_path, "prbs_tb", f"+words={words}") if line[0] == "errors"]


def test_prbs_checker_counts(tmp_path):
    # a word's errors reach the count one word clock later
    words = prbs_words(40)
    flipped = words[21] ^ (1 << 3)
    rows = ([(words[0], 0, 0)] + [(word, 1, 0) for word in words[1:21]] + [(flipped, 1, 0)]
            + [(word, 1, 0) for word in words[22:30]] + [(words[30], 1, 1)] + [(word, 1, 0) for word in words[31:]]
            + [(0xFFFF, 1, 0), (0xFFFF, 0, 0)])
    counts = run_checker(tmp_path, rows)
    assert counts[21] == 0
    assert counts[22] == 3 and counts[29] == 3
    assert counts[30] == 0 and counts[-2] == 0
    assert counts[-1] - counts[-2] > 0


def test_prbs_checker_all_ones(tmp_path):
    # every bit of an all-ones stream breaks x^7 + x^6 + 1; the first word only primes the history
    rows = [(0xFFFF, 0, 0)] + [(0xFFFF, 1, 0)] * 3 + [(0xFFFF, 0, 0)]
    assert run_checker(tmp_path, rows) == [0, 0, 16, 32, 48]


# clock gate

def run_clock_gate(tmp_path, sources, seed):
    image = tmp_path / "clock_gate_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "clock_gate_tb", *map(str, sources),
                    str(BENCH / "clock_gate_tb.sv")], check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image), f"+seed={seed}", "+cycles=4000"], check=True,
                            capture_output=True, text=True).stdout
    return {line.split()[0]: [int(value) for value in line.split()[1:]] for line in output.splitlines()
            if line.split() and line.split()[0] in ("edges", "misplaced", "cycles")}


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_clock_gate_passes_every_enabled_edge_and_no_other(tmp_path, seed):
    results = run_clock_gate(tmp_path, [ROOT / "rtl" / "rx_clock_gate.sv"], seed)
    seen, expected = results["edges"]
    enabled, disabled = results["cycles"]
    assert enabled > 1000 and disabled > 1000
    assert seen == expected == enabled
    assert results["misplaced"] == [0]


def test_clock_gate_bench_catches_a_gate_without_latch(tmp_path):
    gate = tmp_path / "and_gate.sv"
    gate.write_text("module rx_clock_gate (input logic clock, input logic enable, output logic gated_clock);\n"
                    "    assign gated_clock = clock && enable;\nendmodule\n")
    results = run_clock_gate(tmp_path, [gate], 1)
    assert results["misplaced"][0] > 0


# reset test

def test_reset_leaves_no_unknown_output(tmp_path):
    assert runner.reset_unknown_bits(tmp_path) == 0


def test_reset_test_sees_a_planted_unknown(tmp_path):
    assert runner.reset_unknown_bits(tmp_path, planted=True) == 2


def test_reset_test_without_count_fails(tmp_path):
    source = tmp_path / "silent.sv"
    source.write_text("module reset_test #(parameter bit PLANTED_UNKNOWN = 0); initial $finish; endmodule\n")
    with pytest.raises(runner.BenchError):
        runner.reset_unknown_bits(tmp_path, source=source)


# latency measurement of the logic bench

class FakeLane:
    """PRBS7 sampled at the code's phase, the steering taking effect after a delay in updates."""

    def __init__(self, delay, split=True):
        self.bits = tx.prbs7(20000)
        self.delay = delay
        self.split = split
        self.codes = []
        self.position = 16

    def step(self, pid_therm, pid_sign, pie_therm, pie_sign, trims, cal_en):
        code = next(c for c in range(64) if lane_model.steering(c) == (pid_therm, pid_sign))
        self.codes.append(code)
        applied = self.codes[max(0, len(self.codes) - 1 - self.delay)]
        offset = applied / 32 % 1
        data = edge = 0
        for i in range(8):
            n = self.position + i
            data |= self.bits[n] << i
            sample = self.bits[n - 1] if offset + 0.5 < 1 or not self.split else self.bits[n]
            edge |= sample << i
        self.position += 8
        return data, edge


@pytest.mark.parametrize("delay", [1, 2])
def test_response_updates_known_delay(delay):
    assert lane_model.response_updates(FakeLane(delay)) == delay


def test_response_updates_without_a_clean_code():
    assert lane_model.response_updates(FakeLane(1, split=False)) is None

"""RTL in Icarus: loop filter against the model's, interpolator decode, Alexander votes, PRBS
checker, reset test and the latency measurement of the logic bench."""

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

DEFAULTS = (128, 16, 630, 16)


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


def holds(steps, floor):
    """Hold per update: transitions of the last 16 words, this one included, below the floor."""
    counts = [transitions for _, transitions in steps]
    return [sum(counts[max(0, n - 15):n + 1]) < floor for n in range(len(counts))]


def run_filter(tmp_path, steps, settings, forced_code=0):
    stream = tmp_path / "stream.txt"
    stream.write_text(" ".join(map(str, (*settings, forced_code))) + "\n"
                      + "".join(f"{vote} {transitions}\n" for vote, transitions in steps))
    lines = simulate(tmp_path, "filter_tb", f"+stream={stream}")
    updates = [tuple(map(int, line[1:])) for line in lines if line[0] == "update"]
    assert len(updates) == len(steps)
    return updates


# loop filter

@pytest.mark.parametrize("settings", [DEFAULTS, (255, 200, 1000, 30)])
def test_filter_follows_model_on_recorded_votes(tmp_path, settings):
    library = lane_model.load()
    steps = read_votes()
    kp, ki, limit, floor = settings
    expected = lane_model.filter_stream(library, kp, ki, limit,
                                        [(vote, hold) for (vote, _), hold in zip(steps, holds(steps, floor))])
    updates = run_filter(tmp_path, steps, settings)
    for index, ((phase, integral, _, therm, sign), (model_phase, model_integral)) in enumerate(zip(updates, expected)):
        assert (phase, integral) == (model_phase, model_integral), f"update {index}"
        assert (therm, sign) == lane_model.steering(phase >> 12), f"update {index}"
    integrals = [integral for _, integral in expected]
    assert max(integrals) == limit and min(integrals) == -limit


def test_filter_stream_reaches_hold_and_wrap():
    steps = read_votes()
    held = holds(steps, DEFAULTS[3])
    assert any(held) and not all(held)
    library = lane_model.load()
    phases = [phase for phase, _ in lane_model.filter_stream(library, *DEFAULTS[:3],
                                                             [(v, h) for (v, _), h in zip(steps, held)])]
    codes = [phase >> 12 for phase in phases]
    assert any(abs(b - a) > 32 for a, b in zip(codes, codes[1:])), "the phase never wraps"


def test_filter_model_missing_fails(tmp_path):
    with pytest.raises(lane_model.ModelError):
        lane_model.load(tmp_path / "missing.so")


def test_mean_code_across_the_wrap(tmp_path):
    # codes 63, 63, 63, 0, 0, 1, 0, 0 repeating: the mean is 63.75, which a plain
    # average of the codes would put at 23.75
    pattern = [-1, -1, 1, 1, 1, 1, -1, -1]
    steps = [(vote, 8) for vote in pattern * 40]
    updates = run_filter(tmp_path, steps, (128, 0, 630, 16))
    codes = [phase >> 12 for phase, *_ in updates]
    assert codes[:8] == [63, 63, 63, 0, 0, 1, 0, 0]
    assert updates[-1][2] == round(63.75 * 64)
    assert (updates[-1][2] + 32) // 64 % 64 == 0


def test_mean_code_of_a_steady_code(tmp_path):
    updates = run_filter(tmp_path, [(0, 0)] * 140, (128, 0, 630, 16), forced_code=41)
    assert {phase >> 12 for phase, *_ in updates} == {41}
    assert updates[-1][2] == 41 * 64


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
    assert reset == [(*lane_model.steering(0), *lane_model.steering(16))]
    decoded = [tuple(map(int, line[1:])) for line in lines if line[0] == "code"]
    assert [code for code, *_ in decoded] == list(range(64))
    for code, pid_therm, pid_sign, pie_therm, pie_sign in decoded:
        assert (pid_therm, pid_sign) == lane_model.steering(code), code
        assert (pie_therm, pie_sign) == lane_model.steering(code + 16), code
        if code in QUADRANT_TABLE:
            assert (pid_therm, pid_sign) == QUADRANT_TABLE[code]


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


def test_alexander_hand_made_words(tmp_path):
    words = tmp_path / "words.txt"
    words.write_text("".join(f"{data} {edge}\n" for data, edge, _ in WORDS))
    results = [tuple(map(int, line[1:])) for line in simulate(tmp_path, "alexander_tb", f"+words={words}")
               if line[0] == "word"]
    assert results == [expected for _, _, expected in WORDS]
    last = 0
    for data, edge, (vote, transitions, bad) in WORDS:
        early, late, reference_bad = lane_model.alexander(int(data, 16), int(edge, 16), last)
        assert (int(early > late) - int(late > early), early + late, reference_bad) == (vote, transitions, bad)
        last = int(data, 16) >> 7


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

"""Lock detector, PRBS error count and offset calibration in Icarus against reference models."""

import random
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"

# edges from a window's last update at the detector's inputs to its verdict on lock
LOCK_LATENCY = 7


def simulate(tmp_path, top, module, *plusargs):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing"
    image = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top, str(ROOT / "rtl" / f"{module}.sv"),
                    str(ROOT / "rtl" / "rx_clock_gate.sv"), str(BENCH / f"{top}.sv")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, capture_output=True, text=True).stdout
    return [line.split() for line in output.splitlines()]


# lock detector

class Settings(NamedTuple):
    window: int = 64
    min_transitions: int = 256
    run_limit: int = 16
    max_bad_edges: int = 8
    min_votes: int = 1


class Update(NamedTuple):
    vote: int
    transitions: int = 6
    bad_edges: int = 0
    track: int = 1
    clear: int = 0


def run_lengths(updates):
    """Run of equal nonzero votes after every update, saturating at 255."""
    run, high, runs = 0, False, []
    for update in updates:
        if update.clear or not update.track:
            run, high = 0, False
        elif update.vote:
            run = min(run + 1, 255) if run and (update.vote > 0) == high else 1
            high = update.vote > 0
        runs.append(run)
    return runs


def verdicts(updates, settings):
    """Pass or fail of every complete window, by the index of its last update."""
    runs = run_lengths(updates)
    size = settings.window or 4096
    results, members = {}, []
    for index, update in enumerate(updates):
        if update.clear or not update.track:
            members = []
            continue
        members.append(index)
        if len(members) == size:
            window = [updates[m] for m in members]
            results[index] = (sum(u.transitions for u in window) >= settings.min_transitions
                              and sum(u.bad_edges for u in window) <= settings.max_bad_edges
                              and max(runs[m] for m in members) <= settings.run_limit
                              and sum(u.vote > 0 for u in window) >= settings.min_votes
                              and sum(u.vote < 0 for u in window) >= settings.min_votes)
            members = []
    return results


def reference_lock(updates, settings):
    """Lock and the longest runs after every edge. A restart clears lock at once and drops any
    verdict still on its way; the longest runs are cleared by a clear and by a rise of lock."""
    def restart(index):
        return index < 0 or updates[index].clear or not updates[index].track

    results = verdicts(updates, settings)
    runs = run_lengths(updates)
    lock, high, low, edges = False, 0, 0, []
    for edge in range(len(updates)):
        rose = False
        if any(restart(index) for index in range(edge - 3, edge)):
            lock = False
        else:
            last = edge - LOCK_LATENCY
            if last in results and not any(restart(index) for index in range(last + 1, edge)):
                rose = results[last] and not lock
                lock = results[last]
        # the update that reaches the longest runs at this edge
        index = edge - 3
        if rose or (index >= 0 and updates[index].clear):
            high = low = 0
        elif index >= 0 and updates[index].track and updates[index].vote:
            if updates[index].vote > 0:
                high = max(high, runs[index])
            else:
                low = max(low, runs[index])
        edges.append((lock, high, low))
    return edges


def run_detector(tmp_path, updates, settings):
    stream = tmp_path / "stream.txt"
    stream.write_text(" ".join(map(str, settings)) + "\n"
                      + "".join(" ".join(map(str, update)) + "\n" for update in updates))
    edges = [(bool(int(line[1])), int(line[2]), int(line[3]))
             for line in simulate(tmp_path, "lock_tb", "rx_lock_detect", f"+stream={stream}") if line[0] == "edge"]
    assert len(edges) == len(updates)
    return edges


def check_detector(tmp_path, updates, settings):
    """The detector against the reference at every edge; returns the reference."""
    expected = reference_lock(updates, settings)
    edges = run_detector(tmp_path, updates, settings)
    for edge, (got, want) in enumerate(zip(edges, expected)):
        assert got == want, f"edge {edge}: detector {got}, reference {want}"
    return expected


def acquisition(words):
    """An entry to acquisition, then the words while tracking."""
    return [Update(0, track=0)] * 4 + [Update(0, clear=1)] + list(words)


def dithering(count, run=4, transitions=6, bad_edges=0):
    """Votes in runs of `run` each way with a zero vote between, as a locked loop gives."""
    votes = []
    while len(votes) < count:
        votes += [1] * run + [0] + [-1] * run + [0]
    return [Update(vote, transitions, bad_edges) for vote in votes[:count]]


def window_results(expected, settings, first):
    """Lock just after each window's verdict, for windows starting at update `first`."""
    return [expected[last + LOCK_LATENCY][0]
            for last in range(first + settings.window - 1, len(expected) - LOCK_LATENCY, settings.window)]


FIRST = 5


def test_a_locked_loop_passes(tmp_path):
    settings = Settings()
    updates = acquisition(dithering(4 * 64 + 10))
    expected = check_detector(tmp_path, updates, settings)
    assert window_results(expected, settings, FIRST) == [True] * 4
    assert not any(lock for lock, _, _ in expected[:FIRST + 64 - 1 + LOCK_LATENCY])


@pytest.mark.parametrize("criterion", ["transitions", "bad edges", "run", "votes"])
def test_a_window_fails_on_each_criterion(tmp_path, criterion):
    settings = Settings(run_limit=40, min_votes=2)
    words = dithering(5 * 64 + 10)
    spoiled = range(2 * 64, 3 * 64)
    for index in spoiled:
        update = words[index]
        if criterion == "transitions":
            words[index] = update._replace(transitions=3)
        elif criterion == "bad edges":
            words[index] = update._replace(bad_edges=5 if index in (spoiled[0], spoiled[-1]) else 0)
        elif criterion == "run":
            words[index] = update._replace(vote=1 if index - spoiled[0] < 41 else update.vote)
        else:
            # one late vote in the window, and no run longer than the limit
            position = index - spoiled[0]
            words[index] = update._replace(vote=-1 if position == 32 else (0 if position % 3 == 0 else 1))
    expected = check_detector(tmp_path, acquisition(words), settings)
    assert window_results(expected, settings, FIRST) == [True, True, False, True, True]


@pytest.mark.parametrize("length, passes", [(16, True), (17, False)])
def test_a_run_at_the_limit_passes_and_one_longer_fails(tmp_path, length, passes):
    settings = Settings()
    words = dithering(3 * 64 + 10)
    start = 64 + 20
    for index in range(start, start + length + 2):
        # zero votes neither end nor extend the run
        words[index] = words[index]._replace(vote=0 if index in (start + 3, start + 4) else 1)
    words[start - 1] = words[start - 1]._replace(vote=-1)
    words[start + length + 2] = words[start + length + 2]._replace(vote=-1)
    expected = check_detector(tmp_path, acquisition(words), settings)
    assert max(run_lengths(acquisition(words))) == length
    assert window_results(expected, settings, FIRST) == [True, passes, True]


def test_a_run_saturates_at_255(tmp_path):
    settings = Settings(window=300, min_transitions=0, run_limit=255, min_votes=0)
    updates = acquisition([Update(1)] * 300 + [Update(-1)] * 300 + [Update(0)] * 20)
    expected = check_detector(tmp_path, updates, settings)
    assert window_results(expected, settings, FIRST) == [True, True]
    assert expected[FIRST + 299 + 3] == (False, 255, 0)

    # one below the saturated length, the same run fails
    expected = check_detector(tmp_path, updates, settings._replace(run_limit=254))
    assert window_results(expected, settings, FIRST) == [False, False]


@pytest.mark.parametrize("shift, passes", [(0, True), (1, False)])
def test_the_largest_window_sums(tmp_path, shift, passes):
    # 4095 words of 8 transitions and 8 bad edges, 32760 each, and 255 early votes, one every
    # 16 words among late ones; each limit in turn is set one beyond its count
    def words(early):
        return [Update(1 if index % 16 == 15 and index >= 16 * (255 - early) else -1, transitions=8, bad_edges=8)
                for index in range(4095)]

    for settings, early in ((Settings(4095, 32760 + shift, 40, 32760, 255), 255),
                            (Settings(4095, 32760, 40, 32760 - shift, 255), 255),
                            (Settings(4095, 32760, 40, 32760, 255), 255 - shift)):
        updates = acquisition(words(early) + [Update(0)] * 10)
        assert sum(update.vote > 0 for update in updates) == early
        expected = check_detector(tmp_path, updates, settings)
        assert window_results(expected, settings, FIRST) == [passes]


@pytest.mark.parametrize("window", [1, 2, 3, 0])
def test_short_windows_and_the_wrap(tmp_path, window):
    settings = Settings(window=window, min_transitions=4 * (window or 4096), run_limit=255, min_votes=0)
    count = 4096 + 40 if window == 0 else 60
    updates = acquisition(Update(random.Random(window).choice([-1, 0, 1]), transitions=4) for _ in range(count))
    expected = check_detector(tmp_path, updates, settings)
    assert any(lock for lock, _, _ in expected)


def test_a_restart_clears_lock_and_drops_a_verdict_on_its_way(tmp_path):
    settings = Settings()
    words = dithering(2 * 64 + 3)
    # tracking stops three updates after the second window, before its verdict reaches lock
    updates = acquisition(words) + [Update(0, track=0)] * 3 + acquisition(dithering(2 * 64 + 12))
    expected = check_detector(tmp_path, updates, settings)
    second = FIRST + 2 * 64 - 1
    assert expected[second + 3][0] and not expected[second + LOCK_LATENCY][0]
    assert any(lock for lock, _, _ in expected[second + LOCK_LATENCY:])


def test_the_longest_runs_restart_on_a_rise_of_lock(tmp_path):
    settings = Settings(run_limit=40)
    words = [Update(1)] * 30 + [Update(-1)] * 20 + dithering(3 * 64)
    expected = check_detector(tmp_path, acquisition(words), settings)
    rise = next(edge for edge, (lock, _, _) in enumerate(expected) if lock)
    assert expected[rise - 1][1:] == (30, 20)
    assert expected[rise][1:] == (0, 0) and expected[-1][1:] == (4, 4)


def test_random_streams(tmp_path):
    generator = random.Random(7)
    updates = []
    for _ in range(40):
        kind = generator.random()
        if kind < 0.05:
            updates += [Update(0, track=0)] * generator.randint(1, 6)
        elif kind < 0.1:
            updates.append(Update(0, clear=1))
        else:
            run = generator.randint(1, 6)
            vote = generator.choice([-1, 1])
            updates += [Update(vote if generator.random() < 0.8 else 0, generator.randint(0, 8),
                               int(generator.random() < 0.03)) for _ in range(run)]
    updates = acquisition(updates * 3)
    for settings in (Settings(window=32, min_transitions=100, run_limit=12, max_bad_edges=1, min_votes=3),
                     Settings(window=7, min_transitions=10, run_limit=5, max_bad_edges=0, min_votes=0)):
        expected = check_detector(tmp_path, updates, settings)
        assert any(lock for lock, _, _ in expected) and not all(lock for lock, _, _ in expected)


def test_a_wrong_reference_is_caught(tmp_path, monkeypatch):
    # the comparison itself must fail when the latency is off by one
    monkeypatch.setattr(sys.modules[__name__], "LOCK_LATENCY", LOCK_LATENCY + 1)
    with pytest.raises(AssertionError):
        check_detector(tmp_path, acquisition(dithering(2 * 64 + 10)), Settings())


# PRBS error count

@pytest.mark.parametrize("start, words", [(0, 5000), ((1 << 10) - 200, 80), ((1 << 14) - 200, 80),
                                          ((1 << 18) - 200, 80), ((1 << 22) - 200, 80), ((1 << 24) - 1000, 80)])
def test_prbs_count_carries_and_saturates(tmp_path, start, words):
    # all-ones words give 16 errors each; the count starts from a value forced into its registers
    lines = simulate(tmp_path, "prbs_count_tb", "rx_prbs_check", f"+words={words}", f"+start={start}")
    results = {line[0]: [int(value) for value in line[1:]] for line in lines
               if line[0] in ("mismatches", "final", "cleared")}
    assert results["mismatches"] == [0]
    assert results["final"] == [min(start + 16 * words, (1 << 24) - 1)]
    assert results["cleared"] == [0, 16]


# offset calibration

def reference_search(offsets):
    """Trims and rail flags of the binary search for samplers whose decision is one while their
    offset, in half trim steps, lies above twice the trim, and alternates when equal."""
    trims, rails = [], []
    for offset in offsets:
        trim = 0
        for step in (64, 32, 16, 8, 4, 2, 1):
            trim += step if offset > 2 * trim else -step
        trims.append(trim)
        rails.append(abs(trim) == 127)
    return trims, rails


def sign_magnitude(trim):
    return (128 | -trim) if trim < 0 else trim


@pytest.mark.parametrize("offsets, words", [((23, -41, 300, -300), 16), ((0, 1, -1, 127), 1),
                                            ((254, -254, 2, -86), 255), ((60, -61, 5, 19), 0)])
def test_offset_calibration_search(tmp_path, offsets, words):
    lines = simulate(tmp_path, "offset_tb", "rx_offset_cal", f"+words={words}",
                     *(f"+offset{index}={offset}" for index, offset in enumerate(offsets)))
    results = {line[0]: [int(value) for value in line[1:]] for line in lines if line[0] in ("trims", "rail", "cycles")}
    trims, rails = reference_search(offsets)
    assert results["trims"] == [sign_magnitude(trim) for trim in trims]
    assert results["rail"] == [int(rail) for rail in rails]
    # seven steps of eight settling words, the count, and three cycles to decide and step
    assert results["cycles"] == [7 * (8 + (words or 256) + 3) + 3]

"""Writes tests/cases/votes.txt, the vote stream of the loop filter test."""

from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]


def stream(seed=7):
    """Vote and transition count per update: free running, runs long enough to reach both
    integral clamps, held stretches with too few transitions, and zero votes."""
    rng = np.random.default_rng(seed)
    parts = [
        (rng.choice([-1, 0, 1], 200, p=[0.3, 0.2, 0.5]), rng.integers(2, 9, 200)),
        (np.ones(80, int), np.full(80, 4)),
        (np.zeros(60, int), np.zeros(60, int)),
        (-np.ones(110, int), np.full(110, 3)),
        (rng.choice([-1, 1], 100), rng.integers(0, 2, 100)),
        (rng.choice([-1, 0, 1], 300, p=[0.45, 0.1, 0.45]), rng.integers(0, 9, 300)),
    ]
    votes = np.concatenate([part[0] for part in parts])
    transitions = np.concatenate([part[1] for part in parts])
    transitions = np.where(votes != 0, np.maximum(transitions, 1), transitions)
    return list(zip(votes.tolist(), transitions.tolist()))


def main():
    lines = ["# loop filter test: one update a line, the word's vote (-1, 0, +1) and its transitions (0 to 8)",
             "# written by benches/logic/make_votes.py"]
    lines += [f"{vote} {count}" for vote, count in stream()]
    (ROOT / "tests" / "cases" / "votes.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

"""Run one block deck at some corners through signoff sim: python3 scripts/sim.py DECK [CORNER,...]."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fukari import spice

deck = Path(sys.argv[1]).resolve().relative_to(spice.ROOT)
corners = (sys.argv[2] if len(sys.argv) > 2 else "tt").split(",")
out = spice.ROOT / "build" / "dev" / deck.stem
print(spice.signoff_sim(out, deck.stem.replace("-", "_"), {"deck": str(deck)}, corners), end="")

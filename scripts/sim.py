"""Run one block deck at one corner for design work: python3 scripts/sim.py DECK [CORNER]."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fukari import spice

deck = Path(sys.argv[1])
corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
setting = spice.Setting(corner, spice.ROOT / "build" / "dev" / deck.stem / corner)
for name, value in spice.run(setting, deck.stem, deck.read_text()).items():
    print(f"{name} = {value:g}")

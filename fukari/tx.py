"""Bench transmitter: PRBS7 bits and the PWL sources that send them."""

import numpy as np


def prbs7(count, seed=0x7F):
    """The first `count` bits of PRBS7 (x^7 + x^6 + 1), in the order they are sent.

    Every new bit is the XOR of state bits 6 and 5 and is shifted in at bit 0, so bit n
    is bit n-7 XOR bit n-6. The seed holds the seven bits before the first one sent,
    bit 6 the oldest. The default seed starts 0000001000001100."""
    if not isinstance(count, (int, np.integer)) or count <= 0:
        raise ValueError(f"bit count must be a positive integer, got {count!r}")
    if not isinstance(seed, (int, np.integer)) or not 0 < seed < 0x80:
        raise ValueError(f"PRBS7 seed must be a nonzero 7-bit value, got {seed!r}")
    state = int(seed)
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def _pwl(name, node, points):
    pairs = [f"{time:.9e} {volts:.6f}" for time, volts in points]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(pairs), 4):
        lines.append("+ " + "  ".join(pairs[first:first + 4]))
    lines.append("+ )")
    return lines


def netlist(bits, start, ui=500e-12, swing=0.8, common=0.9, edge=40e-12,
            jitter=0.01, seed=1, source=50.0, pad=200e-15):
    """SPICE lines of the transmitter on nodes txp and txn, and the bits sent.

    `swing` is the differential peak-to-peak voltage into a 100 ohm load, `edge` the
    20-80 % time of the linear ramps and `jitter` the rms Gaussian edge jitter in UI.
    Both outputs sit at `common` until `start`, where the first bit begins. Returns
    (lines, sent) with sent a list of (nominal start time, bit)."""
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    for label, value in (("ui", ui), ("swing", swing), ("edge", edge), ("source", source), ("pad", pad)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{label} must be positive, got {value}")
    if not np.isfinite(start) or start < 0:
        raise ValueError(f"start must not be negative, got {start}")
    if not np.isfinite(jitter) or jitter < 0:
        raise ValueError(f"jitter must not be negative, got {jitter}")
    ramp = edge / 0.6
    if ramp >= ui:
        raise ValueError("edges are longer than the unit interval")

    # One draw for every bit boundary, so the jitter does not depend on the pattern
    offsets = np.random.default_rng(seed).normal(0.0, jitter * ui, len(bits))

    # Each source swings half of the open-circuit differential, which is twice the loaded swing
    level = [0.0] + [swing / 2 if bit else -swing / 2 for bit in bits]
    points = [(0.0, 0.0)]
    for index, bit in enumerate(bits):
        if level[index + 1] == level[index]:
            continue
        middle = start + index * ui + offsets[index]
        points += [(middle - ramp / 2, level[index]), (middle + ramp / 2, level[index + 1])]
    times = [time for time, _ in points]
    if np.any(np.diff(times) <= 0):
        raise ValueError("edges overlap: start too early or jitter too large")

    lines = [f"* transmitter, {len(bits)} bits from {start * 1e9:g} ns"]
    lines += _pwl("Vtxp", "txp_source", [(time, common + half) for time, half in points])
    lines += _pwl("Vtxn", "txn_source", [(time, common - half) for time, half in points])
    lines += [f"Rtxp txp_source txp {source:g}",
              f"Rtxn txn_source txn {source:g}",
              f"Ctxp txp 0 {pad:.6e}",
              f"Ctxn txn 0 {pad:.6e}"]
    sent = [(start + index * ui, bit) for index, bit in enumerate(bits)]
    return lines, sent

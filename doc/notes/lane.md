# Lane

The lane bench (`benches/lane.py`, sign-off bench `lane`) runs three block decks at the corner, picks the interpolator codes from them, and then simulates the whole transistor lane behind the transmitter and the channel.

1. `sampler_aperture` gives the delay from the sampler's clock crossing to its effective sampling instant.
2. `ctle_ac` gives the equaliser's response (kept for the model).
3. `interp` gives the data and edge clock times for all 64 codes.
4. A short line-side run (transmitter, channel, rx_term, both CTLE stages, samplers held in precharge as the load) gives the eye centre at the sampler inputs.
5. The data code is the one whose D0 sampling instant (ck0 crossing, clock delay of the code, aperture) lies nearest an eye centre. The edge code is 16 higher.
6. The lane deck runs 330 bits with every trim at zero. The data words are read at the falling edge of ck250, joined with bit 0 first, and aligned to the sent PRBS7. Bits are compared from the 40th sent bit on.

The codes therefore come from block measurements, not from the logic. That changes once `rx_digital` finds them on the model.

## Problems met

- **A pattern repeat won the alignment.** The first bit comparison took the offset with the lowest error rate. PRBS7 repeats every 127 bits, so an offset one period early compared fewer bits, skipped two injected errors and won. The comparison now takes the offset with the highest correlation (matches less errors), which a shorter overlap cannot win.
- **The eye saw only rising edges.** The eye measurement folded only rising zero crossings, which hides half of the crossing spread. A test with two moved crossings caught it, and both directions are folded now.
- **A warning read as a failure.** At tt the lane's operating point goes through "Dynamic gmin stepping failed", then true gmin stepping, and converges. The runner treated every line with "failed" as an error and stopped the bench. Lines that ngspice marks as a warning or a note no longer count, and errors, aborted analyses, singular matrices and time-step failures still do.
- **A short smoke run compared too few bits.** A 100-bit run left only 46 bits after the channel fill and the demux latency, below the comparison's 64-bit floor, and reported 42 errors from a wrong alignment although the bits were right by eye. The bench runs 330 bits, which leaves about 278 to compare.

# Demux and clock divider

Each sampler's 1 Gb/s output is turned into 4-bit words at 250 MHz by its own demux cell, and the word clock ck250 comes from one divider on the data clock. Both blocks are static CMOS built from one transmission-gate master-slave flop with clocked keepers, drawn from `sky130_fd_pr__nfet_01v8` and `pfet_01v8` at L 0.15. Sizes start from the unit inverter of the device tables' delay row (NMOS 0.65/0.15, PMOS 1.3/0.15), and everything inside a flop is minimum width except its output stage.

## Demux

The sampler output d is taken by a capture flop on the rising edge of ckcap. A 4-flop shift register (S1 to S4) moves on the rising edge of ckshift, and four output flops load the register on the rising edge of ck250. The output q0 gets S4, the oldest bit, and q3 gets S1, the newest.

Every clock pin enters through a unit inverter, so ckd and ckdb see about 3 fF per pin. The shift and word pins then have a second inverter that drives both clock phases of their four flops. The capture pin has four stages instead of two, which makes the capture flop switch after the shift register has sampled. This matters in D0 and E1, where ckcap and ckshift are both ckdb and the two flops share a clock edge.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| d | in | sampler output q |
| ckcap | in | capture clock (ckdb for D0 and E1, ckd for D1 and E0) |
| ckshift | in | shift clock, ckdb in every cell |
| ck250 | in | word clock from clkdiv |
| q0 to q3 | out | word, q0 oldest and q3 newest, each for about 10 fF of logic |

Here is an example with ckd rising at 0 ns. D0's sampler drives bit b(n) from 0.25 ns after ckd edge n. The capture flop takes it on ckdb at n + 0.5 ns, and S1 takes it one ckdb edge later. When ck250 rises just after ckd edge m, the word is q3 = b(m-2), q2 = b(m-3), q1 = b(m-4) and q0 = b(m-5). D1 captures on ckd, half a cycle after its own sampler, and gives the same word positions for its bits. The word boundary is set by the divider's start state, so the logic must not assume which bit is q0 after power-up.

## Clock divider

The divider is a two-bit Johnson counter clocked from ck. All four counter states lie on the count cycle, so the divider needs no reset and starts in any phase. The flops' clock phases come from one inverter on ck and one on ckb, which gives both phases the same delay and puts the same load on ckd and ckdb. The word clock ck250 is the complement of the first counter bit through one 9x inverter, so each of its edges sits one clock-to-q after a rising edge of ck. We did not ripple a divide-by-2 into a second one because the delay would then be two clock-to-q steps and would spread over corners twice as much. The output ck500 is the xor of the two counter bits. Only one counter bit changes per step, so the xor never glitches.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| ck, ckb | in | complementary 1 GHz data clock (ckd, ckdb) |
| ck500 | out | ck divided by 2, about 10 fF |
| ck250 | out | ck divided by 4, word clock for four demux cells and the logic (about 100 fF in all) |

ck250 rises about 300 ps after ckd at typical, and the shift registers move on ckdb 500 ps after ckd. The output flops therefore sample the shift register well inside its stable time at every corner.

## Results

All figures are schematic. The demux rows come from `benches/decks/demux_tb.sp` run through `scripts/sim.py` at each corner, and the clkdiv rows from the present `benches/decks/clkdiv_tb.sp` (see below). The clkdiv testbench drives two dividers from opposite start states (counter 00 and 11), each loaded by 20 unit-inverter clock pins and 50 fF. The demux testbench runs the lane's four cells from one divider with 10 fF on every output and checks 10 words of each cell against the PRBS7 pattern. The edge cells get the data cells' inputs, whose timing is the tighter one. A fifth capture flop is given data that arrives 10 ps later every cycle. The setup margin is how much later than 250 ps after its sampling edge the data may change and still be captured. Demux supply currents are averages over four word clocks, and the demux figure is the largest of the four cells. The clkdiv supply is the average over two word clocks.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ck250 delay from ck (ps) | 300.0 | 385.8 | 392.4 | 245.4 |
| ck250 period (ns) | 4.000 | 4.000 | 4.000 | 4.000 |
| ck500 period (ns) | 2.000 | 2.000 | 2.000 | 2.000 |
| clkdiv supply (uA) | 141 | 137 | 130 | 146 |
| start-state failures | 0 | 0 | 0 | 0 |
| demux word errors, of 40 words | 0 | 0 | 0 | 0 |
| q delay from ck250, min (ps) | 287 | 387 | 397 | 217 |
| q delay from ck250, max (ps) | 304 | 408 | 405 | 231 |
| setup margin (ps) | 260 | 250 | 240 | 260 |
| demux supply (uA) | 164 | 159 | 151 | 168 |

The model takes `ck250_delay_ps` from the clkdiv testbench at every corner, so the deck is kept short. It runs 12 ns at 10 ps steps, takes the delay over the second and third word clock of each divider and the ck500 period over four cycles, because the rising edges of ck500 come alternately from a rising and a falling counter bit. The deck before it ran 30 ns at 5 ps steps over the third to sixth word clock, and took 32 CPU seconds at tt against 6.9 now, and 20 against 5.6 at ss_cold (own runs of `fukari.spice.run` on sign-off's header, cells and start-up file under `/usr/bin/time`, working copy, with other runs sharing the machine). The delay read 299.81 ps at tt and 392.42 ps at ss_cold before, and 300.01 and 392.42 ps now, so the longer steps move it by 0.2 ps at most.

The demux draws about 10 % more than its 0.15 mA budget, mostly because of the extra capture clock stages and the wider shift clock driver. The divider stays well under its 0.3 mA budget, so the five cells together use less than their combined budget.

Note that q changes at least 217 ps after ck250 (ff_cold). The logic that captures the words on ck250 must keep its clock insertion delay below that, or take the words on another edge.

The hold margin from the capture flop to S1 and the setup margin of the output flops are not printed by the decks. The word checks show that both hold at every corner but give no margin, and no mismatch run has been made on either block.

## Design notes

**Capture-to-S1 hold margin.** With a two-stage capture clock, the capture clock reached its flop 70 ps before the shift clock reached S1, because the shift clock drives four flops. In demux_tb at tt (schematic) the capture output changed 185 ps after ckdb while S1 was still closing at 130 ps. We gave the capture pin four stages and the shift driver twice the unit width. In the same run c now changes 245 ps after ckdb and the shift clock has finished its edge by 135 ps.

**ck250 delay.** The first divider had a minimum slave inverter, a unit output stage and a two-stage driver, and ck250 rose 365 ps after ck at tt. The divider flop now has a unit slave inverter and a 3x output stage, and a single 9x inverter drives ck250 as the complement of the counter bit. The delay is 297 ps at tt.

**Model bin at ff_cold.** An nfet_01v8 of 6 or 6.5 um total width at L 0.15 falls in the 5 to 7 um bin, whose ff parameters at -40 C give a negative Pclm, and ngspice stops with a fatal parameter error. The ck250 driver NMOS is now two devices of 3 um each.

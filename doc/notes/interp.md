# Phase interpolator

The interpolator mixes the I and Q clocks from clkin_buf into one CML clock at any of 64 phases per 1 GHz period. Four NMOS differential pairs (+I, -I, +Q, -Q) share one resistive load, and -I and -Q are simply the I and Q pairs with their drains crossed. A current DAC of 16 unit cells feeds the pairs. Each cell steers its 75 uA to the I side when its thermometer bit is low and to the Q side when it is high, and `si` and `sq` then route each side's current to the positive or the negative pair. The output is the weighted sum of the two pairs' currents in the load, so the phase moves from I towards Q as cells move across.

The lane uses two of these, data at code c and edge at code c+16, both driven by the same clkin_buf and each followed by cml2cmos.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| ip, in | input | I clock from clkin_buf, in phase with ck0 |
| qp, qn | input | Q clock from clkin_buf, in phase with ck90 |
| outp, outn | output | interpolated CML clock, to cml2cmos |
| vbn | input | NMOS mirror gate from the bias cell |
| t15 ... t0 | input | thermometer code, cell j on the Q side when t(j) is high |
| si | input | high routes the I-side current to the -I pair |
| sq | input | high routes the Q-side current to the -Q pair |

All steering inputs are static CMOS levels. Each cell makes its own complement with a small inverter, and so do `si` and `sq`.

## Decoding

Code c = 16q + k places the clock about c x 5.625 degrees after code 0, which is the phase of I. With nq thermometer bits set (t0 up to t(nq-1)):

| q | si | sq | nq |
|---|---|---|---|
| 0 | 0 | 0 | k |
| 1 | 1 | 0 | 16-k |
| 2 | 1 | 1 | k |
| 3 | 0 | 1 | 16-k |

At codes 0, 16, 32 and 48 one side carries no current, and that is the only time its sign changes. For example code 20 (q=1, k=4) puts 12 cells on +Q and 4 cells on -I, which is 112.5 degrees.

## Sizing

The input pairs set the linearity. clkin_buf delivers about +-250 to +-300 mV differential around 1.4 to 1.55 V with edges of about 200 ps time constant, and the pairs have to stay out of full switching over that range. We chose gm/ID 6 at L 0.15 with 0.6 mA a side (66 uA/um, W = 9 um). That puts full switching near 470 mV differential. At 300 mV a pair carrying all 16 cells gives 0.88 mA of differential current where a linear one would give 1.06 mA (tt).

A pair that carries only a few cells switches much earlier, because its overdrive falls with the square root of its current. This is what bends the phase curve. The steps are longest next to the quadrant ends, where one pair carries a single cell and acts almost as a limiter, and shortest in the middle of each quadrant. At tt a single step runs from 4.4 degrees (mid-quadrant) to 8.5 degrees (code 0 to 1) against the nominal 5.625. This stays well inside the INL limit at every corner, so we kept the plain four-pair topology.

| item | value | reason |
|---|---|---|
| unit tail | L 0.5, W 7.5 | 75 uA, 16 cells for 1.2 mA |
| steering switch | L 0.15, W 2 | about 20 mV drop at 75 uA |
| sign switch | L 0.15, W 20 | about 40 to 90 mV at 1.2 mA, keeps the tail out of triode |
| load | res_high_po_2p85, L 2.6 | about 430 ohm at tt, output common mode about 1.54 V |
| load cap | cap_mim_m3_1, 11 x 11 um | output pole 122 ps at tt, 92 ps at ff_cold, 152 to 162 ps at ss |

The headroom is tightest at ss_hot with the input common mode at 1.45 V. An operating point there puts the tail drain at 0.28 V with a VDSAT of 0.21 V.

The output swings about 0.55 to 0.65 V peak to peak differential, less in mid-quadrant than at the quadrant ends, around 1.42 V (ss) to 1.66 V (ff_cold). cml2cmos has to switch cleanly from half of that.

## Testbench

`benches/decks/interp.sp` runs clkin_buf from the four bench clock phases (each behind 50 ohm), the data and edge interpolators with their cml2cmos, and the bias cell with 50 uA into `iref`. ck/ckb and cke/ckeb carry stand-ins for the lane's clock pins (one sampler with its 12 um NMOS and 8 um PMOS clock gates, clkdiv and the demux pins) plus 40 fF of routing. The edge clock gets the same load, which in the lane is made up by a dummy clkdiv and four dummy demux cells. The clock phases are the lane's trapezoids (1.2 to 1.6 V, 133 ps edges, 1 GHz), written as B sources rather than pulse sources, because ngspice puts a breakpoint on every corner of a pulse source and restarts with small steps after each one.

The steering sources are rewritten from the decoding table in `.control` as PWL steps with 100 ps ramps, one code every 6 ns after 45 ns of start-up at code 0. For each code the deck reads ck and cke in the two clock cycles that start 3.2 ns after the step, against the rising crossing of ck0 through 1.40 V that follows, and writes them to `interp_phase.txt` in the run folder:

```
# code ck_rise ck_fall cke_rise cke_fall, in ps after the ck0 rise through 1.40 V
0 539.47 1039.54 789.32 1289.42
1 562.32 1063.9 812.95 1313.59
```

Each time is the mean of the two cycles. A rise is folded into the period after the reference, and each fall is written after its rise, so `ck_fall - ck_rise` is the high time. Readers should still take times modulo 1000 ps. A row that reads `failed` means a crossing was missing, and the reader rejects the table. The `interp` bench turns the table into its figures with `fukari/interp.py`, and the `model` and `lane` benches run the same deck for the model's phase table (`interp` in `BLOCK_DECKS`).

`benches/interp_post.py` reads the table (from `$SIGNOFF_DIR` or a path) and prints the figures, using `fukari/interp.py`.

| figure | definition | limit |
|---|---|---|
| nonmonotonic_steps | steps of the ck rise, 63 to 0 included, that are at most 0 once wrapped into (-180, 180] degrees | 0 |
| inl_deg | largest deviation of the ck rise phase from offset + c x 5.625 degrees, offset by least squares | 15 |
| spacing_error_deg | largest deviation of cke rise minus ck rise from 90 degrees | 11 |
| duty_error_ps | largest high time minus 500 ps, of ck and of cke | 8 |

### Settling after a code step

What limits the deck is the duty loop of cml2cmos, not the interpolator. In the deck as committed at 68e8bdb, the mid-point of a rise and the following fall is within 0.25 ps of its value 5 to 8 ns after a step already in the first full cycle (1.5 to 2.5 ns after the step) at tt, and within 0.55 ps at ss_cold. Next to a quadrant end, where one side's current goes to zero, it is up to 1 ps off in that cycle and takes about 4.5 ns to come within 0.3 ps. The high time is another matter. A step changes the swing that reaches cml2cmos and stretches one half-period by the phase step, and the duty loop answers slowly. In the first cycle the high time differs from its value 5 to 8 ns after the step by up to 4.8 ps at tt and 6.7 ps at ss_cold, and rise and fall each by about half of that, in opposite directions. Holding codes for 35 ns gave these times until all four crossings stay within 0.5 ps of the mean of the hold's last three cycles:

| step | tt | ss_cold |
|---|---|---|
| code 0 to 1 | 11.6 ns | 26.6 ns |
| code 48 to 49 | 5.6 ns | 18.6 ns |
| start-up from the operating point, code 0 | 31.6 ns | not within 50 ns |

At ss_cold the loop rings with a period of about 24 ns. From the operating point the high time starts 83 ps short, overshoots by 12.5 ps at 21 ns, and still swings by 1 to 2 ps at 45 to 50 ns. At tt it starts 13 ps short, swings between 1.2 ps long and 3.4 ps short in the first 16 ns, and creeps back from there.

A sweep therefore always reads the loop on its way, and no practical dwell reads the static value. Against the final values of those 35 ns holds (9 codes, B sources, 10 ps steps), the deck as committed at 68e8bdb (9 ns a code, seven cycles from 0.9 ns on) was up to 2.0 ps off at tt and 3.0 ps at ss_cold, and its duty error of 2.8 ps at tt was mostly the trailing loop, since the held codes settle within 0.7 ps of 500 ps. At ss_cold the held codes settle up to 4.8 ps long (code 17), so there the duty error is largely real.

### Timing of the deck

The dwell is the one setting that moves the figures. Full sweeps at shorter dwells, read with the deck's rule (two cycles, or one where the dwell leaves no room), gave at tt, over codes 1 to 63 for the sweeps that read code 0 elsewhere:

| dwell | read from | duty_error_ps | largest phase difference from the 9 ns deck (ps) |
|---|---|---|---|
| 2 ns | 1.2 ns, one cycle | 8.8 | 5.3 |
| 2.5 ns | 1.5 ns, one cycle | 5.4 | 3.3 |
| 3.5 ns | 2.3 ns, one cycle | 4.7 | 2.5 |
| 4 ns | 2.2 ns, two cycles | 4.7 | 1.8 |
| 5 ns | 3.2 ns, one cycle | 3.3 | 1.6 |
| 6 ns (the deck) | 3.2 ns, two cycles | 2.85 | 0.8 |
| 9 ns (as at 68e8bdb) | 0.9 ns, seven cycles | 2.81 | |

At ss_cold 4 ns gave a duty error of 7.1 to 8.2 ps, depending on the cycles read, against the limit of 8 ps, and phases 2.8 to 4.1 ps from the 9 ns deck. 6 ns gives 5.65 ps and 1.75 ps, which is why the deck stays there. Within a dwell the last cycles are the best, so the deck reads the two cycles that end 0.8 ns before the next step. The 2 to 4 ns sweeps used 30 or 40 ns of start-up, the 2 and 4 ns sweeps the pulse sources, and the 5 ns sweep 15 ps steps. We also moved every step by half a period (2 ns dwell) and the high times changed by up to 8 ps, so the disturbance depends on which half-period takes the phase step. Placing consecutive steps half a period apart (2.5 and 3.5 ns dwell) did not cancel it.

The start-up stays at 45 ns because of the ringing at ss_cold. Code 0 is read at the end of the start-up, as before. We tried holding code 0 through the start-up and reading it last, after a step from 63, so that every code follows its lower neighbour. At tt code 0 then came out 2.4 ps (rise) to 3.0 ps (fall) late, because after that step the side that goes to zero current settles for several ns (the rise was still 1.9 ps late 5 ns after the step). After the start-up the 9 ns deck and a 35 ns hold agree on code 0 within 0.1 ps (rise) and 0.5 ps (fall).

The step size was checked on a 44 ns stretch (20 ns start-up, codes 30 to 37 at 3 ns each, tt) against 5 ps steps (9882 time points):

| steps | time points | rms, largest difference of the crossings (ps) |
|---|---|---|
| 10 ps, pulse sources, as at 68e8bdb | 5576 | 0.3, 0.7 |
| 10 ps, B sources (the deck) | 4545 | 0.3, 0.7 |
| 15 ps, B sources | 3170 | 0.8, 1.0 |
| 20 ps, B sources | 2489 | 1.4, 1.7 |
| 40 ps, pulse sources | 3006 | 1.9, 2.9 |

The B sources move the crossings by at most 0.21 ps (0.07 ps rms) against the pulse sources at 10 ps. 15 ps steps make every crossing 0.3 to 0.5 ps later on average, and 20 ps steps another 0.4 to 0.7 ps. Longer steps do not save time at every corner either. Over the first 150 ns of the deck at ff_cold, 10 ps steps took 3.8 Newton iterations a time point, 12 ps steps 5.6 and 15 ps steps 8.5, so 12 ps took 1.28 times the CPU time of 10 ps in a pair of runs started together. With 15 ps steps the whole deck took 0.44 of the old deck's CPU time at tt but 0.83 at ff_cold. The deck therefore keeps 10 ps. KLU gives the same crossings as the default solver with 12 and 15 % less CPU time in two pairs of runs, and with the B sources it brings the time per simulated ns to 0.70 of the old deck's (first 150 ns of each at tt, run together). The deck saves only ck0, ck and cke.

### Figures and cost, before and after

Both decks were run alone through `signoff sim` (as `python3 scripts/sim.py benches/decks/interp.sp CORNER` runs them, with the run folder under `build/interp/`), extracted clocking cells from `build/gds/`, on the working copy (at commits bba7408 and 48641b6, which hold the same cells and layouts as 68e8bdb), with the deck as committed at 68e8bdb for "before". CPU is user plus system time from `/usr/bin/time` around the whole `signoff sim`, extraction included (about 6 s), with other runs sharing the machine (load average 4 to 14 on 8 cores). The same deck varied by up to a third in CPU time between runs, so the ratio of two runs started together is the better measure.

| corner | deck | nonmonotonic_steps | inl_deg | spacing_error_deg | duty_error_ps | CPU s | largest phase difference (ps) |
|---|---|---|---|---|---|---|---|
| tt | before | 0 | 3.71 | 0.34 | 2.81 | 1213, 1287, 1162, 1281 | |
| tt | after | 0 | 3.67 | 0.40 | 2.85 | 643 | 0.81 |
| ss_cold | before | 0 | 3.22 | 0.91 | 4.67 | 1154, with more vectors saved and written | |
| ss_cold | after | 0 | 3.27 | 0.49 | 5.65 | 595 | 1.75 |
| ff_cold | before | 0 | 2.72 | 0.27 | 1.70 | 1349 | |
| ff_cold | after | 0 | 2.77 | 0.34 | 1.92 | 701 | 0.44 |

The "before" figures equal those of the sign-off run at 68e8bdb to the digits given there. The last column is the largest difference of any of the four times at any code from the deck as committed at 68e8bdb at the same corner. The rms differences are 0.15 to 0.3 ps at tt and ff_cold and 0.4 to 0.6 ps at ss_cold, and the mean difference is within 0.13 ps. The tt run of the new deck was started together with the fourth run of the old one, and took 0.50 of its CPU time. The other rows were not run in pairs. The `interp` bench of `signoff/clocking.toml` (`signoff sim signoff/clocking.toml interp --corner tt`, working copy, extracted) printed the same four figures as the tt row in 524 CPU s.

The duty error at ss_cold moved from 4.67 to 5.65 ps, 2.35 ps inside the limit. Both decks read the loop on its way, and at the nine held codes their times differ from those of the holds by up to 3.0 ps (before) and 3.4 ps (after) at ss_cold, in either direction. INL, steps and spacing are far from their limits and moved by at most 0.42 degrees. ss_hot was not run.

The `model` and `lane` benches run this same deck for their phase table. No shorter run gave the same phases: 4 ns a code was up to 1.8 ps off at tt and 2.8 to 4.1 ps at ss_cold, and 2 ns up to 5.3 ps at tt, while the model's timing margin against the transistors at ss_cold was within 0.005 UI (2.5 ps) of its limit in the sign-off run at 68e8bdb. A separate phase deck would also save at most a third of the time, so there is none.

### Cuts tried and not taken

The deck is the largest item of CI's CPU time, because CI runs it 16 times: in the `interp` bench of both configurations and the `model` and `lane` benches at four corners each. Until the planted sampler fault was moved to the `trim` bench, the fault's `model` runs made it 20. These cuts were tried on the first 16 codes of the deck (start-up and 16 dwells, 141 ns), each as a copy of the deck that `signoff sim signoff/fukari.toml interp --corner tt` wrote on the working copy of e4ec619, with sign-off's header, extracted cells and start-up file, under `ngspice -b` and `/usr/bin/time` (user plus system), four copies at a time on the 8 cores. The whole deck took 580 CPU s at tt in that `signoff sim` run, with 44,294 time points, nearly all at the 10 ps limit, about 13 ms each.

| Change | tt CPU s (of 194) | ss_cold CPU s (of 199) | ff_cold CPU s (of 220) | largest phase difference (ps) |
|---|---|---|---|---|
| `bypass=1` | 150 | | | 1.8 at tt |
| `reltol=2e-3` | 175 | 191 | 243 | 0.10, 0.20, 0.12 |
| dwell 5.2 ns, the same two cycles read from 3.2 ns | 175 | | | 0.9 at tt |

Bypass skips devices whose terminals barely moved, and the crossings moved by up to 1.8 ps. A looser Newton tolerance saved a tenth at tt and 4 % at ss_cold and cost 11 % at ff_cold. A shorter dwell cuts the last 0.8 ns of settling, and the phases moved by up to 0.9 ps. None was taken, since the model's sampling margin against the transistors had 0.005 UI (2.5 ps) left at ss_cold.

A half-length run for the model's table was weighed too: codes 0 to 31 only, with codes 32 to 63 taken as the same codes with both signs inverted, which swaps the outputs and so the rise and the fall. In the full tables of the sign-off run at d260333 that symmetry holds to 3.4 ps at tt, 7.4 ps at ss_cold, 5.9 ps at ss_hot and 2.1 ps at ff_cold (largest difference, rise of code c + 32 against the fall of code c and so on), mostly the duty error, which is real. The model keeps the full table.

What sets the deck's length is the duty loop of cml2cmos, which trails every code step by several ns and rings at ss_cold (Settling after a code step): the 45 ns start-up and the 6 ns dwell are there for it. A loop that settles in a few ns would allow about half of both.

## Results

Schematic with the estimated wire loads of the first cut, before the layout, `benches/decks/interp.sp` with the interp, clkin_buf, cml2cmos and bias cells, one run per corner. The extracted figures are under Layout.

| corner | nonmonotonic_steps | inl_deg | spacing_error_deg | duty_error_ps | run time |
|---|---|---|---|---|---|
| tt | 0 | 3.53 | 0.59 | 2.90 | 80 s |
| ff_cold | 0 | 3.45 | 0.21 | 1.98 | 100 s |
| ss_cold | 0 | 2.98 | 0.37 | 5.34 | 80 s |
| ss_hot | 0 | 5.21 | 0.44 | 3.33 | 80 s |

## Layout

`layout/interp.tcl` draws the cell with the PDK's Magic device generators and writes `build/gds/interp.gds`. It runs from the project root with the sky130A magicrc and takes about 7 s. The floorplan follows the signal upwards: the current DAC along the bottom, the sign switches above its centre, the four pairs standing directly on the sign switches, and the loads on top. The cell is 63.8 x 54.3 um (3466 um2).

**DAC array.** The 16 unit cells sit in one row at a 3.16 um pitch, with a dummy column at each end. A dummy has a tail and both steering switches with every terminal on vss, so LVS drops it. Each column holds its tail (two fingers of 3.75 um), the I and Q switches side by side above it, and the local inverter above the I switch. The unit inverters share one n-well along the row.

Since the thermometer code fills from t0 upwards, the order along the row decides how a gradient in the tail currents turns into phase error. The slots, left to right, carry these bits:

| slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| bit | t8 | t6 | t10 | t4 | t12 | t2 | t14 | t0 | t15 | t1 | t13 | t3 | t11 | t5 | t9 | t7 |

t0 and t15 sit on either side of the centre line. t1 to t7 step outwards on alternate sides over every other slot, and t8 to t14 come back inwards on the slots left between them. With k bits set, the Q cells (t0 to t(k-1)) and the I cells (the rest) both have their centroid within half a pitch of the centre, for every k. Under a linear gradient, the current moved from one side to the other is proportional to the summed offset of the Q cells from the centre, which stays within 4 pitches (at k = 8). A plain centre-out order keeps the Q side as close, but its last I cell (k = 15) sits at the row end, 7.5 pitches out, and a left-to-right order reaches 32 pitches.

**Wiring.** Metal1 stays on the devices and the short joins inside a column. Metal2 runs along the row: vbn under the tail gates over the full length of the array, vss on the tail sources, side_i, vss and side_q across the switches, and vdd along the top of the inverters. Metal3 carries the vertical runs. Each steering bit goes down to the lower edge, where its port label sits, and side_i and side_q rise to the sign switches. The supply spines at both sides are metal3 as well, and the vss and vdd tracks end on them.

**Pairs and loads.** The eight pair transistors (one 9 um finger each) stand in one row as +I, -I, -Q, +Q, so +I and +Q, and -I and -Q, take mirrored places about the centre line. Each sign switch is two 10 um transistors, drawn in a row directly below on the same 1.58 um column pitch, so each pair's common source drops straight down on metal1 into its sign switch. outp and outn are two metal2 tracks across the whole pair row, which every pair reaches within a few ohms, and each rises on metal3 to its load resistor 1.99 um from the centre line. The outn riser starts 0.8 um lower, so the outp track is 0.8 um longer and both outputs carry the same length of wire. The load resistors abut at the centre line and the MIM caps sit outside them, mirrored, with their bottom plates running on metal3 to the vss spines.

**Taps.** Every device keeps its generator guard ring. The rings abut where the devices do (the switch row, the pair and sign rows, and each inverter's p ring on its I switch) and are tied to vss metal in every column, by a ring via beside each I switch and by li straps from the tail sources. The sign row's end rings carry the tie for the pair row above. Each pfet's n ring is joined to its source and to the vdd track.

Device sizes are those of the schematic. The tail fingers and the split sign switches are parallel devices, which LVS merges, and the extracted netlist keeps the eight dummy transistors with all terminals on vss.

### Extracted figures

In the sign-off run of `signoff/clocking.toml` at commit 68e8bdb (extracted) the cell has zero DRC errors in KLayout and in Magic and matches its schematic in netgen (100 devices, 27 ports), and Magic extracts 316.8 fF of wiring capacitance, capacitance only. Most of it sits on the supplies. The signal nets get

| net | wiring capacitance (fF) |
|---|---|
| outp, outn | 26.6, 27.1 |
| side_i, side_q | 41.0, 41.1 |
| vbn | 26.2 |
| spi, smi, spq, smq | 10.5, 10.6, 10.5, 10.6 |
| each unit's tail node | 3.3 |

The outn figure is 0.5 fF higher, most likely from its two end drains next to the guard ring of the pair row.

The interpolator bench with every clocking block extracted, against the schematic with estimated wire loads. Schematic figures are from the sign-off run at commit 9f6afa9 (before the layout), extracted ones from the sign-off run of `.ci/run` at commit 68e8bdb.

| corner | nonmonotonic_steps | inl_deg | spacing_error_deg | duty_error_ps |
|---|---|---|---|---|
| tt | 0, 0 | 3.8, 3.71 | 0.44, 0.34 | 2.5, 2.81 |
| ss_hot | 0, 0 | 5.4, 5.08 | 0.55, 0.46 | 3.4, 3.76 |
| ss_cold | 0, 0 | 3.6, 3.22 | 0.34, 0.91 | 5.1, 4.67 |
| ff_cold | 0, 0 | 3.5, 2.72 | 0.22, 0.27 | 1.9, 1.70 |

Each cell gives schematic, then extracted. A first comparison at tt with only the interpolator extracted showed the wiring delaying every code by about the same 12.5 ps, which the least-squares offset in inl_deg removes, and the spacing between data and edge clocks did not move. The extracted spacing error at ss_cold (0.91 degrees) is the largest change, and it comes with the larger first stage of cml2cmos (cml2cmos note). With the extracted netlists the deck as it was then (9 ns a code, 10 ps steps) took about 12 CPU minutes a corner, against about 6 on the schematic. Its time now is under Testbench.

### Problems met while drawing

**Via enclosures.** The first pass painted each via as Magic's smallest contact (0.26 um for via1, 0.28 um for via2). That leaves too little metal around the cuts (via.5a, m2.5, via2.5 and m3.4), and both KLayout and Magic flagged most of the vias. The via procedure now paints each metal longer along its own wire by the missing amount, and the metal3 risers went from 0.3 to 0.4 um to enclose via2.

**MIM cap spacing.** The via3 that brings a cap's top plate down to metal3 sat 0.5 um from the bottom plate, where capm.11 (Magic) asks for 1.34 um and capm.2b (KLayout) for 1.2 um. The caps moved 1 um outwards, which leaves 1.49 um.

**via2 pairs.** Two via2 cuts side by side on the side_i and side_q risers were 0.1 um apart, against 0.2 um (via2.2). Each junction now has one cut.

**Output imbalance.** With ring vias on the outer guard rings of the pair row, the ring metal ran 0.34 um from the outn drains at both row ends, and outn had 1.2 fF more wiring capacitance than outp. The pair row now relies on the tie of the sign row below, through the shared ring, which brought the difference to 0.5 fF.

## Problems met

**Output pole too fast.** The first cut had 9 x 9 um MIM caps, and an AC run of the output node gave an 87 ps pole at tt and 65 ps at ff_cold. The caps went to 11 x 11 um, which gives 122 ps at tt with cml2cmos as the load.

**Phase pulled by cml2cmos settling.** With one code every 3 ns and a 4 ns start-up, the first codes at ss_cold came out non-monotonic, with 10.7 degrees of INL and 58 ps of duty error, although the interpolator output itself had a 500.0 ps high time at every code. The duty loop in cml2cmos was still settling from the operating point, and after each code step it disturbed the following cycles. We gave the deck a longer start-up and averaged every time over seven cycles.

**Comparison read as a redirect.** Inside `.control`, `let good = x > 0` sends output to a file named `0` instead of comparing. The deck uses `gt` and `lt` in every `let`.

**Operating point on the wrong code.** A PWL source's DC value is what the operating point uses, so the edge interpolator started at code 0 rather than 16. The deck sets each steering source's DC value to its code 0 level as well.

**Duty error over 8 ps at ss_cold.** With the sampler's larger clock gates and 40 fF of routing on every clock net, the duty error at ss_cold reached 8.7 ps. The fix was in cml2cmos (a 20 um output PMOS, see its note), which brought it to 5.3 ps.

**Real clock loads made the bench too slow.** With two samplers, clkdiv and four demux cells on each clock pair in place of the gate stand-ins, one run at tt had not finished after 17 CPU minutes, against about 80 s, because the flops and latches switch through all 64 codes. The bench keeps gate stand-ins sized from the cells' clock gates (the sampler's 12 um NMOS and 8 um PMOS), and the lane itself carries the real cells.

**Duty error from short dwells.** Cutting the dwell from 9 to 2 ns raised the duty error at tt from 2.8 to 8.8 ps, over the limit, and moved phases by up to 5.3 ps. The duty loop of cml2cmos trails each step by several ns, so a fast sweep reads it far from its settled value. The deck keeps 6 ns and reads the last two cycles of each dwell (Timing of the deck).

**Crossings read early after td.** With one `meas` per edge from the start of each cycle, code 27 at ss_cold came out 3.7 ps early, because its rise fell less than one time step after `td`. Loading the saved waveform into ngspice showed the same crossing 3.6 ps apart when measured from 210.2 ns and from 209.7 ns. The deck now finds each edge and then measures it again from half a period before it, which matches an interpolation of the saved points within 0.1 ps.

**Code 0 read after the step from 63.** Reading code 0 last, so that every code followed its lower neighbour, put it 2.4 to 3.0 ps late at tt, because the side that loses its last cell settles slowly. Code 0 is read at the end of the start-up again.

**Longer steps slower at ff_cold.** A cut of the deck with 15 ps steps took 0.44 of the old deck's CPU time at tt but 0.83 at ff_cold, where the fast edges needed 8.5 Newton iterations a time point instead of 3.8. The deck went back to 10 ps, which is also 0.3 to 0.5 ps closer to the old deck's crossings.

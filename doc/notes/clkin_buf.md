# clkin_buf

clkin_buf receives the four 1 GHz bench clock phases and hands two differential clocks to the data and edge interpolators. The I receiver takes ck0 against ck180 and drives ip/in, and the Q receiver takes ck90 against ck270 and drives qp/qn. Each receiver is a plain CML stage: an NMOS pair on a 0.5 mA tail mirrored from `vbn`, with res_high_po loads.

The stage is deliberately slow. The interpolator only mixes I and Q linearly when their edges overlap well, and a fast edge gives large INL and multi-code steps at ff_cold. We therefore put two cap_mim_m3_1 across each output pair, so the load time constant is about 220 ps at tt and stays above 150 ps at ff_cold. At 1 GHz the output never settles within a half period, so ip/in looks closer to a rounded triangle than to a square wave.

The two loads of a receiver share a small resistor to vdd. It carries the whole tail current and moves the output common mode down to about 1.52 V at tt without adding differential gain. This leaves the interpolator's NMOS pairs and their tails enough headroom at ss_cold, where vdd is 1.71 V.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.8 V supply |
| vss | supply | ground |
| ck0, ck180 | input | I clock phases, 1 GHz CML around 1.40 V |
| ck90, ck270 | input | Q clock phases, 250 ps after ck0 and ck180 |
| ip, in | output | I clock, high when ck0 is above ck180 |
| qp, qn | output | Q clock, high when ck90 is above ck270 |
| vbn | input | NMOS mirror gate from the bias block |

Every output drives two input pairs in each interpolator, plus the route to them. The route is not part of the block. The lane netlist and the testbench carry it as a 40 fF wire estimate on each output.

## Devices

| Device | Size | Value at tt | Purpose |
|---|---|---|---|
| input pair | nfet L 0.15, W 10, nf 2 | gm/ID about 10 at balance | steered fully by the 400 mV clock |
| tail | nfet L 0.5, W 50, nf 10 | 0.5 mA | 10 uA/um from `vbn` |
| common resistor | res_high_po_5p73, L 2.2 | 197 ohm | sets the output common mode |
| load resistor | res_high_po_1p41, L 1.8 | 692 ohm | sets the swing |
| edge caps | two cap_mim_m3_1, 5.25 x 5.25 | 58 fF each | set the time constant |

The edge caps sit across the outputs, where each counts twice in differential mode, so they take a quarter of the area of caps to ground. The two caps of a pair face opposite ways, so each output sees the same bottom-plate parasitic once the block is drawn.

The time constant at ff_cold is set by the passive spread. At ff_cold res_high_po is at 0.85 of its tt value and the MIM at 0.86, so the time constant falls to about 0.76 of tt. We size for about 218 ps at tt rather than 200 ps to keep 10 % margin above 150 ps at ff_cold.

## Testbench

The deck is `benches/decks/clkin_buf_tb.sp`, run for example with

```
.venv/bin/python scripts/sim.py benches/decks/clkin_buf_tb.sp ff_cold
```

It contains two copies of the buffer fed from one bias block (spice/bias.spice with 50 uA into iref). The first copy takes the bench clocks at 1 GHz, each a 1.2 to 1.6 V pulse with 80 ps 20-80 % edges behind 50 ohm. The second copy takes the same clocks at 100 MHz, so its outputs settle fully between edges. Each copy drives two real interpolators, one at code 8 and one at code 24, so that both the I and Q pairs of each interpolator carry current and present their normal gate load.

| Figure | Definition |
|---|---|
| tau_ps | 10-90 % time of the settled differential step divided by 2.2, the fastest of the I and Q rising and falling edges (100 MHz copy) |
| swing_mv | differential peak-to-peak at 1 GHz, the larger of I and Q |
| out_cm_v | mean of ip, in, qp and qn at 1 GHz |
| iq_skew_ps | rising zero crossing of qp-qn minus that of ip-in, minus 250 ps |
| duty_error_ps | high time minus half the period at the zero crossings, the larger of I and Q in magnitude, signed |
| supply_ma | mean supply current of the 1 GHz copy, both receivers |

Measurements are taken from 10 ns to 20 ns. A failed measurement or a crossing found on the wrong edge stops the run with an error.

## Results

Schematic with the estimated wire loads of the first cut, before the layout, `benches/decks/clkin_buf_tb.sp`, run at each corner. The extracted figures are under Layout.

| Corner | tau_ps | swing_mv | out_cm_v | iq_skew_ps | duty_error_ps | supply_ma |
|---|---|---|---|---|---|---|
| tt | 217.7 | 545 | 1.522 | 0.06 | 0.05 | 1.02 |
| ff_cold | 165.2 | 536 | 1.650 | 0.08 | 0.05 | 1.04 |
| ss_cold | 267.7 | 549 | 1.395 | 0.08 | 0.10 | 1.05 |
| ss_hot | 280.5 | 528 | 1.391 | 0.02 | 0.05 | 1.01 |

The swing stays between 528 and 549 mV peak-to-peak (about +-265 to +-275 mV) at every corner, because the slower edges at the slow corners offset the larger load resistance. The supply current is 1 to 5 % above the 1.0 mA budget. The tails copy the 50 uA reference at a ratio of 10, and the small excess comes from the mirror and is left as it is.

Note that tau_ps is the time constant of a settled step. The running 1 GHz edge has a shorter 10-90 % time than 2.2 tau_ps, because it turns around before it settles.

## Problems met

**Swing below range at ss_hot.** With 650 ohm loads the 1 GHz swing at ss_hot was 496 mV peak-to-peak, just under the interpolator's +-250 mV linear range. The slow corner's longer time constant keeps the output further from its settled value. The loads were raised to 692 ohm and the edge caps reduced to keep tau, and the common resistor was lowered to hold the common mode.

**ngspice aborts with a 2 ps step limit.** A `tran` step limit of 2 ps stops ngspice 45 at 15.6 ns with timestep too small in this deck. The deck uses a 4 ps limit.

## Layout

The layout is drawn by `layout/clkin_buf.tcl`, which places the PDK's Magic device generators and paints the wiring. From the project root it runs as

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/clkin_buf.tcl
```

and writes `build/gds/clkin_buf.gds` in about 1.5 s.

The I receiver is on the left and the Q receiver is its mirror image on the right, so that both see the same wiring and the same delay. Each half is one column in signal order from the vss rail at the bottom to the vdd rail at the top: tail, input pair, the two load resistors side by side, then the common resistor. The clock inputs and `vbn` enter at the bottom edge, and the outputs leave at the top edge, as below for the I half (Q mirrors it).

| Edge | Ports, from the outside towards the centre line |
|---|---|
| bottom | ck180, ck0, vbn (on the centre line), vss rail |
| top | ip, in, vdd rail |

Both devices of a pair share one four-finger row inside one guard ring. The device that drives `in` (`qn`) takes the two fingers nearer the centre line and the other device the two outer fingers, with the tail on the middle and end columns. Each drain is then one inner column, so both outputs see the same junction area. At L 0.15 the generator gives adjacent fingers their gate contacts on opposite sides, so each gate is a loop of metal1 stubs above and below the row, closed by a metal2 rail on its own side of the pair. The tail has gate contacts on both sides of every finger, and both rows are tied on the centre side, where one metal1 bar joins the two tails to `vbn`.

Every device sits inside its generator's guard ring. The rings are strapped on metal1 to a vss spine that runs up the outer side of each half, and the inner load ring reaches its neighbour through a short li bridge. The tail ring also lands on the bottom rail. Metal1 carries the device wiring, rails and spine, and metal2 the inputs, drains, outputs, tail straps and `vbn`. Metal3 takes each output out to its cap, and metal4 joins each top plate to the bottom plate of the other cap.

The two edge caps of a receiver sit outboard, stacked one above the other and facing opposite ways. The inner output is the top plate of the upper cap and the bottom plate of the lower one, and the outer output the reverse, so each output sees one top plate, one bottom plate and one equal metal4 jumper. The jumpers leave the top plates through their capm margin rather than along a side, so the plate area stays as drawn.

The figures below come from the DRC, LVS and pex checks of the sign-off run at commit 68e8bdb (extracted).

| Figure | Value |
|---|---|
| size | 47.2 um x 35.5 um |
| area | 1676 um2 |
| extracted wiring capacitance, whole cell | 114.1 fF |
| between the outputs of a receiver (`in` to `ip`) | 7.1 fF |
| from each output to vss | 4.2 to 4.3 fF |

Signoff finds no DRC error in KLayout or in Magic, and LVS matches 16 devices and 11 ports. Magic extracts with capacitance only. Of the 7.1 fF between the outputs, 5.7 fF is the fringe of the two MIM top plates to their own bottom plates, which the extraction adds on top of the device values. The I and Q halves extract to the same values within 0.01 fF.

### Schematic against extracted

Bench `clkin_buf_tb` at tt through `signoff sim`, once on the schematic and once on the extracted netlist of this layout. The bias and interpolator blocks are schematics in both runs, and no other corner of this bench was run on the extracted netlist. The interpolator bench runs on the extracted clkin_buf at every corner in sign-off (interp note).

| Figure | Schematic | Extracted |
|---|---|---|
| tau_ps | 217.3 | 231.5 |
| swing_mv | 526 | 509 |
| out_cm_v | 1.532 | 1.532 |
| iq_skew_ps | 0.07 | 0.06 |
| duty_error_ps | 0.05 | 0.10 |
| supply_ma | 0.985 | 0.987 |

The extracted time constant is 6.5 % longer and the swing 3 % smaller. Each output carries about 22 fF more than in the schematic: the 7.1 fF across the outputs counts twice, and about 8 fF goes to vss, the tail node, the common node and vdd. I and Q stay matched, and the skew and duty error remain a fraction of a picosecond.

### Problems met while drawing

**Devices off their places.** The first run failed LVS with vdd shorted to vss, vbn and several signal ports through the substrate net. The generator puts the cell's lower-left corner at the box, not its centre, so every device landed half its size away from the floorplan and the wiring met the wrong terminals. The script now moves each instance after it is generated so that its centre lies on the floorplan point.

**Caps too close.** The two caps of a receiver were first stacked 0.35 um apart, which broke capm.2a (0.84 um between capm), capm.2b (1.2 um between bottom plates) and capm.11 (1.34 um from capm to another net's metal3). They now have 1.45 um between their bottom plates.

**Tail ring contacts.** The bottom rail ended flush with the row of contacts on the tail's guard ring (met1.4), and after it was raised, the ring's own metal1 strap came within 0.05 um of it (met1.2). The rail now covers the contact row with margin, and the strap is joined into the rail.

**Top plate straps.** The first cap wiring ran full-height metal4 straps along the sides of the caps. They passed LVS, but they covered about 0.9 um2 more capm on each cap, roughly 1.8 fF at 2 fF/um2, which neither LVS nor the extraction reports because the device value comes from the capm size. The straps were replaced by the short jumpers described above.

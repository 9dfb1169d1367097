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

`benches/decks/interp.sp` runs clkin_buf from the four bench clock phases (each behind 50 ohm), the data and edge interpolators with their cml2cmos, and the bias cell with 50 uA into `iref`. ck/ckb and cke/ckeb carry stand-ins for the lane's clock pins (one sampler with its 12 um NMOS and 8 um PMOS clock gates, clkdiv and the demux pins) plus 40 fF of routing. The edge clock gets the same load, which in the lane is made up by a dummy clkdiv and four dummy demux cells.

The steering sources are rewritten from the decoding table in `.control` as slow PWL steps, one code every 9 ns after 50 ns of start-up. For each code the deck measures ck and cke against the rising crossing of ck0 through 1.40 V, and writes them to `interp_phase.txt` in the run folder:

```
# code ck_rise ck_fall cke_rise cke_fall, in ps after the ck0 rise through 1.40 V
0 471.326 973.001 721.304 1222.99
1 494.821 997.071 745.19 1247.35
```

Every time is the mean over seven clock cycles, starting 0.9 ns after the step. A row that reads `failed` means a crossing was missing, and the post script rejects the table. Times may exceed one period, so readers should take them modulo 1000 ps.

`benches/interp_post.py` reads the table (from `$SIGNOFF_DIR` or a path) and prints the figures, using `fukari/interp.py`.

| figure | definition | limit |
|---|---|---|
| nonmonotonic_steps | steps of the ck rise, 63 to 0 included, that are at most 0 once wrapped into (-180, 180] degrees | 0 |
| inl_deg | largest deviation of the ck rise phase from offset + c x 5.625 degrees, offset by least squares | 15 |
| spacing_error_deg | largest deviation of cke rise minus ck rise from 90 degrees | 11 |
| duty_error_ps | largest high time minus 500 ps, of ck and of cke | 8 |

## Results

Schematic, `benches/decks/interp.sp` with the interp, clkin_buf, cml2cmos and bias cells of the tree, one run per corner.

| corner | nonmonotonic_steps | inl_deg | spacing_error_deg | duty_error_ps | run time |
|---|---|---|---|---|---|
| tt | 0 | 3.53 | 0.59 | 2.90 | 80 s |
| ff_cold | 0 | 3.45 | 0.21 | 1.98 | 100 s |
| ss_cold | 0 | 2.98 | 0.37 | 5.34 | 80 s |
| ss_hot | 0 | 5.21 | 0.44 | 3.33 | 80 s |

## Problems met

**Output pole too fast.** The first cut had 9 x 9 um MIM caps, and an AC run of the output node gave an 87 ps pole at tt and 65 ps at ff_cold. The caps went to 11 x 11 um, which gives 122 ps at tt with cml2cmos as the load.

**Phase pulled by cml2cmos settling.** With one code every 3 ns and a 4 ns start-up, the first codes at ss_cold came out non-monotonic, with 10.7 degrees of INL and 58 ps of duty error, although the interpolator output itself had a 500.0 ps high time at every code. The duty loop in cml2cmos was still settling from the operating point, and after each code step it disturbed the following cycles. We gave the deck a longer start-up and averaged every time over seven cycles.

**Comparison read as a redirect.** Inside `.control`, `let good = x > 0` sends output to a file named `0` instead of comparing. The deck uses `gt` and `lt` in every `let`.

**Operating point on the wrong code.** A PWL source's DC value is what the operating point uses, so the edge interpolator started at code 0 rather than 16. The deck sets each steering source's DC value to its code 0 level as well.

**Duty error over 8 ps at ss_cold.** With the sampler's larger clock gates and 40 fF of routing on every clock net, the duty error at ss_cold reached 8.7 ps. The fix was in cml2cmos (a 20 um output PMOS, see its note), which brought it to 5.3 ps.

**Real clock loads made the bench too slow.** With two samplers, clkdiv and four demux cells on each clock pair in place of the gate stand-ins, one run at tt had not finished after 17 CPU minutes, against about 80 s, because the flops and latches switch through all 64 codes. The bench keeps gate stand-ins sized from the cells' clock gates (the sampler's 12 um NMOS and 8 um PMOS), and the lane itself carries the real cells.

# Channel notes

The bench channel is our own coupled RLGC model of a 30 cm FR-4 stripline pair, built by `fukari/channel.py` as the subcircuit `channel` (ports txp, txn, rxp, rxn, vss). The figures below come from ngspice runs of the schematic ladder in the channel testbench of the same file, with 50 ohm per side at both ends. The ladder holds no PDK devices, so it has no corner. `scripts/plot_channel.py` draws the loss curve into `doc/img/channel_loss.png`.

| Figure | Ladder (ngspice) | Analytic model |
|---|---|---|
| SDD21 at 1 GHz | -14.02 dB | -14.00 dB |
| Largest magnitude difference, 10 MHz to 3 GHz | 0.32 dB | |
| Largest phase difference, 10 MHz to 3 GHz | 1.0 degree | |
| Pulse peak for a 1 V differential source bit | 192.1 mV | 193.2 mV |
| Delay from bit centre to pulse peak | 2282.7 ps | 2282.1 ps |
| Elements | 2,223 | |

## Lumped ladder too lossy above 1 GHz

The first ladder had 80 LC sections with the skin and dielectric branches every fourth section and the skin poles spaced evenly in log frequency. It lost about 0.3 dB more than the analytic model at 1 GHz and 3.7 dB more at 3 GHz. With loss in every section it was still 1 dB off at 3 GHz.

A lumped LC section adds phase that grows as the square of frequency times its delay, and the loss grows with it. Putting the loss into groups adds a second error that grows with the group length. We now fit each group's skin network to the series impedance that the periodic cell of lumped sections needs to reach the analytic propagation constant (`group_impedance`). The skin pole frequencies were placed once by a least-squares fit. With 150 sections and a loss group every 5 sections, the ladder stays within 0.32 dB to 3 GHz.

## Pulse delay 4 ps late

With the skin fit ending at 3.3 GHz, the ac response matched to 3 GHz but the pulse peak came 3.7 ps later than the analytic one, close to the 5 ps bound. The ladder's extra phase lag above 3.3 GHz shifted the peak, because the pulse still has some energy there. The fit band now ends at 4 GHz, and the delay agrees to 0.6 ps.

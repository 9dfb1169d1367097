| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors through the channel on transistors | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| eye width at the sampler inputs, transistors | at least 0.4 | 0.80776 | UI | ss_cold | 0.80776 | 0.80776 | met on the schematic |
| sampler input-referred offset after trim, every mismatch sample | at most 15 | 0.93976 | mV | tt sample 2 | 0.09377 | 0.93976 | met on the schematic |
| receiver energy on transistors, clock buffers included | at most 22 | 10.7 | pJ/bit | tt | 10.7 | 10.7 | met on the schematic |
| lock from +-300 ppm, worst case, logic on the model | at most 4000 | 5120 | word clocks | ss_cold | 278 | 5120 | missed on the schematic |
| jitter-transfer peaking, stretch, model | at most 0.1 | 3.5641 | dB | tt | 0.9886 | 3.5641 | missed on the schematic (stretch) |
| worst setup slack, routed | at least 0 |  | ns |  |  |  | not measured |
| largest threshold step between adjacent trim codes | at most 2 | 0.96398 | mV | ss_cold | 0.94846 | 0.96398 | met on the schematic |

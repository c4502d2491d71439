| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range transducer gain at 2.44 GHz, extracted core | at least 16 | 19.647 | dB | tt high_range=1 | 19.647 | 19.647 | met on the schematic |
| Low-range PAE at 6 dBm output, transistors | at least 8 | 9.9189 | % | tt high_range=0 | 9.9189 | 9.9189 | met on the schematic |
| High-range IMD3 at 6 dBm total output, tones 5 MHz apart, from the model | at most -25 | -29.647 | dBc | tt | -29.647 | -29.647 | met on the schematic |
| Combining transformer loss at 2.44 GHz into 50 ohm, coils alone | at most 1.2 | 1.1658 | dB | tt | 1.1658 | 1.1658 | met on the schematic |

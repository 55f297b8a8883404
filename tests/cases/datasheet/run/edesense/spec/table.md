| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bits read wrong from the 32-fuse pattern | at most 0 |  | bits |  |  |  | not measured |
| Least bitline-to-reference differential at the band edges | at least 30 | 44.62 | mV | ss_cold | 44.62 | 52.1 | met on the schematic |
| Comparator input-referred offset, sigma | at most 6 | 4.3641 | mV | tt, sigma of 50 samples | 4.3641 | 4.3641 | met on the schematic |
| Error-and-noise model against the transistors | at most 10 |  | % |  |  |  | not measured |
| Comparator input-referred noise, rms | at most 0.5 | 0.5418 | mV | ff_hot | 0.2418 | 0.5418 | missed on the schematic (stretch) |
| Greatest read current of the column sources at firing | at most 15.45 | 15.09 | uA | fs_hot | 15.02 | 15.09 | met on the schematic |
| Failed checks of the sequencer bench | at most 0 | 0 | checks | tt | 0 | 0 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| MTIE at 600 MHz, 7 % at 50 kHz | at most 4.2 | 4.5 | ns | slow | 3 | 4.5 | missed on the schematic |
| fall of the fundamental peak | at least 20 | 21 | dB | slow | 21 | 24 | met on the schematic |
| open-loop unity-gain frequency | at least 1.5, at most 2.5 | 2.6 | MHz | fast | 1.4 | 2.6 | missed on the schematic (stretch) |
| reference spur \| integer mode | at most -35 | -66 | dBc | fast | -70.2 | -66 | met on the schematic |
| least pulse around a swallow | at least 40 |  | % |  |  |  | not measured |

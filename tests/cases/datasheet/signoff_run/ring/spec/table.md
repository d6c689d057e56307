| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the extracted ring alone, band code 7 at 1.15 V | at least 749 | 808.45 | MHz | slow | 808.45 | 1282.1 | met |
| the ring as drawn | at most 40000 | 29386 | um2 | the bounding box of ring | 29386 | 29386 | met |

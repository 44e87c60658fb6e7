# Steps

<!-- steps sky130: made by tclsh sizing/steps.tcl sky130 --write -->

| Kit | Bench | Corner | At | Figure | Committed | Reference | Difference, % | Firing, committed/reference | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130 | recharge | slow_cold | ve=1.0 | recharge_ps | 512.3 | 500.1 | 2.44 | fired 1/1 | fail: recharge_ps differs from the reference by 2.44 %, more than 2 % |

Checksum of the inputs (SHA-256): 0f1e2d3c4b5a69788796a5b4c3d2e1f00f1e2d3c4b5a69788796a5b4c3d2e1f0

<!-- end of steps sky130 -->

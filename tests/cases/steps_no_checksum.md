# Steps

<!-- steps sky130: made by tclsh sizing/steps.tcl sky130 --write -->

| Kit | Bench | Corner | At | Figure | Committed | Reference | Difference, % | Firing, committed/reference | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130 | quench | slow_cold | ve=0.9 spad_series=2000 | quench_ps | 237.2 | 236.9 | 0.13 | fired 1/1 | pass |
| sky130 | deadtime | slow_cold | ve=0.9 | dead_min_ns | 6.78 | 6.8 | -0.29 | fired_min 1/1, fired_max 1/1, fired_30 1/1 | pass |
| sky130 | leak | fast_hot | - | static_na | 287.83 | 287.83 | 0.00 | fired 0/0 | pass |


<!-- end of steps sky130 -->

# Pixel layout

The pixel is drawn on sky130 by cells/aqr_pixel/layout.tcl, from the primitives of the library only, at the sizes of cells/aqr_pixel/sizes_sky130.tcl. The same script is meant for SG13G2, where its layout is not drawn yet (the buses of its middle channel cannot be stacked with the present device order, and signoff/pending holds that layout). `make` builds build/sky130/aqr_pixel.gds, and signoff checks it for DRC, LVS and extraction and runs every bench on the extracted netlist with wire resistance (parasitics = "rc").

## Floorplan

The NMOS devices stand in a band along the bottom and the PMOS devices in a band above it, one vanq::device each, at the width, length and finger count of the size table. Every device carries its own metal 2 tracks, regions below and gate above.

| Part | Drawn by | Place |
|---|---|---|
| Inv1's NMOS, nfet_01v8_lvt, 2 x 7.0/0.15 | vanq::device -threshold low | left edge, an island whose keepout (lvtn.3a, lvtn.3b) no other device enters |
| M2, M1, M11, M4, Nand1's NMOS (B then A), Inv3's and Inv2's NMOS | vanq::device | NMOS band, left to right |
| Inv1's PMOS, M3, Nand1's PMOS B, Inv2's PMOS, M9, M12, M13, Nand1's PMOS A, M10, Inv3's PMOS | vanq::device | PMOS band, left to right, in one n-well |
| M5 over M6, M7 below | vanq::starved -starve p | right edge |
| M8 | vanq::moscap -type p, with its own n rail | over the starved inverter |
| VDD | vanq::rail -type n -strap 1 | along the top, tapping the well |
| VSS | vanq::ring -type p | around the cell; every NMOS source drops to its bottom side on metal 1 |

The well of the PMOS band runs up to the VDD rail across the whole width, and a rectangle from the starved inverter's own well up to it makes one n-well for every PMOS. M8's well lies inside it.

Region nets leave each device downwards and gate nets upwards on metal 1 risers, to metal 2 buses in three channels: below the NMOS band, between the bands, and above the PMOS band. A net that appears in two channels is linked on metal 1 in a lane between two devices, and the gaps in each band are left for those lanes. In the middle channel risers come from both bands, so a riser from above must end above a riser from below that it would meet. The script stacks the buses in the order these pairs set, and it stops with an error where two risers from one side meet or the pairs form a loop. The starved inverter reaches the middle channel with OUT (DLY) and IN (SENSE) on two lanes at its left, and the top channel with VHOLD on a third. Its VDD runs on a lane at its right up to the rail, and M8's plate joins the same lane.

The device order in each band was picked by trying orders with a scratch script (not kept) that summed the bus lengths, weighted towards SENSE, VA, DLY, DLYB and RESET. It cut that sum by 15 %, but the extracted loads by less than 2.5 fF on any net, because most of a load is in the risers and the device tracks, not the buses.

## Ports

| Net | Layer | Place |
|---|---|---|
| VA | metal 2 | bus of the bottom channel, reaching the left edge of the cell, where the SPAD is taken to sit |
| VHOLD, RSTN | metal 2 | buses of the top channel |
| OUT | metal 2 | bus of the middle channel |
| VDD | metal 1 | rail along the top |
| VSS | metal 1 | bottom side of the ring |
| SENSE, DLY, DLYB, RESET | metal 2 | buses of the middle channel |

## Node A

VA runs on buses and risers of the standard track width (0.26 um of metal 2, 0.26 um of metal 1). From the extracted netlist, the resistance from the VA label to M1's drain is 93 ohm, to M3's drain 227 ohm and to M4's drains 39 ohm, most of it in the contacts and local interconnect of each device column. At the 0.9 mA peak of the avalanche current that is 84 mV at M1's drain. The gates of Inv1's NMOS sit 1.4 kohm from the label, in the poly of its two 7 um fingers, which are contacted at one end.

## Area

From the build log of `make build/sky130/aqr_pixel.gds` (the layout script prints these lines):

| Part | Area, um2 | Share |
|---|---|---|
| cell, 23.09 x 22.72 um, with the ring | 524.6 | 100 % |
| ring | 22.7 | 4.3 % |
| sense and quench: M1, M2, M3, M4, M11, Inv1 | 30.8 | 5.9 % |
| starved inverter and M8 | 68.2 | 13.0 % |
| pull-up on DLY: M9, M10 | 5.7 | 1.1 % |
| reset pull-up on SENSE: M12, M13 | 4.2 | 0.8 % |
| gates: Inv2, Inv3, Nand1 | 21.9 | 4.2 % |
| channels, lanes, wells and spaces | 371.1 | 70.7 % |

Each group is the sum of the bounding boxes of its devices with their own tracks. signoff gives aqr_pixel.area_um2 = 536.1 um2 (the runs below), because its box also holds the p implant that Magic writes 0.125 um past the ring's tap on every side: (23.09 + 0.25) x (22.72 + 0.25) = 536.1 um2 by hand.

## Extracted loads

The wiring capacitance of each net in the extracted netlist (`signoff extract`), summed over its capacitors to every other net, and the wire that the layout script draws for it (its `wire` lines in the build log, risers, links and buses without the tracks inside the devices):

| Net | Extracted, fF | Metal 1, um | Metal 2, um |
|---|---|---|---|
| SENSE | 22.9 | 50.4 | 26.8 |
| VA | 13.4 | 44.5 | 17.7 |
| DLY | 10.3 | 29.9 | 9.0 |
| DLYB | 8.3 | 35.6 | 9.0 |
| RESET | 7.5 | 17.3 | 6.4 |
| OUT | 4.5 | 10.4 | 6.2 |
| RSTN | 4.4 | 15.5 | 3.0 |
| VHOLD | 3.4 | 9.0 | 0.0 |

These are two to four times the loads of finding L8 of the design review, which moved the dead time at I_30 by 5 %. The extracted dead time at the schematic's bias currents was 24 % longer than the setting (37.2 ns at I_30), so the settings are now found on the extracted netlist (Settings, below).

sizing/loads.tcl compares the capacitance of four nets at rest with a hand sum: the gates and diffusion of the devices on the net from the device table, the SPAD on A, and the wire of the build log at 87.8 aF/um of metal 1 and 80.0 aF/um of metal 2 (0.26 um tracks over field, from the area and perimeter capacitances of Magic's sky130A technology file). The simulated figure is the imaginary part of the admittance of a 100 MHz AC current into the net, on the schematic and on the extracted netlist, with the pixel at rest at tt. The extracted netlist less the schematic agrees with the sum of the extracted capacitors within 15 %, so the simulation sees the wiring that the extraction wrote. The hand totals fall within 35 % of the extracted ones, tight enough to catch a factor of two. The hand wire is a third of the extracted wiring on SENSE and two fifths on A, because it leaves out the coupling between neighbouring risers and the tracks and local interconnect inside the devices, while the hand gate capacitance takes the full oxide, which a gate at rest does not show.

<!-- loads sky130: made by tclsh sizing/loads.tcl sky130 --write -->

Capacitance of each net at rest, tt, from `tclsh sizing/loads.tcl sky130` (fF):

| Net | Gates | Diffusion | SPAD | Wire by hand | Total by hand | AC, schematic | AC, extracted | AC, extracted less schematic | Extracted capacitors | Hand within 35 % of extracted |
|---|---|---|---|---|---|---|---|---|---|---|
| VA | 29.3 | 6.8 | 32.4 | 5.3 | 73.8 | 56.0 | 69.1 | 13.1 | 13.4 | yes |
| SENSE | 18.4 | 10.7 | 0.0 | 6.6 | 35.7 | 19.9 | 42.9 | 22.9 | 22.9 | yes |
| DLY | 71.6 | 1.6 | 0.0 | 3.3 | 76.6 | 72.2 | 82.2 | 10.0 | 10.3 | yes |
| RESET | 10.1 | 3.2 | 0.0 | 2.0 | 15.3 | 12.8 | 19.3 | 6.4 | 7.5 | yes |

<!-- end of loads sky130 -->

## Rows on the extracted netlist

The worst figure of each row from `signoff run signoff/aqr_sky130.toml` on 2026-12-24 at commit 0f20231, on the extracted netlist with the bias currents of the schematic, beside the schematic's worst figure from the margin table of doc/sizing.md:

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| quench_time | at most 300 ps | 188.2 ps | 244.0 ps, slow_cold, Ve 1.0 |
| recharge_time | at most 600 ps | 366.8 ps | 512.3 ps, slow_cold, Ve 0.9 |
| dead_time_min | at most 10 ns | 7.50 ns | 11.9 ns, slow_cold, Ve 0.9, missed |
| dead_time_max | at least 300 ns | 445.1 ns | 500.0 ns, fast_hot, Ve 0.9 |
| dead_time_spread | at most 3 ns | 1.74 ns | 10.5 ns, tt, missed |
| energy_per_event | at most 5 pJ | 2.02 pJ | 2.91 pJ, fast_hot, Ve 0.9 |
| energy_per_event_long | at most 5 pJ | 2.08 pJ | 3.00 pJ, fast_hot, Ve 0.9 |
| cell_area | at most 600 um2 | | 515.9 um2 |
| quench_agreement | at most 50 % | 5.0 % | 47.3 %, slow_cold, Ve 0.9 |
| no_stuck | at most 0 | 0 | 1 at slow_cold and slow_hot, missed |
| late_quench | at most 300 ps | 255.5 ps | no case ran at slow_cold and slow_hot, 318.3 ps at tt, missed |
| quench_time_rs | at most 300 ps | 265.0 ps | no event at slow_cold, 2 kohm, Ve 0.9, missed |
| recharge_time_rs | at most 600 ps | 366.9 ps | no event at slow_cold, 2 kohm, Ve 0.9, missed |
| quench_agreement_rs | at most 50 % | 65.7 %, missed | 70.0 %, slow_hot, 2 kohm, Ve 0.9, missed |
| quench_time_detect | at most 1000 ps | 918.9 ps | no event at slow_cold, 2 kohm, Ve 0.9, missed |
| quench_time_detect_raw | at most 1 ps | 0.0049 ps | 0.005 ps |
| static_current (stretch) | at most 50 nA | 278.5 nA, missed | 279.8 nA, missed |
| dead_time_5ns (stretch) | at most 5 ns | 7.50 ns, missed | 11.9 ns, missed |
| dead_time_500ns (stretch) | at least 500 ns | 445.1 ns, missed | 500.04 ns, fast_hot |

The dead times grow with the load on DLY, so the bias currents no longer give 30, 40 and 300 ns at tt, and dead_time_spread counts the offset of the dead time at I_30 (finding L8). The sweep has to run again on the extracted netlist. The other misses come from the wiring loads above. VHOLD at VSS no longer holds the shortest dead time within 10 ns at the slow corners, where SENSE returns through Inv1's PMOS of 0.42/0.5 um against 19.7 fF of wiring and DLYB falls through Inv3's long NMOS. The extra load on A and SENSE also slows the loop, so at 2 kohm and slow_cold the SPAD releases itself before Inv1 trips (finding L15). dead_time_max met its stretch row by 0.04 ns at fast_hot, a result of the longer dead time at the same current. Each miss stays in signoff/pending with its extracted figure.

signoff took 623 s of wall time and 4150 s of CPU time for this run on 8 cores. The extracted netlist holds 552 resistors, 281 of them on VSS and 187 on VDD, in the ring and the rails, and the modes bench on it took 390.7 s for 161 cases at tt and Ve 0.9 V (2.4 s a case), against 75.1 s for 100 cases on the schematic (`signoff sim ... modes --schematic --corner tt --at ve=0.9`).

## Ring and faults

tools/ring_check.py passes on the pixel (`make check-ring KIT=sky130`): one closed p tap ring under metal 1, with every device, well and shape of the cell in its hole of 482.4 um2. Each NMOS source drops on metal 1 into the ring's bottom side and stops inside its metal.

| Fault | Patch | Caught by |
|---|---|---|
| nwell_space | tests/faults/sky130/nwell_space.patch: the starved inverter's well no longer joins the well above it, and M8 moves 0.1 um down, so the two wells stand 1.21 um apart | drc: nwell.2a in KLayout and in Magic, and nwell.4 in Magic (the lone well has no tap) |
| ring_deleted | tests/faults/sky130/ring_deleted.patch: the ring, the VSS drops and the VSS label removed from the layout script | make check-ring KIT=sky130: no closed loop of p tap strapped in metal 1 |

Both were built once on a copy and seen to fail their check before their [[fault]] entries were added, and signoff's faults check passes both in the run above.

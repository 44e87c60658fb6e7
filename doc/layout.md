# Pixel layout

The pixel is drawn on sky130 by cells/aqr_pixel/layout.tcl, from the primitives of the library only, at the sizes of cells/aqr_pixel/sizes_sky130.tcl. The same script is meant for SG13G2, where its layout is not drawn yet (the buses of its middle channel cannot be stacked with the present device order, and signoff/pending holds that layout). `make` builds build/sky130/aqr_pixel.gds, and signoff checks it for DRC, LVS and extraction and runs every bench on the extracted netlist with wire resistance (parasitics = "rc").

## Floorplan

The NMOS devices stand in a band along the bottom and the PMOS devices in a band above it, one vanq::device each, at the width, length and finger count of the size table. Every device carries its own metal 2 tracks, regions below and gate above.

| Part | Drawn by | Place |
|---|---|---|
| Inv1's NMOS, nfet_01v8_lvt, 2 x 7.0/0.15 | vanq::device -threshold low | left edge, an island whose keepout (lvtn.3a, lvtn.3b) no other device enters |
| M2, M1, M11, M4, Nand1's NMOS (B then A, two fingers each), Inv3's and Inv2's NMOS | vanq::device | NMOS band, left to right |
| Inv1's PMOS, M3, Nand1's PMOS B, M14, Inv2's PMOS, M9, M12, M13, Nand1's PMOS A, M10, M15, Inv3's PMOS | vanq::device | PMOS band, left to right, in one n-well |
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
| cell, 24.78 x 23.30 um, with the ring | 577.4 | 100 % |
| ring | 23.8 | 4.1 % |
| sense and quench: M1, M2, M3, M4, M11, Inv1 | 30.1 | 5.2 % |
| starved inverter and M8 | 71.1 | 12.3 % |
| pull-up on DLY: M9, M10, M15 | 6.6 | 1.1 % |
| reset pull-up on SENSE: M12, M13, M14 | 8.5 | 1.5 % |
| gates: Inv2, Inv3, Nand1 | 26.2 | 4.5 % |
| channels, lanes, wells and spaces | 411.1 | 71.2 % |

Each group is the sum of the bounding boxes of its devices with their own tracks. signoff gives aqr_pixel.area_um2 = 589.5 um2 (the run below), because its box also holds the p implant that Magic writes 0.125 um past the ring's tap on every side: (24.78 + 0.25) x (23.30 + 0.25) = 589.5 um2 by hand.

## Extracted loads

The wiring capacitance of each net in the extracted netlist (`signoff extract`), summed over its capacitors to every other net, and the wire that the layout script draws for it (its `wire` lines in the build log, risers, links and buses without the tracks inside the devices):

| Net | Extracted, fF | Metal 1, um | Metal 2, um |
|---|---|---|---|
| SENSE | 23.4 | 55.1 | 26.8 |
| VA | 13.6 | 47.2 | 17.7 |
| DLY | 10.7 | 32.7 | 9.0 |
| DLYB | 8.4 | 36.2 | 9.0 |
| RESET | 7.9 | 19.3 | 6.4 |
| OUT | 4.6 | 11.4 | 6.2 |
| RSTN | 4.4 | 15.3 | 3.0 |
| VHOLD | 3.4 | 9.9 | 0.0 |

These are two to four times the loads of finding L8 of the design review, which moved the dead time at I_30 by 5 %. The extracted dead time at the schematic's bias currents was 24 % longer than the setting (37.2 ns at I_30), so the settings are now found on the extracted netlist (Settings, below).

sizing/loads.tcl compares the capacitance of four nets at rest with a hand sum: the gates and diffusion of the devices on the net from the device table, the SPAD on A, and the wire of the build log at 87.8 aF/um of metal 1 and 80.0 aF/um of metal 2 (0.26 um tracks over field, from the area and perimeter capacitances of Magic's sky130A technology file). The simulated figure is the imaginary part of the admittance of a 100 MHz AC current into the net, on the schematic and on the extracted netlist, with the pixel at rest at tt. The extracted netlist less the schematic agrees with the sum of the extracted capacitors within 20 % (6.3 against 7.9 fF on RESET, within 3 % on the others), so the simulation sees the wiring that the extraction wrote. The hand totals fall within 35 % of the extracted ones, tight enough to catch a factor of two. The hand wire is under a third of the extracted wiring on SENSE and two fifths on A, because it leaves out the coupling between neighbouring risers and the tracks and local interconnect inside the devices, while the hand gate capacitance takes the full oxide, which a gate at rest does not show.

<!-- loads sky130: made by tclsh sizing/loads.tcl sky130 --write -->

Capacitance of each net at rest, tt, from `tclsh sizing/loads.tcl sky130` (fF):

| Net | Gates | Diffusion | SPAD | Wire by hand | Total by hand | AC, schematic | AC, extracted | AC, extracted less schematic | Extracted capacitors | Hand within 35 % of extracted |
|---|---|---|---|---|---|---|---|---|---|---|
| VA | 30.6 | 6.8 | 32.4 | 5.5 | 75.3 | 56.9 | 70.3 | 13.3 | 13.6 | yes |
| SENSE | 17.1 | 12.2 | 0.0 | 7.2 | 36.5 | 21.2 | 46.5 | 25.4 | 25.3 | yes |
| DLY | 71.8 | 2.0 | 0.0 | 4.2 | 78.0 | 73.2 | 83.7 | 10.5 | 11.7 | yes |
| RESET | 10.1 | 5.3 | 0.0 | 2.1 | 17.6 | 18.2 | 24.5 | 6.3 | 8.5 | yes |

<!-- end of loads sky130 -->

## Design changes on the extracted netlist

The first run on the extracted netlist (commit 0f20231) missed dead_time_min at slow_cold with 11.9 ns, and the modes bench found no RESET fall within the 12 ns window of its first event at the slow corners. A probe of the extracted netlist at slow_cold with VHOLD at VSS put 4.0 ns between A falling and SENSE returning through Inv1's PMOS of 0.42/0.5 against 45 fF. With the reset pull-up below in place, 3.2 ns still lay between DLY falling and DLYB rising through Inv3's PMOS of 0.42/1. Once those were mended, the case of the modes bench that triggers while RSTN is low gave 358 ps from RSTN rising to the end of the avalanche, because RESET fell through Nand1's two NMOS of 1 um in 180 ps. The schematic, the size table and the layout changed as follows:

| Change | Reason |
|---|---|
| M13 (gated by A) from VDD in series with M12 (gated by DLYB) to SENSE, 1.0/0.15 each, in the PMOS band | SENSE returns once DLYB has fallen and A is below VDD less a PMOS threshold, while Inv1's weak PMOS keeps the avalanche trip low |
| Inv3 at 0.42/0.5 for both devices, from 0.42/1 | DLYB falls and rises sooner |
| M7 at 0.42/0.15, from 0.42/0.5 | DLY discharges sooner, with less gate on SENSE |
| Nand1's NMOS at 4.0 um, from 1.0 um, with RSTN's device at RESET and DLYB's at VSS | RESET falls sooner when RSTN rises during an avalanche |

The cell grew from 504.6 to 545.7 um2, the 4 um Nand1 devices adding 0.9 um of height. Design review (Extracted pixel on sky130) gives the probes and the misses at 2 kohm of series resistance that these changes do not mend.

## Every event alike, RSTN in a dead time and a shorter reset pulse

A second photon fired after the first event found every later dead time shorter than the first one after RSTN, an RSTN pulse of 3 ns or less in a dead time did not re-arm the pixel, and the reset pulse lasted 2.6 ns at tt and 4.2 ns at slow_cold (design review, L20, L23 and L24). The changes below were probed on copies of the extracted netlist with a deck that fires two events at I_30 and measures the reset pulse, and then drawn:

| Change | Reason |
|---|---|
| M9 (gated by DLYB) at DLY and M10 (gated by SENSE) at VDD, in the old places in the band | Z charges from VDD during the ramp while M9 keeps it off DLY |
| M15, 0.42/0.15, gated by DLY, from VDD to Z, beside M10 | Z still followed DLY down through M9 at the end of each event, and its rise at the next ramp coupled through 1.1 fF of extracted wiring into DLY: every later event at I_30 was 0.34 to 0.44 ns shorter than the first. With M15 the two agree within 2.4 ps at every corner. The best band order without M15 still left 0.67 fF between Z and DLY, mostly in M9's own tracks |
| M14, 2.0/0.15, gated by RSTN, from U to SENSE, beside Nand1's PMOS B | an RSTN pulse returns SENSE while DLYB is still high |
| M12 and M13 at 2.0/0.15, from 1.0/0.15 | SENSE returns in 0.65 ns instead of 0.98 ns at slow_cold |
| M7 at 1.0/0.15 and Inv3's PMOS at 1.0/0.15, from 0.42/0.15 and 0.42/0.5 | DLY falls in 0.39 ns instead of 0.78 ns and DLYB rises in 0.37 ns instead of 2.04 ns at slow_cold |
| keeper M11 at 0.42/0.7, from 0.42/1, and M10 at 1.0/0.15, from 2.0/0.15 | the heavier SENSE had taken quench_agreement at slow_cold to 51.4 % and late_quench to 302 ps; the shorter keeper and the smaller M10 take gate off SENSE |
| Nand1's NMOS at 6.0/0.15 in two fingers, from one finger of 4.0 um | RESET falls 49 ps after RSTN rises, and the band is 0.34 um lower |

The reset pulse is now 1.11 ns at tt and 1.69 ns at slow_cold in the probe, and the cell grew from 545.7 to 577.4 um2 drawn. SG13G2 takes the same topology on its schematic (doc/sizing.md, Choices).

## Settings

`make sweep` runs the sweep deck over the bias current at every corner on the extracted netlist (doc/sizing.md, Dead time against the bias current), and the settings bench then reads the dead time at tt with its own step, on the second event of each setting. I_30 took a second step of the refinement to come within 0.2 % of its target:

| Setting | Current, uA | Dead time at tt, ns |
|---|---|---|
| I_30 | 39.00 | 29.997 |
| I_40 | 28.69 | 39.971 |
| I_300 | 3.616 | 299.70 |
| I_HOLD_MIN | 1.346 | about 800, 643.8 at slow_cold |

The dead times are the figures of the settings bench and the deadtime bench in the run below. The bias currents are higher than before issue 27 (33.58 uA at I_30), because the stronger Inv3 PMOS raises its trip and DLY must charge further.

## Rows on the extracted netlist

The worst figure of each row from `signoff run signoff/aqr_sky130.toml` on 2026-12-24 on the inputs of commit c11d0ad (887 s of wall time and 4625 s of CPU time on 8 cores, faults check included), beside the run on the inputs of commit 6698751, before the changes of issue 27. The margin is the distance to the limit as a share of it, on the new figure. The rows marked * are read at tt only.

| Row | Limit | Before issue 27 | Now | Margin |
|---|---|---|---|---|
| quench_time | at most 300 ps | 260.6 ps | 268.0 ps, slow_cold, Ve 1.0 | 10.7 % |
| recharge_time | at most 600 ps | 316.0 ps | 328.4 ps, slow_hot, Ve 0.9 | 45.3 % |
| dead_time_min | at most 10 ns | 7.84 ns | 7.47 ns, slow_cold, Ve 1.0 | 25.3 % |
| dead_time_max | at least 300 ns | 548.7 ns | 643.8 ns, slow_cold, Ve 0.9 | 114.6 % |
| dead_time_spread * | at most 3 ns | 1.81 ns | 1.30 ns, second event | 56.7 % |
| energy_per_event | at most 5 pJ | 1.92 pJ | 2.06 pJ, fast_hot, Ve 0.9 | 58.9 % |
| energy_per_event_long | at most 5 pJ | 2.13 pJ | 3.66 pJ, fast_hot, Ve 0.9 | 26.9 % |
| cell_area | at most 600 um2 | 557.5 um2 | 589.5 um2 | 1.8 % |
| quench_agreement | at most 50 % | 46.2 % | 46.7 %, slow_cold, Ve 0.9 | 6.6 % |
| no_stuck | at most 0 | 0 | 0, with the RSTN pulse in a dead time | met |
| late_quench | at most 300 ps | 295.1 ps | 295.8 ps, slow_cold, Ve 1.0 | 1.4 % |
| reset_window | at most 2 ns | 2.6 ns at tt in a probe | 1.71 ns, slow_cold, Ve 1.0 | 14.6 % |
| dead_time_repeat | -0.3 to 0.3 ns | -0.38 to -1.0 ns in probes | 0.0005 ns at worst | met |
| dead_time_30 * | 29.7 to 30.3 ns | 29.955 ns | 29.997 ns, second event | 0.99 of 1 % left |
| dead_time_40 * | 39.6 to 40.4 ns | 39.946 ns | 39.971 ns, second event | 0.93 of 1 % left |
| dead_time_300 * | 297 to 303 ns | 299.84 ns | 299.70 ns, second event | 0.90 of 1 % left |
| dead_time_spread_low * | at least -3 ns | -2.15 ns | -1.32 ns, second event | 56.1 % |
| quench_time_rs | at most 300 ps | missed | missed: no event at slow_cold, 2 kohm, Ve 0.9; 301 to 361 ps at 2 kohm elsewhere but fast_hot | |
| recharge_time_rs | at most 600 ps | missed | missed: no event at slow_cold, 2 kohm, Ve 0.9; otherwise 328.8 ps | |
| quench_agreement_rs | at most 50 % | 70.8 %, missed | 71.3 %, slow_hot, 2 kohm, Ve 0.9, missed | |
| quench_time_detect | at most 1000 ps | missed | missed: no event at slow_cold, 2 kohm, Ve 0.9; 1277.9 ps at slow_hot, 2 kohm, Ve 0.9 | |
| quench_time_detect_raw | at most 1 ps | 0.0047 ps | 0.005 ps | met |
| static_current (stretch) | at most 50 nA | 279.8 nA, missed | 356.4 nA, fast_hot, missed | |
| dead_time_5ns (stretch) | at most 5 ns | 7.83 ns, missed | 7.46 ns, missed | |
| dead_time_500ns (stretch) | at least 500 ns | 548.7 ns | 643.8 ns, slow_cold | 28.8 % |

Every binding row is met after extraction, and so are the new own rows dead_time_repeat and reset_window. The rows at 2 kohm of series resistance stay in signoff/pending. late_quench, quench_agreement and cell_area have little margin, and the sense loop drawn as one cluster is the next repair. The energy of a 300 ns event rose from 2.13 to 3.66 pJ at fast_hot with the stronger Inv3 PMOS, whose crowbar during the slow ramp of DLY grows with its drive. The run's quench bench still read agree_pct 0 where the pixel does not fire; the bench now prints 100 % there (commit d0d7187), which changes no verdict because quench_time_rs already fails those cases.

The largest series resistance that the extracted pixel serves at every corner and both Ve (it fires, quench within 300 ps, agreement within 50 %, latency within 1 ns), in 125 ohm steps, is given in signoff/pending under the datasheet row.

## SG13G2 with estimated wire loads

The SG13G2 layout is not drawn. Its schematic took the sky130 topology (doc/sizing.md, Choices) and was run once with the wiring of each net of the extracted sky130 pixel added as a capacitor to VSS, taken unchanged, because the SG13G2 devices and tracks are of the same size as sky130's: A 13.7, SENSE 24.8, DLY 11.7, DLYB 9.1, RESET 8.1, U 5.5, RSTN 5.4, OUT 4.7, Z 4.2, W 4.0, VHOLD 3.4 and X 2.0 fF. The run is `signoff run signoff/aqr_sg13g2.toml --only spec` on a copy of the inputs of commit d60cb7a with those capacitors in cells/aqr_pixel/sg13g2.spice, at the bias currents found on the unloaded schematic. The schematic column is `signoff run signoff/aqr_sg13g2.toml` on the inputs of commit b5a10a7, except recharge_time: that run stopped at tt and Ve 1.0 V with a timestep too small, which the 1 ns step cap of commit aa5365c mends, and its figure is from a deck of the recharge bench at that cap at every corner.

| Row | Limit | Schematic | With the loads |
|---|---|---|---|
| quench_time | at most 300 ps | 178.3 ps | 230.2 ps, slow_cold, Ve 0.9 |
| recharge_time | at most 600 ps | 235.0 ps | 271.7 ps, slow_hot, Ve 0.9 |
| dead_time_min | at most 10 ns | 7.24 ns | 9.13 ns, slow_hot, Ve 1.0 |
| dead_time_max | at least 300 ns | 666.2 ns | 764.5 ns, slow_cold, Ve 0.9 |
| dead_time_spread | at most 3 ns | 1.52 ns | 6.79 ns, missed: the mean lies about 5 ns above 30 ns at currents found without the loads |
| energy_per_event | at most 5 pJ | 0.82 pJ | 1.03 pJ, fast_hot, Ve 0.9 |
| energy_per_event_long | at most 5 pJ | 2.21 pJ | 2.59 pJ, fast_cold, Ve 0.9 |
| quench_agreement | at most 50 % | 10.3 % | 20.3 %, slow_cold, Ve 0.9 |
| no_stuck | at most 0 | 0 | 0 |
| late_quench | at most 300 ps | 214.0 ps | 260.1 ps, slow_cold, Ve 0.9 |
| reset_window | at most 2 ns | 1.06 ns | 1.57 ns, slow_hot, Ve 0.9 |
| dead_time_repeat | -0.3 to 0.3 ns | 0.0005 ns | 0.0001 ns |
| quench_time_rs | at most 300 ps | 243.4 ps | 311.1 ps, fast_cold, 2 kohm, Ve 0.9, missed (3 cases) |
| recharge_time_rs | at most 600 ps | 235 ps | 271.7 ps |
| quench_agreement_rs | at most 50 % | 37.7 % | 61.4 %, slow_cold, 2 kohm, Ve 0.9, missed |
| quench_time_detect | at most 1000 ps | 679.5 ps | 1010.4 ps, slow_cold, 2 kohm, Ve 0.9, missed |
| static_current (stretch) | at most 50 nA | 54.8 nA, missed | 54.8 nA, missed |
| dead_time_5ns (stretch) | at most 5 ns | 7.24 ns, missed | 9.13 ns, missed |
| dead_time_500ns (stretch) | at least 500 ns | 666.2 ns | 764.5 ns |

The spread row will be met once the settings are found on the extracted SG13G2 netlist, as on sky130 (finding L8). The rows at 2 kohm show that the SG13G2 sense loop needs the compact cluster of the sky130 repair before its layout, not after, and dead_time_min with the loads leaves 8.7 % of margin.

## Ring and faults

tools/ring_check.py passes on the pixel (`make check-ring KIT=sky130`): one closed p tap ring under metal 1, with every device, well and shape of the cell in its hole of 482.4 um2. Each NMOS source drops on metal 1 into the ring's bottom side and stops inside its metal.

| Fault | Patch | Caught by |
|---|---|---|
| nwell_space | tests/faults/sky130/nwell_space.patch: the starved inverter's well no longer joins the well above it, and M8 moves 0.1 um down, so the two wells stand 1.21 um apart | drc: nwell.2a in KLayout and in Magic, and nwell.4 in Magic (the lone well has no tap) |
| ring_deleted | tests/faults/sky130/ring_deleted.patch: the ring, the VSS drops and the VSS label removed from the layout script | make check-ring KIT=sky130: no closed loop of p tap strapped in metal 1 |

Both were built once on a copy and seen to fail their check before their [[fault]] entries were added.

The three faults of the circuit must each fail a row of the specification. signoff simulates that row alone on the faulted copy, at every corner and both values of Ve:

| Fault | Patch | Row | With the fault | Without it |
|---|---|---|---|---|
| m4_tenth | tests/faults/sky130/m4_tenth.patch: M4 as one finger of 0.6 um in the size table and the schematic; the layout keeps M4's old footprint for the placement, because at the new width the buses of the middle channel cannot be stacked | recharge_time | 5000 ps (no recharge) in all 10 runs | 328.4 ps at worst |
| m3_gate_open | tests/faults/sky130/m3_gate_open.patch: the riser from M3's gate to the SENSE bus left out of the layout; the open gate sits at 0.27 V before the trigger at tt, so M3 is on and A and OUT are at VDD | quench_time | 5000 ps (not at rest) in all 10 runs | 268.0 ps at worst |
| m5_gate_ground | tests/faults/sky130/m5_gate_ground.patch: M5's gate on VSS in the layout and the schematic, the VHOLD label kept on its bus | dead_time_max | 3.48 to 7.46 ns | 643.8 ns at worst |

Each patch was built once on a copy and seen to fail its row before its entry went in, and signoff's faults check passes all five in the run above (364 s of wall time; the patches m4_tenth and m5_gate_ground were carried to the new lines of issue 27). m4_tenth passes DRC and LVS, m3_gate_open passes DRC and fails LVS as a layout fault must, and m5_gate_ground passes both.

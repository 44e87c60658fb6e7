# Pixel layout

The pixel is drawn on sky130 by cells/aqr_pixel/layout.tcl, from the primitives of the library only, at the sizes of cells/aqr_pixel/sizes_sky130.tcl. The same script is meant for SG13G2, where its layout is not drawn yet (the buses of its middle channel cannot be stacked with the present device order, and signoff/pending holds that layout). `make` builds build/sky130/aqr_pixel.gds, and signoff checks it for DRC, LVS and extraction and runs every bench on the extracted netlist with wire resistance (parasitics = "rc").

## Floorplan

The NMOS devices stand in a band along the bottom and the PMOS devices in a band above it, one vanq::device each, at the width, length and finger count of the size table. Every device carries its own metal 2 tracks, regions below and gate above.

| Part | Drawn by | Place |
|---|---|---|
| Inv1's NMOS, nfet_01v8_lvt, 2 x 7.0/0.15 | vanq::device -threshold low | left edge, an island whose keepout (lvtn.3a, lvtn.3b) no other device enters |
| M2, M1, M11, M4, Nand1's NMOS (B then A), Inv3's and Inv2's NMOS | vanq::device | NMOS band, left to right |
| Inv1's PMOS, M3, Nand1's PMOS B, Inv2's PMOS, M9, Nand1's PMOS A, M10, Inv3's PMOS | vanq::device | PMOS band, left to right, in one n-well |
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
| cell, 22.21 x 22.72 um, with the ring | 504.6 | 100 % |
| ring | 22.2 | 4.4 % |
| sense and quench: M1, M2, M3, M4, M11, Inv1 | 30.8 | 6.1 % |
| starved inverter and M8 | 68.2 | 13.5 % |
| pull-up on DLY: M9, M10 | 5.7 | 1.1 % |
| gates: Inv2, Inv3, Nand1 | 21.1 | 4.2 % |
| channels, lanes, wells and spaces | 356.8 | 70.7 % |

Each group is the sum of the bounding boxes of its devices with their own tracks. signoff gives aqr_pixel.area_um2 from its own box, which is slightly larger (see the run below).

## Extracted loads

The wiring capacitance of each net in the extracted netlist (`signoff extract`), summed over its capacitors to every other net:

| Net | fF |
|---|---|
| SENSE | 19.7 |
| VA | 11.5 |
| DLY | 10.3 |
| RESET | 7.0 |
| DLYB | 6.9 |
| OUT | 5.0 |
| RSTN | 4.7 |
| VHOLD | 3.3 |

These are two to four times the loads of finding L8 of the design review, which already moved the dead time at I_30 by 5 %.

# Vanq

Vanq is a Tcl library of Magic layout primitives with one API over two open PDKs, sky130 (sky130_fd_pr 1.8 V devices) and SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V). A script selects a kit and calls the same primitives on both:

    package require vanq
    vanq::kit sky130
    set pair [vanq::pair pair_in -type n -w 2.0 -l 0.5 -fingers 2 -dummies 1]
    set ring [vanq::ring ring_px -type p -around $pair]

The library carries a compact active quenching and recharge (AQR) pixel for SPADs, drawn whole from the primitives. Its schematic is built on both kits and its layout on sky130; the SG13G2 layout and every row not yet met after extraction stand in signoff/pending.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every layout, netlist and view of both kits from source, under build/KIT/ (`make KIT=sky130` or `make KIT=sg13g2` for one kit) |
| `make check` | runs the tests, `signoff run` on signoff/aqr_sky130.toml and signoff/aqr_sg13g2.toml, `make check-ring` for the kits in PIXEL_KITS, and prints signoff/pending and tests/misses |
| `make check-ring` | runs tools/ring_check.py on build/KIT/aqr_pixel.gds for each kit in KIT |
| `make extract` | runs `signoff extract` on the pixel of each kit in PIXEL_KITS, which writes build/extracted/aqr_pixel.spice; `make test` and `make sweep` run it first |

`make test` runs the tests alone. Six targets outside CI remake committed files: `make characterise` runs the device characterisation decks at every corner and writes sizing/devices_KIT.tcl, `make sizing` writes the hand numbers into doc/sizing.md, `make compare` writes the simulated dead time against the hand models there, `make sweep` runs the pixel over the bias current at every corner, on the extracted netlist where the pixel is drawn, writes the tables and sets the bias currents in benches/KIT/settings.spice (I_30, I_40 and I_300 refined with the settings bench at tt to within 0.2 % of their dead times), `make primitives` measures the MOS capacitors and the starved inverter at tt and writes them with their hand figures into doc/primitives.md, and `make steps` runs each bench at the worst corner of its row as committed and against a 2 ps reference and writes the table into doc/steps.md. `tclsh sizing/loads.tcl sky130 --write` compares the capacitance of A, SENSE, DLY and RESET by hand with an AC run on the schematic and on the extracted netlist and writes the table into doc/layout.md. A test fails when a device table no longer matches its size table, when doc/sizing.md no longer matches what sizing/report.tcl and sizing/compare.tcl give, when the bias currents no longer give 30, 40 and 300 ns at tt within 1 % and 800 ns within 5 % on the extracted sky130 netlist (on SG13G2, 30, 40, 300 and 800 ns within 5 % on the schematic), when doc/primitives.md no longer matches a fresh run, or when doc/steps.md no longer matches the benches or holds a case that fails.

## Ring check

`tools/ring_check.py KIT [GDS] [--top CELL]` checks that the pixel sits whole inside one closed p tap ring. It reads the GDS flat (build/KIT/aqr_pixel.gds by default, the only top cell unless --top names one) with the layer numbers of the `gds` lines of kits/KIT.tcl. The ring is the connected p tap (tap under the p implant, outside the n-well) that forms a loop with one hole and carries metal 1 that also forms a loop around that hole. Every device (poly over diffusion), diffusion and tap other than the ring, poly, n-well and any other drawn shape must lie in the hole. A contact or metal shape that overlaps the ring may lie in the hole plus the ring, and the p implant over the ring is the ring's own. Labels are not drawn shapes, so texts on any layer and the label and pin layers of the kit table (NAME_label, NAME_pin) are left out. PIXEL_KITS in the Makefile lists the kits whose pixel is drawn, and `make check` runs the check on those.

| Exit | Last line |
|---|---|
| 0 | `ring closed in CELL: hole X0 Y0 X1 Y1 um, area A um2` |
| 1 | `ring check failed in CELL: ...`, after one line per finding (`outside: LAYER at X0 Y0 X1 Y1 um`, `open: ... at X0 Y0 X1 Y1 um`, `ring: ...`, `not a p ring: ...`) |
| 2 | `ring_check: ...` on stderr, when the check can't run (no klayout module, no file, not GDS, unknown kit, a garbled gds line) |

## Tools

| Tool | Used for | Version on the build machine |
|---|---|---|
| Magic | drawing the layouts in batch (`magic -dnull -noconsole`) with the kit's own magicrc from $PDK_ROOT | 8.3.629 |
| Netgen | LVS, run by signoff | 1.5.321 |
| KLayout | the kits' DRC decks, run by signoff | 0.30.8 |
| ngspice | testbenches, run by signoff | 45 |
| Python with the klayout module | the ring check and the layouts of its tests (`$PYTHON_EXE`, else python3) | 3.11, klayout 0.30.12 |
| Tcl with tcltest | the library and its tests (tcltest ships with Tcl 8.6; tcllib is installed beside it) | 8.6.16 |
| signoff | the sign-off | 1.6c |

The kits are read from $PDK_ROOT (sky130A and ihp-sg13g2, /opt/pdk when it is not set).

signoff is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, which is the state while parts of the design are still being built.

## Library

| Procedure | Draws | Arguments | Returns |
|---|---|---|---|
| `vanq::kit NAME` | selects a kit table from kits/ | sky130 or sg13g2 | the kit |
| `vanq::rule NAME` | nothing | a rule of the kit table, such as poly.space | its value in um |
| `vanq::device NAME` | one MOS device as a row of fingers with contacts and a gate strap | -type n or p, -w, -l, -fingers, -dummies, -origin, -threshold standard or low; -flip 1 mirrors it about its origin's line (region tracks above, gate tracks below); -height h places the gate tracks as for a device h wide, so devices side by side share them; -region_tracks and -gate_tracks give each terminal (S, D, G) its track's place counted outwards from the row | bbox, keepout (a box other gates and diffusion stay out of), model, terminals G, D, S and the x of each contact column by net (columns) |
| `vanq::pair NAME` | a matched pair with a common source, mirrored about a dummy at its centre, with dummies at both ends | -type, -w, -l, -fingers per device (even), -dummies at each end, -origin, -threshold | bbox, keepout, model, terminals GA, GB, DA, DB, S, and the gate nets and centres in drawn order |
| `vanq::ring NAME` | a closed tap ring, contacted and strapped in metal 1; an n ring sits in an n-well that covers all it encloses | -type n or p, -enclose {x0 y0 x1 y1} or -around RESULT | bbox, inner box, well for an n ring, terminals bottom, top, left, right |
| `vanq::starved NAME` | a current-starved inverter: a PMOS row of starving and inverter devices in series over an NMOS row, IN and OUT joined beside the rows, the PMOS row in an n-well | -starve p, n or both, -starve_p, -up, -down, -starve_n each {w l ?fingers?}, -origin | bbox, well, terminals IN, OUT, VP, VN, VDD, VSS, and both rows |
| `vanq::moscap NAME` | a MOS capacitor in fingers, source and drain joined as one plate; a PMOS capacitor carries a strapped n tap on that plate and an n-well | -type, -w, -l, -fingers, -origin | bbox, well for PMOS, terminals G and SD |
| `vanq::rail NAME` | a strapped supply rail, metal 1 over a p tap (VSS) or an n tap in its n-well (VDD), with an optional metal 2 strap | -type n or p, -length, -width, -origin, -strap 0 or 1, -above or -below RESULT | bbox, well for an n rail, terminals rail and strap |
| `vanq::lane BOX SIDE INDEX`, `vanq::jog FROM TO X` | a vertical metal 1 run beside a box, from a metal 2 track to another track or a metal 1 rail | left or right, lane number; the two boxes, the lane, m1 or m2 | the x of the lane |
| `vanq::wire LAYER POINTS` | straight segments through x y points | -width | the boxes drawn |
| `vanq::via X Y` | a via from metal 1 to metal 2 with its landings | -direction vertical or horizontal | the via box |

A pair draws each half as pairs of fingers around a shared drain, and mirrors it about the centre dummy, so both devices have one gate centroid and each has one finger at an outer end and one beside the centre dummy. The orders as drawn, with the end dummies left out:

| -fingers | Order |
|---|---|
| 2 | A B · B A |
| 4 | A A B B · B B A A |
| 6 | A B B A A B · B A A B B A |
| 8 | A A B B A A B B · B B A A B B A A |

Where the count is 2 mod 4, A's drains lie at both ends and B's on either side of the centre dummy. Where it is a multiple of 4, the source lies there. The centre dummy takes the net of the diffusion on both its sides on its gate, so it draws no current. An odd count is refused.

Every number a primitive uses comes from the kit table, where each rule carries the kit's own rule name (poly.1a, Gat.a). A missing rule, an unknown kit, and a device narrower or shorter than the kit allows are errors that name the kit and the rule. Terminals are metal 2 straps for devices and metal 1 sides for rings, given as {x0 y0 x1 y1} in um. Devices and pairs draw no well, so a PMOS device goes inside an n ring, whose well covers it. The starved inverter and the PMOS capacitor draw their own wells, and an n rail placed against one joins it. doc/primitives.md describes the stack, the capacitor and the rail, and gives their characterisation.

With -threshold low an NMOS is drawn as nfet_01v8_lvt on sky130, for which Magic writes the LVT implant, and as the same sg13_lv_nmos as a standard device on SG13G2. The keepout of an LVT device covers its gates grown by the implant's spacings to other gates and its diffusion grown by the diffusion spacing, so a neighbour placed outside it shares no diffusion. Where the kit draws no implant the keepout is the bounding box, and a PMOS has no low threshold.

The showcase cells in cells/ are drawn on both kits and signed off for DRC, LVS and extraction: prim_pair_n (NMOS pair inside a p+ ring), prim_pair_p (PMOS pair inside an n+ ring and its n-well, inside a p+ ring) prim_device_min (one NMOS at the narrowest contacted width of the kit and its shortest length, inside a p+ ring), prim_device_lvt (two fingers of a low-threshold NMOS, inside a p+ ring), prim_starved (the pixel's M5 over M6 and M7 below at the sizes of its size table, with an n rail for the well, inside a p+ ring), prim_moscap_p (the pixel's M8 with its n tap, inside a p+ ring), prim_moscap_n (two NMOS fingers, inside a p+ ring) and prim_rail (an NMOS between a VSS rail and a strapped VDD rail).

## Pixel

| Part | Where |
|---|---|
| schematic, subcircuit aqr_pixel with ports VA VHOLD RSTN OUT VDD VSS | cells/aqr_pixel/sky130.spice, sg13g2.spice |
| sizes, held to the schematics by tests/pixel.test | cells/aqr_pixel/sizes_KIT.tcl |
| SPAD macromodel, subcircuit spad with pins anode and cathode | models/spad_KIT.spice |
| testbenches quench, recharge, deadtime, deadmc, energy, leak, settings and modes, run by signoff | benches/*.sp and benches/modes.tcl (its trigger grid and waveform measures in tools/grid.tcl), with bias currents and the VHOLD replica in benches/KIT/settings.spice |
| layout on sky130, placed and routed from the primitives, with its floorplan, area and extracted loads in doc/layout.md | cells/aqr_pixel/layout.tcl |
| raw-file reader and the post scripts of the deadtime and quench benches, which measure OUT again from the raw file | tools/raw.tcl, tools/post.tcl, tools/dead_raw.tcl, tools/quench_raw.tcl |
| device characterisation, hand sizing, the dead-time comparison and the sweep over the bias current | sizing/, doc/sizing.md |

Every bench drives VHOLD from a replica of M5 fed by a bias current from its own supply, loads OUT with 100 fF, starts with an RSTN pulse, and checks that the pixel is at rest before each trigger. The settings bench reads the dead time at I_30, I_40 and I_300 for the own rows dead_time_30, dead_time_40 and dead_time_300 at tt. The dead-time benches (deadtime, deadmc and settings) fire a second event once the pixel is at rest after the first, because a running pixel almost never sees the first event after RSTN. The settings and mismatch rows read the second event, dead_time_min and dead_time_max the worse of the two, and the own row dead_time_repeat holds the second against the first at I_30. At I_30 the deadtime bench fires the second trigger 65 ns after the first (its 60 ns window and a 5 ns gap), some tens of nanoseconds after the first OUT pulse ends. A reset pull-up on SENSE (M12, M13 and M14) returns SENSE at the end of the dead time and while RSTN is low, so an RSTN pulse of at least 1.5 ns re-arms a pixel in its dead time; doc/layout.md gives the reason. The modes bench pulls RSTN low for that width during a dead time and prints the width of the reset pulse, which the own row reset_window holds. M15 keeps the node between M9 and M10 at VDD while DLY is low. Node Y between M5 and M6 recovers through M5 for some nanoseconds after OUT falls, so an event that starts within a few nanoseconds of the end of the previous OUT pulse has a longer dead time than one after a long rest. On sky130 the NMOS of Inv1 is the low-threshold nfet_01v8_lvt; doc/sizing.md gives the reason.


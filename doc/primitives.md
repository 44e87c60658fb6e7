# Primitives

The starved inverter, the MOS capacitor and the strapped rail complete the set of primitives the pixel is drawn from. Each takes its numbers from the kit table and is drawn the same way on both kits. A value below a kit's rule is refused with the kit and the rule named, and so is an unknown option or a missing one.

## Starved inverter

`vanq::starved NAME` draws the inverter as two rows. The PMOS row lies above the NMOS row in an n-well of its own, and each row is a stack: the starving device at the supply end and the inverter device at the output end, in series on one diffusion. The node between them has no contact, because its capacitance is charged and shared with the output at every edge. Where the two widths differ, the diffusion steps beside the wider gate, which keeps its diffusion overhang (poly.7 on sky130, Act.c on SG13G2), and the narrower gate keeps its poly to diffusion space from the step.

| Option | Value | Default |
|---|---|---|
| -starve | p, n or both: which rows carry a starving device | p |
| -starve_p | {w l ?fingers?} of the PMOS starving device (M5 in the pixel) | required with p or both |
| -up | {w l ?fingers?} of the PMOS inverter device (M6) | required |
| -down | {w l ?fingers?} of the NMOS inverter device (M7) | required |
| -starve_n | {w l ?fingers?} of the NMOS starving device | required with n or both |
| -origin | x y of the NMOS row | 0 0 |

A finger of a stack is one starving and one inverter device in series. Fingers are mirrored one by one, so neighbours share a supply or an output column, and each finger keeps its own inner node. The two devices of one stack therefore take the same finger count, and a stack with two counts is refused. The rows of the two types are free.

| Terminal | Layer | Net |
|---|---|---|
| IN | metal 2 track above the NMOS row, joined on the left to the PMOS gate track | gates of both inverter devices |
| OUT | metal 2 track below the NMOS row, joined on the right to the PMOS output track | output |
| VP, VN | metal 2 tracks above their rows | gates of the starving devices |
| VDD, VSS | metal 2 tracks below their rows | sources of the supply end |

The result also holds the bbox, the well and both rows as drawn. The well is not tapped. An n rail placed above the inverter with `-above` joins its well, as in prim_starved.

## MOS capacitor

`vanq::moscap NAME -type n|p -w -l -fingers` draws a device row whose gate is one plate. The source and drain tracks are joined by metal 2 bars at both ends into the other plate, SD. A PMOS capacitor also carries a strapped n rail under its tracks, joined to the same bars, and an n-well over both, so the well is on the plate as well. On both kits the NMOS body is the substrate, which stays at VSS, so an NMOS capacitor has no tap of its own and goes inside a p ring.

## Rail

`vanq::rail NAME -type n|p -length` draws a tap strip (a p tap for VSS, an n tap in its n-well for VDD) under metal 1. Its contacts are one area, which Magic cuts at the kit's contact pitch. With `-strap 1` a metal 2 strap lies over it with vias at the via pitch. The rail's least width holds a contact and its tap enclosures, and its least length holds a contact with its end enclosures, the metal 1 area and, when strapped, one via. An n rail's well is at least the kit's well width.

`-above RESULT` or `-below RESULT` places the rail against another primitive at the spaces of metal, diffusion and well. A well in that result is joined to an n rail's well, or kept at the tap space from a p rail. A result with no well is taken to hold NMOS diffusion anywhere in its box. The terminals are rail (metal 1) and strap (metal 2).

`vanq::lane BOX SIDE INDEX` gives the x of a vertical metal 1 run beside a box, with room for via landings on both metals, and `vanq::jog FROM TO X` runs from a metal 2 track along that lane to another track or to a metal 1 rail. The starved inverter joins IN and OUT this way, and the showcase cells tie their supplies to the rails.

## Showcase cells

| Cell | Contents | Schematic |
|---|---|---|
| prim_starved | the pixel's M5 over M6 and M7 below, at the sizes of its size table, an n rail above for VDD, inside a p ring for VSS | IN OUT VP VDD VSS |
| prim_moscap_p | the pixel's M8 with its tap, inside a p ring | G VDD VSS |
| prim_moscap_n | two NMOS fingers of 2.0/2.0 um, inside a p ring | G SD VSS |
| prim_rail | an NMOS of 1.0/0.5 um from a strapped VDD rail to a VSS rail | G VDD VSS |

Every showcase cell passes DRC (the kit's KLayout decks on both kits, and Magic's rules as well on sky130), LVS and extraction on both kits in `signoff run --only drc,lvs,pex` of both configurations at commit ec03b96 on 2026-12-23, which gave the areas below (ring included where the cell has one).

| Cell | sky130, um2 | SG13G2, um2 |
|---|---|---|
| prim_starved | 83.5 | 53.8 |
| prim_moscap_p | 37.3 | 32.2 |
| prim_moscap_n | 31.3 | 32.2 |
| prim_rail | 10.5 | 10.3 |

Outside CI, eight more stacks and capacitors were drawn and run through DRC and LVS on both kits, all clean: both rows starved with two fingers each, an NMOS-starved stack of three fingers, a PMOS-starved stack of three fingers over an NMOS row of two, stacks of equal widths, every device at the kit's least width and length, starving devices narrower than their inverter devices, an NMOS capacitor of three fingers and a PMOS capacitor of two.

## Characterisation

We characterise two of the layout primitives on their hand-written schematics at the tt corner of the locked limits and 27 C, with VDD at 1.8 V on sky130 and 1.2 V on SG13G2. The two MOS capacitors set the load of the pixel's delay node, and the current-starved inverter sets how fast that node charges.

The gate capacitance is taken from a small-signal AC run at 1 MHz, as C = Im(I) / (2 pi f v_ac). Every figure is also taken at 10 kHz and must agree within 1 %, which shows that the channel follows at 1 MHz. The other plate and the body sit at their own supplies:

| Cell | Gate biases | Other plate | Body | Inversion |
|---|---|---|---|---|
| prim_moscap_p | 0 V and VDD | source and drain at VDD | n-well at VDD | gate at 0 V |
| prim_moscap_n | 0 V and VDD | source and drain at 0 V | VSS at 0 V | gate at VDD |

The hand figure is Cox W L, with Cox = 3.9 eps0 / tox summed over the fingers of the cell. The oxide thickness comes from the kit's tt model card for the device. On sky130 it is toxe of the continuous FET models (pshort_model and nshort_model, the same in every bin). On SG13G2 it is toxo of the PSP cards sg13g2_lv_pmos_psp and sg13g2_lv_nmos_psp, times their tt factor of 1. The measured value includes the overlap and fringe of the gate, so a figure below Cox W L comes from the model's poly depletion and inversion layer, which add to the oxide in series. The inversion value must be within 30 % of the hand figure.

The delay bench drives prim_starved into a prim_moscap_p load, as in the pixel. VP comes from a diode-connected replica of M5 (the same kit PMOS and size, source at VDD) fed by an ideal current. IN falls from VDD to 0 V in 20 ps at 10 ns, once OUT has settled below 5 % of VDD. The delay runs from IN at VDD/2 to OUT rising through VDD/2. The hand figure is C dV / I with C the inversion capacitance of prim_moscap_p measured above, dV = VDD/2 and I the bias current, and it must be within 30 %. The two currents are 1 uA and 10 uA, and Cox W L gives hand delays of 66 ns and 6.6 ns on both kits. The replica here is one copy of M5, so M5 carries the bias current itself. In the pixel benches the replica has 16 copies and M5 carries 0.15 to 1.7 uA on sky130 (I_300 to I_30 over 16), so 1 uA lies inside the pixel's range and 10 uA a decade above it, where the edge's charge sharing is no longer small beside the charge on the load. The mean supply current is the charge drawn through the inverter's VDD pin from the edge to the crossing, divided by the delay.

### sky130

<!-- primitives sky130: made by tclsh sizing/primitives.tcl sky130 --write -->

Made by `tclsh sizing/primitives.tcl sky130 sg13g2 --write` on 2026-12-24, at tt with VDD = 1.8 V and 27 C.

| Cell | Device | tox, nm | W L, um2 | Cox W L, fF | C at gate 0 V, fF | C at gate VDD, fF | Inversion | Inversion / hand | Within 30 % |
|---|---|---|---|---|---|---|---|---|---|
| prim_moscap_p | sky130_fd_pr__pfet_01v8 | toxe 4.230 | 9.00 | 73.47 | 68.31 | 27.98 | 0 V | 0.9298 | yes |
| prim_moscap_n | sky130_fd_pr__nfet_01v8 | toxe 4.148 | 8.00 | 66.60 | 19.51 | 64.07 | VDD | 0.9620 | yes |

The hand delay takes the prim_moscap_p capacitance at gate 0 V, 68.31 fF. Its mean from 0 V to VDD/2, over the swing of OUT, is 60.14 fF.

| Bias current, uA | VP at rest, V | Lowest VP, V | Mean supply current, uA | Delay, ns | C dV / I, ns | Delay / hand | Within 30 % |
|---|---|---|---|---|---|---|---|
| 1.0 | 0.654 | 0.608 | 1.132 | 44.84 | 61.48 | 0.7293 | yes |
| 10.0 | 0.334 | 0.248 | 12.438 | 3.70 | 6.15 | 0.6026 | no |

<!-- end of primitives sky130 -->

### SG13G2

<!-- primitives sg13g2: made by tclsh sizing/primitives.tcl sg13g2 --write -->

Made by `tclsh sizing/primitives.tcl sky130 sg13g2 --write` on 2026-12-24, at tt with VDD = 1.2 V and 27 C.

| Cell | Device | tox, nm | W L, um2 | Cox W L, fF | C at gate 0 V, fF | C at gate VDD, fF | Inversion | Inversion / hand | Within 30 % |
|---|---|---|---|---|---|---|---|---|---|
| prim_moscap_p | sg13_lv_pmos | toxo 1.970 | 6.25 | 109.53 | 76.67 | 16.28 | 0 V | 0.7000 | yes |
| prim_moscap_n | sg13_lv_nmos | toxo 2.240 | 8.00 | 123.30 | 17.17 | 102.73 | VDD | 0.8332 | yes |

The hand delay takes the prim_moscap_p capacitance at gate 0 V, 76.67 fF. Its mean from 0 V to VDD/2, over the swing of OUT, is 75.45 fF.

| Bias current, uA | VP at rest, V | Lowest VP, V | Mean supply current, uA | Delay, ns | C dV / I, ns | Delay / hand | Within 30 % |
|---|---|---|---|---|---|---|---|
| 1.0 | 0.692 | 0.645 | 1.048 | 43.30 | 46.00 | 0.9412 | yes |
| 10.0 | 0.298 | 0.209 | 9.865 | 4.30 | 4.60 | 0.9351 | yes |

<!-- end of primitives sg13g2 -->

### Findings

- Every gate capacitance in inversion is below Cox W L. The SG13G2 PMOS capacitor is furthest off and sits on the limit at a ratio of 0.70002, inside it by 2e-5. Its toxo of 1.97 nm is the thinnest of the four cards, so the depletion and inversion-layer thickness that the model adds to the oxide takes the largest share. A small change of the card or of the simulator can move it past 30 %.
- The sky130 delay at 10 uA misses, 3.70 ns against 6.15 ns by hand (M7 at 1.0/0.15). When IN falls, node Y drops from VDD as M6 turns on and pulls VP down through the gate-drain capacitance of the large M5 (from 0.334 V to 0.248 V). The replica restores VP slowly, so M5 carries 12.44 uA on average instead of 10 uA. The load also falls from 68.31 fF to a mean of 60.14 fF over the swing, because the sky130 PMOS, with |Vth| near 1 V, leaves strong inversion as OUT nears VDD/2. The mean load and the mean current give 4.37 ns, and we take the rest to be the charge held on Y, which M6 passes to OUT as it turns on. The test case of this point is a listed miss.
- The same effects act at 1 uA, where the mean current is 1.133 uA and the delay stays inside the limit at 0.747 of the hand figure.
- On SG13G2 the load changes little over the swing (76.67 fF to 75.45 fF) and the mean current is within 5 % of the bias, so both delays are within 6 % of the hand figure.

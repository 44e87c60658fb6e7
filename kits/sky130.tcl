# KIT
magicrc sky130A/libs.tech/magic/sky130A.magicrc
supply 1.8

# DEVICES
device nmos sky130_fd_pr__nfet_01v8
device pmos sky130_fd_pr__pfet_01v8
device nmos_lvt sky130_fd_pr__nfet_01v8_lvt

# MAGIC LAYERS
layer ndiff ndiff
layer pdiff pdiff
layer nmos nmos
layer pmos pmos
layer nmos_lvt nfetlvt
layer ndiff_contact ndc
layer pdiff_contact pdc
layer ptap psubdiff
layer ntap nsubdiff
layer ptap_contact psc
layer ntap_contact nsc
layer poly poly
layer poly_contact pc
layer local li
layer local_contact mcon
layer m1 metal1
layer via1 via1
layer m2 metal2
layer nwell nwell

# GRID
rule grid 0.005 x.1b

# DIFFUSION
rule diff.width 0.15 difftap.1
rule diff.space 0.27 difftap.3
rule diff.gate_overhang 0.25 poly.7
rule device.contacted_width 0.42 difftap.2

# POLY
rule poly.width 0.15 poly.1a
rule poly.space 0.21 poly.2
rule poly.endcap 0.13 poly.8
rule poly.diff_space 0.075 poly.4
rule poly.tap_space 0.055 poly.5

# CONTACT
rule contact.size 0.17 licon.1
rule contact.space 0.17 licon.2
rule contact.diff_enclosure 0.04 licon.5a
rule contact.diff_enclosure_end 0.06 licon.5c
rule contact.tap_enclosure 0.04 licon.5a
rule contact.tap_enclosure_end 0.12 licon.7
rule contact.gate_space 0.055 licon.11
rule contact.poly_enclosure 0.05 licon.8
rule contact.poly_enclosure_end 0.08 licon.8a
rule contact.poly_diff_space 0.19 licon.14

# NITRIDE POLY CUT, drawn by Magic around every poly contact
rule npc.contact_enclosure 0.10 licon.15
rule npc.space 0.27 npc.2
rule npc.merged_gap 0.26 {NPC grow 130 shrink 130 in sky130A.tech}

# LOW THRESHOLD IMPLANT, drawn by Magic 0.18 um around every LVT gate (lvtn.4b)
# Both figures are the implant's space plus that enclosure, as Magic's own lvtn.3a and lvtn.3b give them. The
# KLayout deck's lvtn.3b also holds p diffusion in an n-well 0.415 um from the gate, which difftap.8 and difftap.9
# already keep 0.52 um from the n diffusion around it.
rule lvt.gate_space 0.36 {lvtn.3a + lvtn.4b}
rule lvt.gate_space_along_diff 0.415 {lvtn.3b + lvtn.4b}

# LOCAL INTERCONNECT
rule local.width 0.17 li.1
rule local.space 0.17 li.3
rule local.contact_enclosure_end 0.08 li.5
rule local.area 0.0561 li.6
rule local_contact.space 0.19 ct.2

# METAL 1
rule m1.width 0.14 met1.1
rule m1.space 0.14 met1.2
rule m1.area 0.083 met1.6
rule m1.cut_enclosure 0.03 met1.4
rule m1.cut_enclosure_end 0.06 met1.5

# VIA 1, drawn in Magic as the cut with its metal 1 enclosure
rule via1.size 0.26 {via.1a + 2 x via.4a}
rule via1.space 0.06 {via.2 - 2 x via.4a}
rule via1.m1_enclosure 0.0 {via.4a, held inside the drawn via}
rule via1.m1_enclosure_end 0.03 {via.5a - via.4a}
rule via1.m2_enclosure_end 0.03 {met2.5 - met2.4}

# METAL 2
rule m2.width 0.14 met2.1
rule m2.space 0.14 met2.2
rule m2.area 0.0676 met2.6

# N-WELL
rule nwell.width 0.84 nwell.1
rule nwell.space_same_net 1.27 nwell.2a
rule nwell.space_other_net 1.27 nwell.2a
rule nwell.pdiff_enclosure 0.18 difftap.8
rule nwell.ndiff_space 0.34 difftap.9
rule nwell.ntap_enclosure 0.18 difftap.10
rule nwell.ptap_space 0.13 difftap.11

# GDS LAYERS
# Magic writes a label's box and text on the label and pin purposes.
gds diff 65 20
gds tap 65 44
gds poly 66 20
gds nwell 64 20
gds pimplant 94 20
gds nimplant 93 44
gds npc 95 20
gds lvt 125 44
gds contact 66 44
gds local 67 20
gds local_contact 67 44
gds m1 68 20
gds via1 68 44
gds m2 69 20
gds local_label 67 5
gds local_pin 67 16
gds m1_label 68 5
gds m1_pin 68 16
gds m2_label 69 5
gds m2_pin 69 16

# KIT
magicrc ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
supply 1.2

# DEVICES
device nmos sg13_lv_nmos
device pmos sg13_lv_pmos
device nmos_lvt sg13_lv_nmos  ;# the low-voltage NMOS is already of low threshold

# MAGIC LAYERS
layer ndiff ndiff
layer pdiff pdiff
layer nmos nmos
layer pmos pmos
layer nmos_lvt nmos
layer ndiff_contact ndc
layer pdiff_contact pdc
layer ptap psubdiff
layer ntap nsubdiff
layer ptap_contact psc
layer ntap_contact nsc
layer poly poly
layer poly_contact pc
layer m1 metal1
layer via1 via1
layer m2 metal2
layer nwell nwell

# GRID
rule grid 0.005 {3.1 Offgrid}

# DIFFUSION
rule diff.width 0.15 Act.a
rule diff.space 0.21 Act.b
rule diff.gate_overhang 0.23 Act.c
rule device.contacted_width 0.30 {Cnt.a + 2 x Cnt.c}

# POLY
rule poly.width 0.13 Gat.a
rule poly.space 0.18 Gat.b
rule poly.endcap 0.18 Gat.c
rule poly.diff_space 0.07 Gat.d
rule poly.tap_space 0.07 Gat.d
rule gate.tap_space 0.33 {pSD.j + pSD.c1}

# CONTACT
rule contact.size 0.16 Cnt.a
rule contact.space 0.18 Cnt.b
rule contact.diff_enclosure 0.07 Cnt.c
rule contact.diff_enclosure_end 0.07 Cnt.c
rule contact.tap_enclosure 0.07 Cnt.c
rule contact.tap_enclosure_end 0.07 Cnt.c
rule contact.gate_space 0.11 Cnt.f
rule contact.poly_enclosure 0.07 Cnt.d
rule contact.poly_enclosure_end 0.07 Cnt.d
rule contact.poly_diff_space 0.14 Cnt.e

# METAL 1
rule m1.width 0.16 M1.a
rule m1.space 0.18 M1.b
rule m1.area 0.09 M1.d
rule m1.cut_enclosure 0.0 M1.c
rule m1.cut_enclosure_end 0.05 M1.c1

# VIA 1, drawn in Magic as the cut with its metal 2 enclosure
rule via1.size 0.20 {V1.a + 2 x M2.c}
rule via1.space 0.21 {V1.b - 2 x M2.c}
rule via1.m1_enclosure 0.005 {V1.c - M2.c}
rule via1.m1_enclosure_end 0.045 {V1.c1 - M2.c}
rule via1.m2_enclosure_end 0.045 {M2.c1 - M2.c}

# METAL 2
rule m2.width 0.20 M2.a
rule m2.space 0.21 M2.b
rule m2.area 0.144 M2.d

# N-WELL, the spacing depends on the nets of the two wells
rule nwell.width 0.62 NW.a
rule nwell.space_same_net 0.62 NW.b
rule nwell.space_other_net 1.8 NW.b1
rule nwell.pdiff_enclosure 0.31 NW.c
rule nwell.ndiff_space 0.31 NW.d
rule nwell.ntap_enclosure 0.24 NW.e
rule nwell.ptap_space 0.24 NW.f

# GDS LAYERS
# Activ is both diffusion and tap, a p tap being Activ in pSD outside NWell.
gds diff 1 0
gds tap 1 0
gds poly 5 0
gds nwell 31 0
gds pimplant 14 0
gds nimplant 7 0
gds contact 6 0
gds m1 8 0
gds via1 19 0
gds m2 10 0
gds m1_label 8 25
gds m1_pin 8 2
gds m2_label 10 25
gds m2_pin 10 2

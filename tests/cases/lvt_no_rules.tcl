# KIT
magicrc nokit/nokit.magicrc
supply 1.8

# DEVICES
device nmos nfet
device nmos_lvt nfet_lvt

# MAGIC LAYERS
layer nmos nmos
layer nmos_lvt nfetlvt

# LOW THRESHOLD IMPLANT, with lvt.gate_space_along_diff left out
rule lvt.gate_space 0.36 {lvtn.3a + lvtn.4b}

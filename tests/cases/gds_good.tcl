# KIT
magicrc nokit/nokit.magicrc
supply 1.8

# GDS LAYERS
gds diff 1 0
gds tap 1 0
gds poly 5 0
gds nwell 31 0
gds pimplant 14 0
gds m1 8 0  ;# metal 1 drawing
gds m1_label 8 25

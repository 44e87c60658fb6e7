# KIT
magicrc nokit/nokit.magicrc
supply 1.8

# GDS LAYERS
gds diff 65 20
gds tap 65 4.4

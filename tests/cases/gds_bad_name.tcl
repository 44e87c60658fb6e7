# KIT
magicrc nokit/nokit.magicrc
supply 1.8

# GDS LAYERS
gds Tap-1 65 44

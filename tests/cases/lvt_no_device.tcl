# KIT
magicrc nokit/nokit.magicrc
supply 1.8

# DEVICES
device nmos nfet

# MAGIC LAYERS
layer nmos nmos

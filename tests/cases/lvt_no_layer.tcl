# KIT
magicrc nokit/nokit.magicrc
supply 1.8

# DEVICES
device nmos nfet
device nmos_lvt nfet_lvt

# MAGIC LAYERS
layer nmos nmos

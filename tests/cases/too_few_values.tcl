# KIT
magicrc nokit/nokit.magicrc
supply 1.8

# RULES
rule grid 0.005

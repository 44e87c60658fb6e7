# KIT
magicrc nokit/nokit.magicrc

# RULES
rule grid 0.005 {x.1b manufacturing grid}

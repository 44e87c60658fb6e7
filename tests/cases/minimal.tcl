# KIT
magicrc nokit/nokit.magicrc
supply 1.8

# RULES
rule grid 0.005 {x.1b manufacturing grid}
rule diff.space 0.27 difftap.3

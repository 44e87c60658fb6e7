# KIT
magicrc nokit/nokit.magicrc
supply 1.8

spacing diff 0.27 difftap.3

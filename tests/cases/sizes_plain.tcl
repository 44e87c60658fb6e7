# Round sky130-like sizes for the sizing tests, apart from the pixel's own
# SENSE AND QUENCH
device m1 nmos 2.0 0.15
device m2 nmos 2.0 0.15
device m3 pmos 3.0 0.15
device m4 nmos 6.0 0.15 2
device m11 nmos 0.42 4.0

# STARVED INVERTER
device m5 pmos 3.0 3.0
device m6 pmos 0.42 0.15
device m7 nmos 0.42 1.0
device m8 pmos 3.0 3.0

# REGENERATIVE PULL-UP ON DLY
device m9 pmos 0.42 0.15
device m10 pmos 0.42 0.15
device m15 pmos 0.42 0.15

# RESET PULL-UP ON SENSE
device m12 pmos 1.0 0.15
device m13 pmos 1.0 0.15
device m14 pmos 1.0 0.15

# GATES
device inv1_p pmos 0.42 0.5
device inv1_n nmos 3.0 0.15
device inv2_p pmos 4.0 0.15 2
device inv2_n nmos 2.0 0.15
device inv3_p pmos 0.42 1.0
device inv3_n nmos 0.42 4.0
device nand1_p pmos 1.0 0.15
device nand1_n nmos 1.0 0.15

# VHOLD REPLICA IN THE BENCHES
replica 16

# SENSE AND QUENCH
device m1 nmos 0.5 0.26
device m2 nmos 0.5 0.13
device m3 pmos 2.0 0.13
device m4 nmos 6.0 0.13 2
device m11 nmos 0.30 1.0  ;# keeper of A at rest

# STARVED INVERTER
device m5 pmos 1.5 2.0
device m6 pmos 0.30 0.13
device m7 nmos 1.0 0.13
device m8 pmos 2.5 2.5

# REGENERATIVE PULL-UP ON DLY
device m9 pmos 4.0 0.13
device m10 pmos 4.0 0.13
device m15 pmos 0.30 0.13  ;# holds Z at VDD while DLY is low

# RESET PULL-UP ON SENSE
# On while DLYB or RSTN is low and A has fallen, so SENSE rises at the end of the dead time, or during an RSTN pulse,
# without a stronger Inv1 PMOS.
device m12 pmos 1.5 0.13
device m13 pmos 1.5 0.13
device m14 pmos 1.5 0.13

# GATES
device inv1_p pmos 0.30 0.13
device inv1_n nmos_lvt 5.0 0.13 2
device inv2_p pmos 1.5 0.13
device inv2_n nmos 0.75 0.13
device inv3_p pmos 0.6 0.13
device inv3_n nmos 0.30 1.0
device nand1_p pmos 1.5 0.13
device nand1_n nmos 3.0 0.13 2

# VHOLD REPLICA IN THE BENCHES
replica 16

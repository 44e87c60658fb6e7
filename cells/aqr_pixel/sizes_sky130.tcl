# SENSE AND QUENCH
device m1 nmos 1.0 0.3
device m2 nmos 1.0 0.15
device m3 pmos 3.0 0.15 2
device m4 nmos 6.0 0.15 4
device m11 nmos 0.42 0.7  ;# keeper of A at rest

# STARVED INVERTER
device m5 pmos 4.5 3.0
device m6 pmos 0.42 0.15
device m7 nmos 1.0 0.15
device m8 pmos 3.0 3.0

# REGENERATIVE PULL-UP ON DLY
device m9 pmos 2.0 0.15
device m10 pmos 1.0 0.15
device m15 pmos 0.42 0.15  ;# holds Z at VDD while DLY is low

# RESET PULL-UP ON SENSE
# On while DLYB or RSTN is low and A has fallen, so SENSE rises at the end of the dead time, or during an RSTN pulse,
# without a stronger Inv1 PMOS.
device m12 pmos 2.0 0.15
device m13 pmos 2.0 0.15
device m14 pmos 2.0 0.15

# GATES
device inv1_p pmos 0.42 0.5
device inv1_n nmos_lvt 14.0 0.15 8
device inv2_p pmos 3.5 0.16
device inv2_n nmos 0.5 0.15
device inv3_p pmos 1.0 0.15
device inv3_n nmos 0.42 0.5
device nand1_p pmos 1.0 0.15
device nand1_n nmos 6.0 0.15 2

# VHOLD REPLICA IN THE BENCHES
replica 16

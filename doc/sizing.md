# Sizing of the AQR pixel

The first sizes of the pixel start from Table I of Compact CMOS active quenching/recharge circuit for SPAD arrays (Section 2) and are moved to each kit by hand numbers. The numbers come from the kit's own devices, characterised at every corner of the locked limits, and from the SPAD macromodel. The schematic benches under Schematic benches hold the pixel netlists (cells/aqr_pixel/KIT.spice) to the specification and show where the hand numbers fall short.

## SPAD macromodel

The SPAD is the subcircuit spad in models/spad_sky130.spice and models/spad_sg13g2.spice, with the pins anode and cathode. The bench drives the cathode at spad_breakdown + ve.

| Part | Value | Source |
|---|---|---|
| Breakdown V_BD | 10.3 V | Compact CMOS active quenching/recharge circuit for SPAD arrays, Table II |
| Series resistance R_S | 1 kohm | a small thin-junction diode has from a few hundred ohms to several kilohms (Avalanche photodiodes and quenching circuits for single-photon detection, section on passive quenching circuits) |
| Latch current | 100 uA | Compact CMOS active quenching/recharge circuit for SPAD arrays, Section 4 |
| Junction | kit diode of a 12 um circle, 113.1 um2 and 37.7 um | sky130_fd_pr__diode_pd2nw_05v5, dpantenna |
| Coupling and return | 100 pF to the anode, 1 Mohm to a copy of V(anode) | |
| Trigger | parameter trigger, the 50 % point of a 10 ps edge held for 20 ps; period repeats it | |

The latch control is smooth. A tanh of the trigger closes the switch, and a tanh of the branch current above 100 uA holds it only while the switch is already closed. The product gives the hysteresis, and an RC of 2 ps on the control keeps the edges clean. The operating point therefore starts open. The switch conducts only while the junction is above breakdown, since a tanh of the excess v(avalanche_top, anode) gates it, fully on from 40 mV and under 1e-4 at 0 V.

The model tests (tests/spad.test, run by make test on 2026-12-23) gave these figures at Ve = 0.9 V, with Ve = 1.0 V in brackets. Leakage is the kit diode's current at its operating bias, and step the largest current into the anode from 1 ns to 300 ns after it steps to VDD.

| Corner | sky130 C sim / hand, fF | SG13G2 C sim / hand, fF | sky130 leakage, nA | SG13G2 leakage, nA | sky130 step, nA | SG13G2 step, nA |
|---|---|---|---|---|---|---|
| tt | 32.42 / 32.43 | 38.30 / 38.29 | 0.011 (0.011) | 40.8 (54.1) | 0.6 (0.6) | 39.5 (52.5) |
| slow_cold | 34.07 / 34.08 | 37.92 / 37.92 | 0.029 (0.47) | 24.1 (33.8) | 0.55 (0.1) | 23.2 (32.7) |
| slow_hot | 34.63 / 34.61 | 38.46 / 38.44 | 5.1 (31) | 70.3 (88.3) | 4.5 (30.2) | 66.3 (83.4) |
| fast_cold | 29.82 / 29.83 | 37.92 / 37.92 | 0.011 (0.011) | 24.1 (33.8) | 0.61 (0.6) | 23.4 (33) |
| fast_hot | 30.27 / 30.28 | 38.46 / 38.44 | 0.031 (0.031) | 70.3 (88.3) | 0.62 (0.61) | 68 (85.4) |

The peak current is 0.8991 mA at Ve = 0.9 V, which is Ve over R_S plus the 1 ohm of the closed switch. A current of 102 uA stays latched and one of 98 uA opens at every corner. The anode rests within 3.2 mV of VSS under M1 and M2, and the DC current into a held anode is 4 fA, the off conductance of the switch. With the anode held at VDD, a trigger left at most 1.08 fA in the branch on sky130 and 0.42 fA on SG13G2 (test spad-dead, make test on 2026-12-23), against a limit of 1 uA.

Two figures differ from the plan. The SG13G2 junction is 38.3 fF at tt, not 54 fF, and the hand sum of the dparea card alone gives 37.4 fF. The SG13G2 diode leaks 40.8 nA at 27 C and 70.3 nA at 80 C at 11.2 V, not 65 nA and 113 nA, because 24 to 70 mV of the bias drops across the return. That leakage also sets the one miss of the model. When the anode steps to VDD, the leakage falls and the change flows into the anode through the coupling capacitor for times far below its 100 us with the return, so 23 to 86 nA reach the anode where 10 nA is the limit. The sky130 diode of the combined models has a soft breakdown too, 30 nA at slow_hot and Ve = 1.0 V, which misses the same test there. The return goes to a copy of V(A), so this is the kit diode's own current, and a return to VSS would give 1.2 to 2 uA. Its effect in the pixel is a load of under 0.1 uA on node A while A is held at VDD. The eleven cases are listed in tests/misses.

An anode driven by an ideal source rang on the coupling capacitor under the trapezoidal rule when it was 1 nF. The step test uses Gear integration for that reason. Through 1 kohm of source resistance the ringing stayed near 1 nA.

The coupling capacitor was 1 nF until the benches paced their steps over the edges (Time steps of the benches). With steps under a picosecond, its conductance left the matrix ill-conditioned, and paced runs stopped with a timestep too small: four sky130 recharge runs, one sky130 energy run, the sky130 deadtime run at fast_hot and Ve 1.0 V and the SG13G2 deadtime run at slow_cold and Ve 0.9 V. With 100 pF, over 2500 times the junction, the same decks ran through, and where the same case had gone through at 1 nF with another pace, the figures agreed within 0.1 %.

## Device figures

The device tables sizing/devices_sky130.tcl and sizing/devices_sg13g2.tcl are generated by sizing/characterise.tcl (make characterise, last run on 2026-12-24 for sky130 and 2026-12-23 for SG13G2) from the size tables, one deck per corner. The figures below are from that run. A test holds each table to its size table, so a size change needs make characterise and then make sizing.

What the figures change:
- The sky130 pfet_01v8 of M5 (4.5/3.0) has |Vth| = 1.00 V at tt and 1.08 V at slow_cold. With VHOLD at VSS M5 has only 0.54 V of overdrive at slow_cold, so M5 is drawn with W/L = 1.5 to keep dead_time_min well under 10 ns there.
- The sky130 nfet_01v8 carries only 8 uA/um at Vgs = 0.8 V at slow_cold. With R_S of 1 kohm the avalanche alone lifts node A to Ve - 100 uA x R_S = 0.8 V before the latch opens, so a standard Inv1 pulled SENSE down too slowly for M3 to take over, and the voltage definition of quench reached 580 to 900 ps at slow_cold in the first schematic. Inv1's NMOS is therefore the low-threshold nfet_01v8_lvt (29 uA/um there), 14 um wide, with a weak PMOS (0.42/0.5): its trip is 0.51 V at tt and 0.52 V at slow_cold. It was 10 um wide until the SPAD's series resistance was taken up to 2 kohm (SPAD series resistance, below). The kit tables name it nmos_lvt, which is sg13_lv_nmos on SG13G2, whose trip is 0.47 V on a 1.2 V supply.
- The sky130 PMOS capacitor M8 falls from 68 fF at 0 V to 35 fF at VDD/2, because its |Vgs| drops below threshold as DLY rises. The refined model integrates over the measured curve. The SG13G2 capacitor stays between 66 and 77 fF.
- The fitted sky130 mu Cox of M5 is 62 uA/V2 at tt. A first characterisation of a 1.5/3.0 M5 on the kit's binned models gave 61 uA/V2, 0.76 of u0 Cox = 79.9 uA/V2 of its bin (toxe 4.23 nm), which mobility degradation accounts for, with the binned vth0 of 1.034 V against 0.966 V from the fit.
- The fitted SG13G2 mu Cox of M5 is 80 uA/V2, 0.27 of uo Cox from the card, so the card alone cannot rule out a factor of 2 there. For a first M5 of 1.0/2.0 the fit reproduced the simulated current within 1 % at |Vgs| = 0.62 V, PSP's own threshold there was 0.345 V against 0.324 V from the fit, and the measured inversion capacitance of 12.2 fF/um2 gave a hole mobility of 68 cm2/Vs. The difference from the card is the PSP mobility reduction.
- signoff and these tables use the kit's combined sky130 models (libs.tech/combined). In that set the p+/n-well diode carries a series resistance of far below an ohm, which left the 1 Mohm junction node singular, so the SPAD model passes rs_int = 0 as the kit's own ESD diodes do.

## Choices

- M4 is 6.0 um on both kits, above ten times the narrowest contacted width (4.2 and 3.0 um), so the m4_tenth fault is a legal device. The same width holds a photon during the reset pulse below the Inv1 trip.
- M3 is 3 um on sky130 and 2 um on SG13G2, so M4 wins the fight during recharge by a factor of three or more.
- M1 (1.0/0.3 on sky130, 0.5/0.26 on SG13G2) and M2 are drawn small, because they only hold node A at rest and every femtofarad of their gate and drain slows the quench.
- The diode M1 cannot hold node A at VSS: it sinks almost nothing below its threshold, while M3 leaks 0.55 nA at tt and 113 nA at fast_hot into A on sky130. Without more, A drifted to 0.2 to 0.44 V at rest, and at fast_hot the pixel fired on its own every 250 ns. A keeper M11 (NMOS, 0.42/0.7 on sky130 and 0.30/1.0 on SG13G2, gate on SENSE) from A to VSS holds A within 5 mV of VSS over 20 us at fast_hot. On sky130 it went from 0.42/1.0 to 0.42/0.7 in issue 27, which took gate off SENSE. It takes about 3 % of the avalanche current while SENSE is still high, which adds 20 to 30 ps to the quench at slow_cold. A longer keeper (L = 4 um) put 13 fF more on SENSE and lengthened the dead time at VSS by 0.5 ns.
- DLY rises slowly through M5 and M6. Once Inv3 starts to switch, a regenerative pull-up snaps DLY to VDD: M10, gated by SENSE, from VDD in series with M9, gated by DLYB, to DLY. M10 opens as soon as SENSE rises, so M7 discharges DLY without a fight. M9 sits at DLY, so the node Z between them charges from VDD during the ramp while M9 keeps it off DLY. Z still follows DLY down through M9 at the end of the dead time, so M15 (PMOS, gate on DLY, 0.42/0.15 on sky130 and 0.30/0.13 on SG13G2) returns Z to VDD once DLY is low. Without M15 the extracted sky130 pixel gave every later event at I_30 0.34 to 0.44 ns less than the first, through 1.1 fF of wiring between Z and DLY (design review, L20). With M9 and M10 at 0.42 um the snap took several nanoseconds at I_HOLD_MIN and slow_cold, RESET crossed VDD/2 with M4 barely on, and recharge reached 610 to 760 ps on SG13G2. On SG13G2 they are 4 um each. On sky130 M9 is 2 um and M10 1 um, because M10's gate loads SENSE (SPAD series resistance, below); the slower snap lengthens recharge at slow_cold and Ve 0.9 V from 307 ps at 4 um to 367 ps, and 1 um gave 450 ps (recharge bench before the bias currents were set again).
- Inv3's NMOS is long-channel, which holds its crowbar during the slow ramp for a 300 ns event (the crowbar condition below): 0.42/0.5 on sky130 and 0.30/1.0 on SG13G2. Its PMOS is 1.0/0.15 on sky130, so DLYB rises in about 0.35 ns at slow_cold and the reset pulse ends sooner (design review, L24); both devices were 0.42/0.5 before. On SG13G2 the PMOS is 0.6/0.13: with 1.0/0.13 and an NMOS of 0.30/0.5 the crowbar by hand came to 0.85 pJ at tt against the 0.6 pJ of the condition, and these sizes give 0.57 pJ, with the reset pulse at most 1.05 ns on the schematic. At 0.42/1 the extracted pixel at slow_cold took 3.2 ns from DLY falling to DLYB rising, so RESET fell 12.1 ns after the trigger with VHOLD at VSS, past the 12 ns window of the modes bench's first event (Pixel layout, Design changes on the extracted netlist). A longer Inv3 NMOS (0.42/4) slowed DLYB and RESET.
- Inv2 drives the 100 fF on OUT, whose rise is the time stamp of the event. On sky130 its PMOS is 3.5/0.16 and its NMOS 0.5/0.15, on SG13G2 1.5 and 0.75 um. The sky130 PMOS went from 2 to 1 um when the series resistance was taken up to 2 kohm, and then to 3.5 um for quench_time_detect (Quench over the series resistance, below). Its length of 0.16 um cuts its off current at fast_hot by about 100 nA against 0.15 um.
- M7 discharges DLY once SENSE rises. It is 1.0/0.15 on sky130 and 1.0/0.13 on SG13G2, so DLY falls past the Inv3 trip in about 0.4 ns at slow_cold at the end of the dead time (design review, L24).
- A reset pull-up on SENSE (M13, gated by A, from VDD to U, and M12, gated by DLYB, and M14, gated by RSTN, from U to SENSE; 2.0/0.15 each on sky130 and 1.5/0.13 on SG13G2) returns SENSE at the end of the dead time, or during an RSTN pulse, once A has fallen. Inv1's PMOS stays weak, so the trip that detects an avalanche stays low (Pixel layout, Design changes on the extracted netlist). At rest DLYB and RSTN hold M12 and M14 off, and M13 sits at VDD so that its channel does not couple A to SENSE while A rises. With M14 an RSTN pulse of 0.9 ns re-arms the extracted sky130 pixel in its dead time at every corner, and the datasheet states 1.5 ns.
- Nand1's NMOS is 6.0/0.15 on sky130 and 3.0/0.13 on SG13G2, each in two fingers, with RSTN's device at RESET, so RESET falls within about 50 ps of RSTN rising during an avalanche.
- M8 is a PMOS capacitor with its gate on DLY and its source, drain and well at VDD.
- The VHOLD replica in the benches is 16 copies of M5, so its own mismatch adds a sixteenth of M5's variance.

## SPAD series resistance

The cited R_S of a small SPAD spans a few hundred ohms to several kilohms (Avalanche photodiodes and quenching circuits for single-photon detection, section on passive quenching circuits), and the model takes 1 kohm. The own rows quench_time_rs and recharge_time_rs hold quench_time and recharge_time at R_S of 0.5 and 2 kohm, both Ve and every corner.

The avalanche current (Ve - V_A) / R_S charges node A, and the SPAD quenches by itself once that current falls to the latch current. Without the loop, A therefore stops at V_stop = Ve - I_LATCH R_S, 0.70 V at 2 kohm and Ve 0.9 V, and then falls back through the keeper M11 and the M1 and M2 sink. The loop fires only if Inv1 has brought SENSE low enough for M3 to conduct before A reaches V_stop. With the sizes chosen at 1 kohm (Inv1 NMOS 10 um), the sky130 pixel at slow_cold and Ve 0.9 V fired at 1.75 kohm and not at 2 kohm.

Inv1's static trip is not the level that counts. While A rises, it lifts SENSE above VDD through the gate-drain overlap of Inv1, and just above its trip Inv1 sinks little more than its PMOS sources. A probe of the quench bench (sky130, slow_cold, Ve 0.9 V, VDD 1.62 V, run on 2026-12-23 with the sizes below) gave:

| R_S | A passes the 0.52 V trip | Latch opens | A then | SENSE then | Lowest SENSE | Fires |
|---|---|---|---|---|---|---|
| 2.25 kohm | 10.119 ns | 10.243 ns | 0.675 V | 1.48 V | 0 V | yes |
| 2.375 kohm | 10.126 ns | 10.242 ns | 0.662 V | 1.56 V | 1.10 V | no |

SENSE peaked at 1.79 V and had fallen only to 1.48 V in the 124 ps between A passing the trip and the latch opening. The hand condition is therefore

    V_eff < Ve - I_LATCH R_S,   so   R_S,max = (Ve - V_eff) / I_LATCH,

with V_eff the level of A at which Inv1 brings SENSE below VDD - |Vth(M3)| before the keeper pulls A back. The probe puts V_eff near 0.67 V on sky130 at slow_cold, 0.15 V above the static trip, and R_S,max = (0.9 - 0.67) V / 100 uA = 2.3 kohm. With the static trip of 0.52 V the same condition gives 3.8 kohm, 1.7 times the sweep below; V_eff is read off the probe, not predicted by hand. On SG13G2 the sweep puts V_eff between 0.625 and 0.64 V at slow_cold (VDD 1.08 V), 0.18 V above its static trip of 0.45 V.

V_eff falls with a wider Inv1 NMOS, which sinks more at a given A, and with less gate on SENSE, which both loads Inv1 and takes the lift. On sky130 Inv1's NMOS went from 10 to 14 um, M9 and M10 from 4 to 2 um, Inv2 from 2 and 1 um to 1 and 0.5 um, and M7 from 0.42/1 to 0.42/0.5. On SG13G2 Inv1's NMOS went from 3 to 5 um. The search ran the quench bench at sky130 slow_cold and Ve 0.9 V (2026-12-23, SPAD coupling then 1 nF):

| sky130 change from the sizes at 1 kohm | Fires at | Fails at | Recharge at 1 kohm, slow_cold, Ve 0.9 |
|---|---|---|---|
| none | 1.75 kohm | 2 kohm | not run |
| Inv1 NMOS 14 um | 2 kohm | 2.25 kohm | 306 ps |
| Inv1 NMOS 14 um, Inv2 and M7 as above | 2 kohm | 2.25 kohm | 307 ps |
| the same, M9 and M10 2 um (taken) | 2.25 kohm | 2.375 kohm | 367 ps |
| the same, M9 and M10 1 um | 2.25 kohm | 2.3 kohm | 450 ps |
| the 1 um set, M1 0.42/1, M2 0.42 um, M11 0.42/2 | 2.3 kohm | 2.375 kohm | not run |
| that set with Inv1 NMOS 20 um | 2.375 kohm | 2.45 kohm | not run |

The weaker sink and keeper gained at most 125 ohm and weaken the hold of A at rest, so they were not taken. A low-threshold M3 (pfet_01v8_lvt) was tried in an earlier search and reached 2.375 to 2.5 kohm, but it needs a device type that the library cannot draw, so it was not taken either.

Above the firing limit the quench is the RC charge of node A to the latch point, t = R_S C_A ln(Ve / (I_LATCH R_S)) from A at VSS, so a wider Inv1, which adds to C_A, lengthens quench_time_rs at 2 kohm. At sky130 slow_cold (C_A 73.9 fF by hand) this gives 222 ps at Ve 0.9 V and 238 ps at Ve 1.0 V, against 243 and 263 ps in the bench (ratios 1.09 and 1.11); on SG13G2 (68.4 fF) 206 and 220 ps against 239 and 229 ps (1.16 and 1.04). The bench is longer because the sink and the keeper take part of the current until SENSE falls.

The sweep of R_S ran the quench bench at every corner and both Ve, with `signoff sim signoff/aqr_KIT.toml quench --schematic --at ve=0.9,1.0 --at spad_series=...` on 2026-12-23 with the sizes and model as committed:

| R_S, kohm | sky130 worst quench_ps | sky130 fails at | SG13G2 worst quench_ps | SG13G2 fails at |
|---|---|---|---|---|
| 2.0 | 263, slow_cold, Ve 1.0 | | 239.1, slow_cold, Ve 0.9 | |
| 2.125 | 273.1, slow_cold, Ve 1.0 | | 241.2, slow_cold, Ve 0.9 | |
| 2.25 | 281.2, slow_cold, Ve 1.0 | | 245.1, slow_cold, Ve 1.0 | |
| 2.375 | no event | slow_cold, Ve 0.9 | 251.2, slow_cold, Ve 1.0 | |
| 2.5 | no event | slow_cold, Ve 0.9 | 258.2, slow_cold, Ve 1.0 | |
| 2.625 | no event | slow_cold, Ve 0.9 | 263.3, fast_cold, Ve 0.9 | |
| 2.75 | no event | slow_cold, Ve 0.9 | no event | slow_cold, Ve 0.9 |
| 3.0 | no event | slow_cold and slow_hot, Ve 0.9 | no event | slow_cold, Ve 0.9 |

The largest R_S that fires at every corner and both Ve is 2.25 kohm on sky130 and 2.625 kohm on SG13G2, 12.5 % and 31 % above the 2 kohm of the rows. Before the change, and with the coupling at 1 nF, SG13G2 fired to 2.125 kohm and not at 2.25 kohm. The quench at 2.25 kohm on sky130, 281 ps, is still under the 300 ps of quench_time. Recharge hardly depends on R_S, since the avalanche is over when RESET rises: the worst recharge_time_rs is within 0.1 ps of the worst recharge_time on both kits (Schematic benches).

## Quench over the series resistance

The own rows quench_agreement_rs and quench_time_detect (Design review, Review of the circuit as built) hold the current and voltage definitions of the quench within 50 % of each other at R_S of 0.5 and 2 kohm, and the delay from the trigger to OUT rising through VDD/2 (detect_ps) within 1 ns at 0.5, 1 and 2 kohm, at both Ve and every corner. OUT's rise is the time stamp of a time-of-flight pixel, and the 1 ns is our own limit, which the datasheet will state. tools/quench_raw.tcl measures the same edge again from each run's raw file, and the own row quench_time_detect_raw holds the two within 1 ps.

At 2 kohm and Ve 0.9 V the latch opens at 100 uA with A at Ve - I_LATCH R_S = 0.70 V, so quench_ps ends about 240 ps after the trigger at any R_S near 2 kohm. The rest of the swing is the loop's. At slow_cold Inv1's LVT NMOS (14 um) sinks 3.7 uA at a gate voltage of 0.55 V, 42 uA at 0.65 V and 118 uA at 0.70 V, so SENSE falls slowly, and as it falls the charge through Inv1's gate-drain overlap pulls A back to about 0.65 V. M3 then lifts A late and slowly, and OUT follows SENSE. The figures at the two outer corners, from `signoff sim signoff/aqr_KIT.toml quench --schematic --corner C --at ve=0.9,1.0 --at spad_series=500,1000,2000` on 2026-12-24 with the sizes as committed:

| Kit | Corner | R_S, kohm | agree_pct, Ve 0.9 | agree_pct, Ve 1.0 | detect_ps, Ve 0.9 | detect_ps, Ve 1.0 |
|---|---|---|---|---|---|---|
| sky130 | slow_cold | 0.5 | 4.4 | 1.6 | 381 | 352 |
| sky130 | slow_cold | 1 | 5.0 | 0.3 | 458 | 412 |
| sky130 | slow_cold | 2 | 65.7 | 12.8 | 919 | 531 |
| sky130 | fast_hot | 0.5 | 0.9 | 0.9 | 201 | 191 |
| sky130 | fast_hot | 1 | 0.0 | 0.2 | 242 | 227 |
| sky130 | fast_hot | 2 | 8.6 | 6.2 | 318 | 292 |
| SG13G2 | slow_cold | 0.5 | 6.2 | 4.9 | 439 | 411 |
| SG13G2 | slow_cold | 1 | 7.9 | 0.3 | 502 | 462 |
| SG13G2 | slow_cold | 2 | 33.0 | 15.8 | 649 | 556 |
| SG13G2 | fast_hot | 0.5 | 3.4 | 3.3 | 218 | 205 |
| SG13G2 | fast_hot | 1 | 0.4 | 0.6 | 258 | 239 |
| SG13G2 | fast_hot | 2 | 8.7 | 5.6 | 333 | 303 |

Both rows are worst at slow_cold on both kits (margin table below). SG13G2 meets both rows. sky130 meets quench_time_detect and misses quench_agreement_rs at slow_cold, 2 kohm and Ve 0.9 V only. Runs at slow_cold in steps of 125 ohm (1.625 to 1.875 kohm on sky130, 2.125 to 2.375 kohm on SG13G2) put the largest R_S at which agreement holds at both Ve at 1.75 kohm on sky130 (45.8 %, and 55.1 % at 1.875 kohm) and 2.25 kohm on SG13G2 (48.6 %, and 57.2 % at 2.375 kohm). The datasheet will state these as the largest R_S served.

### Size trials for agreement

The trials ran the quench bench at sky130 slow_cold and 2 kohm on the committed sizes with one change each (`signoff sim` as above, 2026-12-24). quench_time_rs at Ve 1.0 V is 265 ps against at most 300 ps before any change.

| Change | quench_ps, Ve 0.9 | quench_v_ps, Ve 0.9 | agree_pct, Ve 0.9 | quench_ps, Ve 1.0 |
|---|---|---|---|---|
| none | 241 | 704 | 65.7 | 265 |
| Inv1 NMOS 20 um | 279 | 559 | 50.1 | 291 |
| Inv1 NMOS 22 um | 293 | 541 | 45.9 | 301 |
| Inv1 NMOS 24 um | 305 | 531 | 42.6 | 311 |
| Inv1 NMOS 20 um, M7 0.42/0.15, M2 0.42 um | 282 | 527 | 46.6 | 289 |
| Inv1 NMOS 18 um, M11 0.42/0.5 | 305 | 571 | 46.5 | 299 |
| Inv1 NMOS 16 um, M7 0.42/0.15, M2 0.42 um, M9 and M10 1 um | 257 | 560 | 54.1 | 271 |
| M7 0.42/0.15, M2 0.42 um, M9 and M10 1 um | 245 | 605 | 59.5 | 261 |
| M11 0.42/0.5 | 281 | 631 | 55.5 | 280 |
| M1 1.0/1.0 | 247 | 691 | 64.2 | 269 |
| M2 0.42 um | 241 | 681 | 64.6 | 263 |
| M3 2 um | 239 | 734 | 67.4 | 263 |
| M3 4.5 um | 243 | 716 | 66.0 | 267 |
| Inv1 PMOS 0.42/1.0 | 249 | 708 | 64.9 | 271 |
| Inv2 NMOS 0.42 um | 241 | 701 | 65.6 | 265 |
| M7 0.42/0.15 | 242 | 662 | 63.4 | 263 |
| M9 and M10 1 um | 241 | 689 | 65.0 | 264 |

Every trial that brings the agreement to 50 % does it by lengthening the current quench, with a wider Inv1 adding to C_A or a stronger keeper taking part of the avalanche current, and takes quench_time_rs from 265 ps to between 289 and 311 ps. M9 and M10 at 1 um also lengthen recharge from 367 to 450 ps (SPAD series resistance, above). No trial was taken, and the row stays pending with 65.7 %. An earlier set of fifteen trials on the sizes before Inv2 was widened gave the same picture, at best 58.1 % without a longer quench_ps (M7 at 0.42/0.15).

A low-threshold M3 (pfet_01v8_lvt, 5/0.35) with M7 at 0.42/0.15 and M2 at 0.42 um met every row on the schematic at every corner in a spec run of 2026-12-24, with quench_agreement_rs at 48.4 %. It changes a device type, which the library cannot draw yet, and costs margin elsewhere: recharge_time from 367 to 416 ps, dead_time_min from 7.50 to 8.28 ns, energy per event from 2.02 to 3.12 pJ, and 1102 nA at rest at fast_hot against 278 nA. It was not taken.

### Inv2 for quench_time_detect

With Inv2's PMOS at 1 um, sky130 missed quench_time_detect at both slow corners, 1413 ps at slow_cold, 2 kohm and Ve 0.9 V, because OUT rose slowly through 1 um into 100 fF. The PMOS trials, with the NMOS at 0.5/0.15 (`signoff sim`, 2026-12-24, detect_ps and agree_pct at slow_cold, 2 kohm and Ve 0.9 V, static_current at fast_hot, dead_time_min at slow_cold and Ve 1.0 V):

| Inv2 PMOS, um | detect_ps | agree_pct | static_current, nA | dead_time_min, ns |
|---|---|---|---|---|
| 1.0/0.15, before | 1413 | 61.2 | 301.6 | 6.58 |
| 3.0/0.16 | 951 | 65.2 | 279.0 | 7.39 |
| 3.5/0.15 | 888 | 65.7 | 375.9 | 7.50 |
| 3.5/0.16, taken | 919 | 65.7 | 278.5 | 7.50 |
| 3.5/0.17 | 947 | 65.8 | 261.9 | 7.49 |
| 3.5/0.18 | 979 | 65.8 | 258.4 | 7.48 |
| 4.0/0.18 | 970 | 67.5 | 258.2 | 7.59 |
| 4.5/0.18 | 964 | 68.6 | 258.1 | 7.69 |
| 3.5/0.25 | 1189 | 67.9 | 257.8 | 7.44 |
| 4.5/0.25 | 1125 | 69.3 | 257.8 | 7.71 |

A wider PMOS puts more gate on SENSE, which slows the loop at 2 kohm, so the latency stops falling near 3.5 um. Earlier trials with a wider NMOS as well gave 1048 ps at 2/1 um, 942 ps at 3/1 um (372 nA at rest) and 923 ps at 4/1 um, and a three-stage buffer of 0.84/0.42, 2/1 and 6/3 um gave 847 ps with 512 nA at rest. 3.5/0.16 was taken, with 8 % of margin on quench_time_detect. Against the sizes before it (the margin table of the run on 2026-12-23), it costs 2 ps on quench_time and quench_time_rs, 0.14 pJ of energy per event at fast_hot and 4.5 points of agreement at 2 kohm, and it lengthens dead_time_min from 6.58 to 7.50 ns. The dead time is counted from OUT's rise, which comes 0.58 ns sooner at slow_cold, 1 kohm and Ve 0.9 V (detect_ps from 1034 to 458 ps). At tt with VHOLD at VSS, OUT rises 0.39 ns sooner and falls 0.22 ns later, as SENSE returns slowly through Inv1's weak PMOS to the higher trip of the wider Inv2, and the dead time grows from 4.10 to 4.70 ns. The stretch row dead_time_5ns moves further from its 5 ns by the same amount, and static_current falls from 301.6 to 278.5 nA. SG13G2 meets quench_time_detect with 35 % of margin and keeps its single Inv2 of 1.5 um. A buffer there would raise its static current from 47.1 to 49.0 nA against the 50 nA of the stretch row.

## Hand models

Equation (3) is used as published, with C_M8 at VDD/2. It treats M5 as a resistor in triode, so it underestimates the charge time by a factor of two to six on these kits, most where the overdrive is large.

The refined model integrates C(V)/I(V) for DLY from VSS to the Inv3 trip. C(V) is the measured M8 curve plus the Inv3 gates, the drains of M6, M7 and M10 and 2 fF of wiring. I(V) is M5 in saturation with channel-length modulation, or in triode once its drop falls below the overdrive, with the drop of M6 taken off. Through the replica, M5 carries a sixteenth of I_HOLD, scaled by channel-length modulation. Three Inv1 delays and the recharge time are added for Inv3, Nand1, RESET and the return of SENSE.

Node A is the SPAD junction, the gate and drain of M1, the drains of M3, M4 and M11, the Inv1 gates, the gate of M13 of the reset pull-up on SENSE, and 5 fF of wiring. Quench is charge over current: the avalanche charges node A until its current falls to the latch current, with the M1 and M2 sink until Inv1 trips and M3's current once the Inv1 delay has passed. Recharge is M4 against M3 down to the Inv1 trip, one Inv1 delay, then M4 alone down to a tenth of the swing.

The three conditions are checked by sizing/sizing.tcl and printed below: M4 at least ten times the narrowest contacted width, (I_M3 + Ve / R_S) times the on-resistance of M4 below the Inv1 trip at slow_cold and Ve = 1.0 V, and the Inv3 and Nand1 crowbar at most 0.6 pJ at tt for a 300 ns event. The Nand1 share takes its greatest supply current over the time DLYB takes to fall through Inv3's NMOS.

## Hand numbers, sky130

<!-- sizing sky130: made by tclsh sizing/report.tcl sky130 --write -->

Sizes of sky130 (um), from cells/aqr_pixel/sizes_sky130.tcl, with sky130's VHOLD replica of 16 copies of M5:

| Device | Type | W | L | Fingers |
|---|---|---|---|---|
| m1 | nmos | 1.0 | 0.3 | 1 |
| m2 | nmos | 1.0 | 0.15 | 1 |
| m3 | pmos | 3.0 | 0.15 | 1 |
| m4 | nmos | 6.0 | 0.15 | 2 |
| m11 | nmos | 0.42 | 0.7 | 1 |
| m5 | pmos | 4.5 | 3.0 | 1 |
| m6 | pmos | 0.42 | 0.15 | 1 |
| m7 | nmos | 1.0 | 0.15 | 1 |
| m8 | pmos | 3.0 | 3.0 | 1 |
| m9 | pmos | 2.0 | 0.15 | 1 |
| m10 | pmos | 1.0 | 0.15 | 1 |
| m15 | pmos | 0.42 | 0.15 | 1 |
| m12 | pmos | 2.0 | 0.15 | 1 |
| m13 | pmos | 2.0 | 0.15 | 1 |
| m14 | pmos | 2.0 | 0.15 | 1 |
| inv1_p | pmos | 0.42 | 0.5 | 1 |
| inv1_n | nmos_lvt | 14.0 | 0.15 | 2 |
| inv2_p | pmos | 3.5 | 0.16 | 1 |
| inv2_n | nmos | 0.5 | 0.15 | 1 |
| inv3_p | pmos | 1.0 | 0.15 | 1 |
| inv3_n | nmos | 0.42 | 0.5 | 1 |
| nand1_p | pmos | 1.0 | 0.15 | 1 |
| nand1_n | nmos | 6.0 | 0.15 | 2 |

Node A capacitance at tt (fF), from `tclsh sizing/report.tcl sky130`:

| Part | fF |
|---|---|
| spad | 32.4 |
| wiring | 5.0 |
| m1 | 3.6 |
| m3 | 1.5 |
| m4 | 4.3 |
| m11 | 0.3 |
| inv1 | 25.2 |
| m13 | 2.6 |
| total | 74.8 |

Bias currents into the replica at tt by the refined model, from `tclsh sizing/report.tcl sky130`:

| Setting | Dead time, ns | I_HOLD, uA | VHOLD, V |
|---|---|---|---|
| I_30 | 30 | 31.882 | 0.589 |
| I_40 | 40 | 23.890 | 0.617 |
| I_300 | 300 | 3.176 | 0.766 |
| I_HOLD_MIN | 600 | 1.587 | 0.806 |

Hand figures at every corner, with the tt bias currents, from `tclsh sizing/report.tcl sky130`:

| Corner | C_A, fF | Quench at Ve 0.9, ps | Quench at Ve 1.0, ps | Recharge, ps | Dead time at VSS, ns | Dead time at I_30, ns | Dead time at I_HOLD_MIN, ns |
|---|---|---|---|---|---|---|---|
| tt | 74.8 | 95 | 93 | 61 | 2.09 | 30.0 | 600 |
| slow_cold | 76.4 | 109 | 109 | 71 | 2.96 | 22.9 | 456 |
| slow_hot | 77.5 | 104 | 105 | 87 | 2.94 | 26.2 | 523 |
| fast_cold | 71.9 | 85 | 82 | 45 | 1.52 | 34.5 | 691 |
| fast_hot | 72.8 | 81 | 80 | 54 | 1.77 | 37.6 | 753 |

Dead time against VHOLD at tt, equation (3) as published and the refined model (strong inversion only), from `tclsh sizing/report.tcl sky130`:

| VHOLD, V | Overdrive of M5, V | Equation (3), ns | Refined, ns |
|---|---|---|---|
| 0.000 | 0.797 | 0.33 | 2.09 |
| 0.101 | 0.697 | 0.38 | 2.71 |
| 0.202 | 0.596 | 0.44 | 3.67 |
| 0.302 | 0.495 | 0.53 | 5.28 |
| 0.403 | 0.394 | 0.67 | 8.28 |
| 0.504 | 0.293 | 0.9 | 14.87 |
| 0.605 | 0.193 | 1.37 | 34.39 |
| 0.706 | 0.092 | 2.86 | weak inversion |
| 0.806 | -0.009 | off | weak inversion |

Dead time against the bias current at tt, from `tclsh sizing/report.tcl sky130`:

| I_HOLD, uA | VHOLD, V | Equation (3), ns | Refined, ns |
|---|---|---|---|
| 1.0 | 0.833 | below threshold | 952.11 |
| 2.0 | 0.793 | 57.77 | 476.24 |
| 5.0 | 0.737 | 4.38 | 190.63 |
| 10.0 | 0.691 | 2.46 | 95.39 |
| 20.0 | 0.634 | 1.61 | 47.76 |
| 50.0 | 0.535 | 1.00 | 19.17 |
| 100.0 | 0.430 | 0.72 | 9.63 |

Conditions, from `tclsh sizing/report.tcl sky130`:

| Condition | Value | Limit | Result |
|---|---|---|---|
| M4 width, um | 6.0 | at least 4.20 | met |
| (I_M3 + Ve / R_S) R_on(M4) at slow_cold, Ve 1.0, V | 0.197 | below the Inv1 trip, 0.516 | met |
| Inv3 and Nand1 crowbar at tt, 300 ns, pJ | 0.502 | at most 0.6 | met |

<!-- end of sizing sky130 -->

## Hand numbers, SG13G2

<!-- sizing sg13g2: made by tclsh sizing/report.tcl sg13g2 --write -->

Sizes of SG13G2 (um), from cells/aqr_pixel/sizes_sg13g2.tcl, with sg13g2's VHOLD replica of 16 copies of M5:

| Device | Type | W | L | Fingers |
|---|---|---|---|---|
| m1 | nmos | 0.5 | 0.26 | 1 |
| m2 | nmos | 0.5 | 0.13 | 1 |
| m3 | pmos | 2.0 | 0.13 | 1 |
| m4 | nmos | 6.0 | 0.13 | 2 |
| m11 | nmos | 0.30 | 1.0 | 1 |
| m5 | pmos | 1.5 | 2.0 | 1 |
| m6 | pmos | 0.30 | 0.13 | 1 |
| m7 | nmos | 1.0 | 0.13 | 1 |
| m8 | pmos | 2.5 | 2.5 | 1 |
| m9 | pmos | 4.0 | 0.13 | 1 |
| m10 | pmos | 4.0 | 0.13 | 1 |
| m15 | pmos | 0.30 | 0.13 | 1 |
| m12 | pmos | 1.5 | 0.13 | 1 |
| m13 | pmos | 1.5 | 0.13 | 1 |
| m14 | pmos | 1.5 | 0.13 | 1 |
| inv1_p | pmos | 0.30 | 0.13 | 1 |
| inv1_n | nmos_lvt | 5.0 | 0.13 | 2 |
| inv2_p | pmos | 1.5 | 0.13 | 1 |
| inv2_n | nmos | 0.75 | 0.13 | 1 |
| inv3_p | pmos | 0.6 | 0.13 | 1 |
| inv3_n | nmos | 0.30 | 1.0 | 1 |
| nand1_p | pmos | 1.5 | 0.13 | 1 |
| nand1_n | nmos | 3.0 | 0.13 | 2 |

Node A capacitance at tt (fF), from `tclsh sizing/report.tcl sg13g2`:

| Part | fF |
|---|---|
| spad | 38.3 |
| wiring | 5.0 |
| m1 | 2.8 |
| m3 | 1.7 |
| m4 | 6.0 |
| m11 | 0.3 |
| inv1 | 15.1 |
| m13 | 3.8 |
| total | 73.0 |

Bias currents into the replica at tt by the refined model, from `tclsh sizing/report.tcl sg13g2`:

| Setting | Dead time, ns | I_HOLD, uA | VHOLD, V |
|---|---|---|---|
| I_30 | 30 | 27.592 | 0.632 |
| I_40 | 40 | 20.660 | 0.665 |
| I_300 | 300 | 2.738 | 0.815 |
| I_HOLD_MIN | 600 | 1.368 | 0.847 |

Hand figures at every corner, with the tt bias currents, from `tclsh sizing/report.tcl sg13g2`:

| Corner | C_A, fF | Quench at Ve 0.9, ps | Quench at Ve 1.0, ps | Recharge, ps | Dead time at VSS, ns | Dead time at I_30, ns | Dead time at I_HOLD_MIN, ns |
|---|---|---|---|---|---|---|---|
| tt | 73.0 | 96 | 97 | 51 | 2.43 | 30.0 | 600 |
| slow_cold | 72.1 | 109 | 111 | 73 | 2.64 | 23.9 | 477 |
| slow_hot | 72.6 | 108 | 111 | 77 | 3.40 | 24.8 | 494 |
| fast_cold | 73.2 | 87 | 85 | 38 | 1.83 | 35.4 | 710 |
| fast_hot | 73.7 | 85 | 84 | 43 | 2.47 | 37.2 | 746 |

Dead time against VHOLD at tt, equation (3) as published and the refined model (strong inversion only), from `tclsh sizing/report.tcl sg13g2`:

| VHOLD, V | Overdrive of M5, V | Equation (3), ns | Refined, ns |
|---|---|---|---|
| 0.000 | 0.876 | 0.95 | 2.43 |
| 0.106 | 0.770 | 1.08 | 3.01 |
| 0.212 | 0.664 | 1.26 | 3.95 |
| 0.318 | 0.558 | 1.49 | 5.52 |
| 0.424 | 0.452 | 1.84 | 8.36 |
| 0.529 | 0.346 | 2.41 | 14.19 |
| 0.635 | 0.241 | 3.47 | 29.32 |
| 0.741 | 0.135 | 6.19 | 93.35 |
| 0.847 | 0.029 | 28.99 | weak inversion |

Dead time against the bias current at tt, from `tclsh sizing/report.tcl sg13g2`:

| I_HOLD, uA | VHOLD, V | Equation (3), ns | Refined, ns |
|---|---|---|---|
| 1.0 | 0.861 | 54.17 | 820.41 |
| 2.0 | 0.830 | 18.23 | 410.57 |
| 5.0 | 0.781 | 8.77 | 164.49 |
| 10.0 | 0.733 | 5.83 | 82.40 |
| 20.0 | 0.668 | 4.02 | 41.31 |
| 50.0 | 0.549 | 2.55 | 16.63 |
| 100.0 | 0.419 | 1.83 | 8.39 |

Conditions, from `tclsh sizing/report.tcl sg13g2`:

| Condition | Value | Limit | Result |
|---|---|---|---|
| M4 width, um | 6.0 | at least 3.00 | met |
| (I_M3 + Ve / R_S) R_on(M4) at slow_cold, Ve 1.0, V | 0.172 | below the Inv1 trip, 0.451 | met |
| Inv3 and Nand1 crowbar at tt, 300 ns, pJ | 0.570 | at most 0.6 | met |

<!-- end of sizing sg13g2 -->

## Dead time by simulation against the hand models

The pixel schematic is simulated at tt and Ve = 0.9 V, with VHOLD forced by an ideal source and with the bias current fed into the replica, and the dead time is the width at VDD/2 of the first OUT pulse after the trigger. The refined model is held within 25 % of the .meas wherever M5 is in strong inversion, taken as an overdrive of at least 0.2 V. Equation (3) is held within 40 % at VHOLD = VSS only, and the width read from the raw file within 1 % of the .meas. tests/compare.test checks the three, and the cases that miss are listed in tests/misses.

Every run uses Gear integration with its largest time step at a 2500th of the window, between 5 ps and 1 ns. With 100 ps steps the short sky130 points came out up to 4 % shorter (4.05 against 4.22 ns at VSS), in the return of SENSE through the weak Inv1 PMOS, and one long SG13G2 run near threshold stopped with a timestep too small under the trapezoidal rule.

<!-- compare sky130: made by tclsh sizing/compare.tcl sky130 --write -->

Dead time of the pixel schematic at tt and Ve = 0.9 V with VHOLD forced from VSS to 0.816 V, the replica's VHOLD at i_hold_min = 1.35 uA by the device table, from `tclsh sizing/compare.tcl sky130`:

| VHOLD, V | Overdrive of M5, V | .meas, ns | Raw, ns | Raw against .meas, % | Refined, ns | Equation (3), ns | Refined / .meas | Equation (3) / .meas |
|---|---|---|---|---|---|---|---|---|
| 0.000 | 0.797 | 3.473 | 3.473 | 0.000 | 2.09 | 0.33 | 0.60 | 0.09 |
| 0.136 | 0.661 | 4.009 | 4.009 | 0.000 | 2.99 | 0.40 | 0.75 | 0.10 |
| 0.272 | 0.525 | 5.422 | 5.422 | 0.000 | 4.69 | 0.50 | 0.87 | 0.09 |
| 0.408 | 0.390 | 8.947 | 8.947 | 0.000 | 8.48 | 0.68 | 0.95 | 0.08 |
| 0.544 | 0.254 | 19.832 | 19.832 | 0.000 | 19.90 | 1.04 | 1.00 | 0.05 |
| 0.680 | 0.118 | 77.332 | 77.332 | 0.000 | 92.29 | 2.24 | 1.19 | 0.03 |
| 0.816 | -0.018 | 655.580 | 655.580 | 0.000 | off | off | off | off |

Dead time of the pixel schematic at tt and Ve = 0.9 V with the bias current into the replica, from `tclsh sizing/compare.tcl sky130`:

| I_HOLD, uA | VHOLD simulated, V | VHOLD by hand, V | Overdrive of M5, V | .meas, ns | Raw, ns | Raw against .meas, % | Refined, ns | Equation (3), ns | Refined / .meas | Equation (3) / .meas |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.833 | 0.833 | -0.036 | 880.282 | 880.282 | 0.000 | 952.11 | off | 1.08 | off |
| 1.35 (i_hold_min) | 0.816 | 0.816 | -0.019 | 654.458 | 654.458 | 0.000 | 707.48 | off | 1.08 | off |
| 2.00 | 0.793 | 0.793 | 0.004 | 440.502 | 440.502 | 0.000 | 476.24 | 57.77 | 1.08 | 0.13 |
| 5.00 | 0.738 | 0.737 | 0.060 | 176.419 | 176.419 | 0.000 | 190.63 | 4.38 | 1.08 | 0.02 |
| 10.00 | 0.691 | 0.691 | 0.107 | 88.719 | 88.719 | 0.000 | 95.39 | 2.46 | 1.08 | 0.03 |
| 20.00 | 0.635 | 0.634 | 0.163 | 44.915 | 44.915 | 0.000 | 47.76 | 1.61 | 1.06 | 0.04 |
| 50.00 | 0.536 | 0.535 | 0.261 | 18.611 | 18.611 | 0.000 | 19.17 | 1.00 | 1.03 | 0.05 |

<!-- end of compare sky130 -->

<!-- compare sg13g2: made by tclsh sizing/compare.tcl sg13g2 --write -->

Dead time of the pixel schematic at tt and Ve = 0.9 V with VHOLD forced from VSS to 0.861 V, the replica's VHOLD at i_hold_min = 0.98 uA by the device table, from `tclsh sizing/compare.tcl sg13g2`:

| VHOLD, V | Overdrive of M5, V | .meas, ns | Raw, ns | Raw against .meas, % | Refined, ns | Equation (3), ns | Refined / .meas | Equation (3) / .meas |
|---|---|---|---|---|---|---|---|---|
| 0.000 | 0.876 | 4.790 | 4.790 | 0.000 | 2.43 | 0.95 | 0.51 | 0.20 |
| 0.144 | 0.732 | 5.395 | 5.395 | 0.000 | 3.30 | 1.14 | 0.61 | 0.21 |
| 0.287 | 0.589 | 6.696 | 6.696 | 0.000 | 4.98 | 1.42 | 0.74 | 0.21 |
| 0.431 | 0.445 | 10.218 | 10.218 | 0.000 | 8.62 | 1.87 | 0.84 | 0.18 |
| 0.574 | 0.302 | 20.699 | 20.699 | 0.000 | 18.67 | 2.76 | 0.90 | 0.13 |
| 0.718 | 0.158 | 68.739 | 68.739 | 0.000 | 67.64 | 5.27 | 0.98 | 0.08 |
| 0.861 | 0.015 | 799.546 | 799.546 | 0.000 | 7836.33 | 56.76 | 9.80 | 0.07 |

Dead time of the pixel schematic at tt and Ve = 0.9 V with the bias current into the replica, from `tclsh sizing/compare.tcl sg13g2`:

| I_HOLD, uA | VHOLD simulated, V | VHOLD by hand, V | Overdrive of M5, V | .meas, ns | Raw, ns | Raw against .meas, % | Refined, ns | Equation (3), ns | Refined / .meas | Equation (3) / .meas |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.98 (i_hold_min) | 0.861 | 0.861 | 0.015 | 799.459 | 799.459 | 0.000 | 835.60 | 56.76 | 1.05 | 0.07 |
| 1.00 | 0.861 | 0.861 | 0.015 | 785.174 | 785.174 | 0.000 | 820.41 | 54.17 | 1.04 | 0.07 |
| 2.00 | 0.831 | 0.830 | 0.045 | 395.979 | 395.979 | 0.000 | 410.57 | 18.23 | 1.04 | 0.05 |
| 5.00 | 0.781 | 0.781 | 0.095 | 160.999 | 160.999 | 0.000 | 164.49 | 8.77 | 1.02 | 0.05 |
| 10.00 | 0.733 | 0.733 | 0.143 | 82.093 | 82.092 | 0.000 | 82.40 | 5.83 | 1.00 | 0.07 |
| 20.00 | 0.670 | 0.668 | 0.206 | 42.225 | 42.225 | 0.000 | 41.31 | 4.02 | 0.98 | 0.10 |
| 50.00 | 0.551 | 0.549 | 0.325 | 17.952 | 17.952 | 0.000 | 16.63 | 2.55 | 0.93 | 0.14 |

<!-- end of compare sg13g2 -->

## Schematic benches

This section keeps the schematic run from before the layout, at the sizes and bias currents of that time; the figures on the extracted sky130 netlist are in Pixel layout, Rows on the extracted netlist. The benches quench, recharge and deadtime (benches/) run on the pixel schematic at every corner and both values of Ve, through signoff. Each starts with an RSTN pulse at 2 ns, triggers the SPAD at 10 ns and puts 100 fF on OUT. The VHOLD replica of each kit's benches/KIT/settings.spice is fed from its own supply by the bias currents below, which the characterisation sweep sets from the tt dead times.

| Setting | sky130, uA | SG13G2, uA |
|---|---|---|
| I_30 | 27.3 | 24.1 |
| I_40 | 19.8 | 17.6 |
| I_300 | 2.42 | 2.12 |
| I_HOLD_MIN | 1.20 | 1.04 |

The worst figure of each row over its runs, from `signoff run signoff/aqr_KIT.toml --only spec` on 2026-12-24 (schematic, before the layout exists):

| Row | Limit | sky130 | Margin | SG13G2 | Margin |
|---|---|---|---|---|---|
| quench_time | at most 300 ps | 188.2 ps, slow_cold, Ve 0.9 | 37 % | 172.4 ps, slow_cold, Ve 0.9 | 43 % |
| recharge_time | at most 600 ps | 366.8 ps, slow_cold, Ve 0.9 | 39 % | 382.3 ps, slow_cold, Ve 0.9 | 36 % |
| dead_time_min | at most 10 ns | 7.50 ns, slow_cold, Ve 1.0 | 25 % | 7.34 ns, slow_hot, Ve 1.0 | 27 % |
| dead_time_max | at least 300 ns | 445.1 ns, fast_hot, Ve 0.9 | 48 % | 401.8 ns, fast_hot, Ve 0.9 | 34 % |
| dead_time_spread | at most 3 ns | 1.74 ns, tt | 42 % | 1.43 ns, tt | 52 % |
| energy_per_event | at most 5 pJ | 2.02 pJ, fast_hot, Ve 0.9 | 60 % | 0.75 pJ, fast_hot, Ve 0.9 | 85 % |
| energy_per_event_long | at most 5 pJ | 2.08 pJ, fast_hot, Ve 0.9 | 58 % | 1.04 pJ, fast_cold, Ve 1.0 | 79 % |
| quench_agreement | at most 50 % | 5.0 %, slow_cold, Ve 0.9 | 45.0 points | 7.9 %, slow_cold, Ve 0.9 | 42.1 points |
| no_stuck | at most 0 | 0 at every corner | | 0 at every corner | |
| late_quench | at most 300 ps | 255.5 ps, slow_cold, Ve 0.9 | 15 % | 262.6 ps, slow_cold, Ve 0.9 | 12 % |
| quench_time_rs | at most 300 ps | 265.0 ps, slow_cold, 2 kohm, Ve 1.0 | 12 % | 239.1 ps, slow_cold, 2 kohm, Ve 0.9 | 20 % |
| recharge_time_rs | at most 600 ps | 366.9 ps, slow_cold, 0.5 kohm, Ve 0.9 | 39 % | 382.3 ps, slow_cold, 0.5 kohm, Ve 0.9 | 36 % |
| quench_agreement_rs | at most 50 % | 65.7 %, slow_cold, 2 kohm, Ve 0.9, unmet | | 33.0 %, slow_cold, 2 kohm, Ve 0.9 | 17.0 points |
| quench_time_detect | at most 1000 ps | 918.9 ps, slow_cold, 2 kohm, Ve 0.9 | 8 % | 649.0 ps, slow_cold, 2 kohm, Ve 0.9 | 35 % |
| quench_time_detect_raw | at most 1 ps | 0.0049 ps | | 0.0050 ps | |
| static_current (stretch) | at most 50 nA | 278.5 nA, fast_hot, unmet | | 47.1 nA, fast_hot | 6 % |
| dead_time_5ns (stretch) | at most 5 ns | 7.50 ns, unmet | | 7.34 ns, unmet | |
| dead_time_500ns (stretch) | at least 500 ns | 445.1 ns, unmet | | 401.8 ns, unmet | |

The sizes for a 2 kohm SPAD (SPAD series resistance, above) cost margin against the run before them: on sky130 the worst quench at 1 kohm went from 168 to 186 ps, and recharge at slow_cold and Ve 0.9 V from 307 to 367 ps in the paced recharge bench (M9 and M10 from 4 to 2 um). On SG13G2 the worst static current rose from 42.6 to 47.1 nA with the wider Inv1 NMOS, while the worst quench fell from 184 to 172 ps. Inv2's wider PMOS on sky130 then cost the figures given under Inv2 for quench_time_detect, above.

The modes bench (benches/modes.tcl, a command that signoff runs once per corner and Ve) first runs one event at the shortest setting (VHOLD at VSS) and at the longest (I_HOLD_MIN) and measures RESET's edges and the end of recharge in that same run. It then fires a second trigger at instants from 100 ps before RESET rises to 100 ps after the later of the end of recharge and RESET's fall, because RESET stays high for 3 to 7 ns after recharge while M7 discharges DLY. At tt the shortest setting takes every 20 ps up to 100 ps after recharge, and the rest of the span every 100 ps. Elsewhere the first grid is 100 ps apart up to 100 ps after recharge and 500 ps apart over the RESET plateau, where M4 holds A at VSS and every instant ends alike. Wherever two neighbouring instants end differently (at rest or not, avalanche or not, starting during RESET or not, stuck or not, failed or not), the grid is refined to 100 ps and then to 20 ps (tools/grid.tcl). One more case triggers while RSTN is low, and counts from RSTN's rise. Every run, the reference included, first checks that the pixel is at rest over the nanosecond before its first trigger (A, OUT and RESET below a tenth of VDD, with RESET left out for the case during RSTN). Each case runs four dead times past its instant, and stuck is 1 if the pixel is not at rest before its trigger or at its end, or if a case meant to avalanche did not. A run that is not at rest before its trigger also sets late_quench to the window length. On the extracted sky130 netlist a run takes 124 cases at tt and 33 to 48 at the other corners, where the 100 ps grid took 76 to 82, and every instant held by both grids gives the same row. The RSTN case sets late_quench at every corner; the cases during the reset pulse end 20 to 246 ps after RESET falls. On SG13G2 a long case sometimes stops with a timestep too small in the kit diode of the SPAD as RESET rises in the event after the case; the bench reruns it with that stretch paced, at most twice. The full 20 ps grid at every corner is left for the crossings run outside CI.

At the longest setting one more run pulls RSTN low in the dead time, for rstn_width of benches/KIT/settings.spice (1.5 ns on both kits), which is the width that the datasheet states. RSTN falls through half of VDD 20 ns after OUT rises in the reference run of the same corner and Ve, with edges of 100 ps, and a second trigger follows 30 ns after RSTN rises. The pixel counts as re-armed when OUT falls within 20 ns of RSTN rising, A, OUT and RESET then stay below a tenth of VDD with no avalanche current until the trigger, that trigger avalanches and quenches (A above 90 % of VDD), and the pixel is at rest four dead times later. Otherwise stuck is 1 (L23). The bound of 20 ns lies far inside the dead time of the longest setting, so a pixel that RSTN did not re-arm cannot pass by reaching the end of its dead time, and the case fails when the reference dead time ends within the bound. The spans from RSTN falling to 5 ns after it rises and around the trigger are paced at pace_step, and the time between at plateau_step. The bench also prints reset_ns, the wider of the two reference runs' reset pulses (RESET above half of VDD), for the own row reset_window (L24). A reference run without both edges of RESET, or not at rest before its trigger, gives its window instead.

On the extracted sky130 netlist of commit e86af25 (keeper M11 at 0.42/0.5) a 1 ns pulse re-armed the pixel at tt and slow_cold at both Ve, with OUT falling 0.38 and 2.29 ns after RSTN rises, and reset_ns was 1.11 ns at tt and 1.70 ns at slow_cold. On the same netlist a scratch sweep of the width in 0.1 ns steps (trigger at 10 ns, I_HOLD_MIN, RSTN falling at 30 ns, paced at 10 ps) found the shortest width that re-arms to be 0.6 ns at tt, 0.9 ns at slow_cold, 0.8 ns at slow_hot, 0.5 ns at fast_cold and 0.6 ns at fast_hot, alike at both Ve. At slow_cold and slow_hot the same limits came out with a 2 ps pace, and with RSTN falling at 600 ns. A shorter pulse leaves A at VDD and OUT high until the dead time ends. 1 ns would have held only 0.1 ns of margin at slow_cold, so the datasheet states 1.5 ns. On the SG13G2 schematic 0.5 ns re-armed at every corner and Ve 0.9 V before its Inv3 took its present sizes (scratch run, not refined further). The same scratch runs put the reset pulse at 0.81 to 1.70 ns over the five corners. The run with RSTN adds about 7 s to a bench run of 160 to 215 s.

Before the keeper M11 the same bench found two stuck states on sky130: at slow_cold and Ve = 1.0, triggers 100 to 220 ps after RESET rose left A near 0.45 V, and at fast_hot the pixel fired on its own about 250 ns after every recharge. Neither appears with the keeper.

The benches use Gear integration ([spice] options of both configurations). The quench bench caps its step at 2 ps: at 10 ps the voltage definition at sky130 slow_cold came out 204 ps under Gear and 191 ps under the trapezoidal rule, against 196 ps for both at 2 ps. The other benches hold their step at 10 ps over the edges that their figures or their firing depend on and let it grow elsewhere, and a check outside CI holds each at the worst corner of its row within 2 % of a 2 ps reference with the same firing (Time steps of the benches). The recharge bench capped its step at 100 ps before; near the firing threshold that step decided whether the avalanche became an event.

The dead time at I_HOLD_MIN spans 445 to 668 ns on sky130 and 402 to 628 ns on SG13G2 over the corners (the run above), a spread of 0.74 to 1.11 and 0.67 to 1.05 of the tt value (600 and 598 ns), wider than the 25 % of the plan. The hand model shows the same spread (498 to 680 ns on sky130) and puts it on the Inv3 trip, which follows the supply, and on M8, which loses capacitance at the slow corners on sky130. The deadtime bench writes its OUT waveform to a raw file, and tools/dead_raw.tcl measures it again: the two agree within 0.0002 % in every run of the run above (raw_agree_pct in each run's post.log).

The figure of deadmc is the dead time at I_30 less 30 ns, because signoff judges the mean plus and minus three sigma of the figure against the row. The offset at tt therefore counts against the 3 ns with the spread. Over 40 samples of the run above the mean is 30.01 ns and sigma 0.58 ns on sky130, and 30.13 ns and 0.44 ns on SG13G2. By hand, M5's sigma of Vth (5.86 mV um for the sky130 pfet over its 13.5 um2, 1.59 mV) times gm/I of 9.95 /V at I_30, with a sixteenth more for the replica, gives a sigma of 1.64 % or 0.49 ns, against 0.51 ns simulated before the keeper was added (ratio 1.04). On SG13G2 the same estimate gives 0.36 ns against 0.51 ns then (ratio 1.42), so devices other than M5 matter more there.

The energy per event by hand at tt, I_30 and Ve = 0.9 V sums C_A VDD^2, the 100 fF on OUT and the Inv2 drains, the charge on DLY times VDD, the switched gates of RESET and SENSE, the crowbar of Inv3 and Nand1, and the current of M3 into M4 while SENSE recovers through the weak Inv1 PMOS: 1.46 pJ on sky130 and 0.55 pJ on SG13G2, against 1.49 and 0.50 pJ in the bench before the keeper (ratios 1.02 and 0.91). M3's share is the largest on sky130 (0.57 pJ by hand, 0.71 pJ in the bench). Without it the sum is 0.85 pJ, a ratio of 1.76. The static current at tt sums the off currents of the devices at rest, each simulated alone at its rest bias: 1.80 nA on sky130 and 1.04 nA on SG13G2, against 1.75 and 1.29 nA in the leak bench before the keeper (ratios 0.97 and 1.24); the bench now reads 1.59 and 1.51 nA.

Quench by hand for one event, sky130 at tt and Ve = 0.9 V: node A (72.2 fF by hand) sits slightly below VSS after the reset pulse, and the avalanche current peaks at 0.876 mA in the bench. If the avalanche acted alone, R_S C_A = 72 ps would bring the current to a tenth of its peak after 72 ps x ln 10 = 166 ps, and the excess to a tenth of Ve after 72 ps x ln(0.876/0.09) = 164 ps. The bench gave 158.1 ps and 158.8 ps, shorter by 5 % and 3 %: the keeper M11 takes part of the current until SENSE falls, and M3 then lifts A faster than the avalanche alone. With Inv1's NMOS at 10 um the bench was longer than the same estimate made for it, by 5 % and 9 %. The two definitions differ by 0.4 % in the bench and by 1 % by hand.

The hand sizing against the benches at tt and Ve = 0.9 V, from the runs of the margin table:

| Figure | sky130 hand | sky130 bench | SG13G2 hand | SG13G2 bench |
|---|---|---|---|---|
| quench_ps (current definition) | 92 | 158 | 92 | 144 |
| recharge_ps | 59 | 158 | 50 | 168 |
| dead time with VHOLD at VSS, ns | 1.76 | 4.70 | 1.82 | 4.68 |
| I_30, uA | 26.7 | 27.3 | 21.2 | 24.1 |
| I_HOLD_MIN, uA | 1.33 | 1.20 | 1.05 | 1.04 |

The bias currents agree within 12 %. The hand quench is 36 to 42 % short, because it gives M3 its full current one Inv1 delay after the trip and leaves out the keeper. The hand recharge, short by a factor of three, takes RESET as a step at VDD/2 and M4 fully on from there. The hand dead time at VSS is short by more than two because its fixed delay is 0.08 ns, while a probe of the sky130 run at VSS gave 1.06 ns from DLY at the Inv3 trip to DLYB and 1.03 ns from RESET to the return of SENSE. These are misses of the hand models and are kept as they are.

## Characterisation sweep

make sweep (sizing/sweep.tcl, outside CI) runs the pixel schematic at every corner over the bias current, with the dead time, the recharge and the energy per event of one event from each transient, and sets I_30, I_40, I_300 and I_HOLD_MIN in benches/KIT/settings.spice from the tt dead times by interpolation in log-log. The same currents are applied at every corner.

### sky130

<!-- sweep sky130: made by tclsh sizing/sweep.tcl sky130 --write -->

Against the bias current into the replica at Ve = 0.9 V, on the extracted netlist of the layout, from `tclsh sizing/sweep.tcl sky130`:

Dead time, ns:

| I_HOLD, uA | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 0.5 | 2140.3 | 1719.4 | 1875.3 | 2399.5 | 1176.4 |
| 0.7 | 1532.5 | 1230.2 | 1345.8 | 1721.5 | 989.0 |
| 1.0 | 1075.0 | 863.3 | 945.9 | 1209.5 | 800.1 |
| 1.5 | 718.3 | 577.9 | 633.4 | 809.0 | 608.7 |
| 2.0 | 539.7 | 435.2 | 476.7 | 608.0 | 492.0 |
| 3.0 | 360.9 | 292.5 | 319.6 | 406.5 | 356.5 |
| 5.0 | 217.7 | 178.0 | 193.6 | 244.9 | 230.7 |
| 10.0 | 110.2 | 91.7 | 98.9 | 123.5 | 123.5 |
| 20.0 | 56.3 | 48.0 | 51.3 | 62.6 | 64.7 |
| 30.0 | 38.3 | 33.3 | 35.4 | 42.3 | 44.2 |
| 50.0 | 23.9 | 21.3 | 22.5 | 26.0 | 27.4 |

Recharge, ps:

| I_HOLD, uA | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 0.5 | 236 | 330 | 348 | 180 | 200 |
| 0.7 | 239 | 330 | 357 | 173 | 200 |
| 1.0 | 238 | 328 | 362 | 179 | 191 |
| 1.5 | 240 | 330 | 358 | 176 | 199 |
| 2.0 | 244 | 329 | 353 | 171 | 193 |
| 3.0 | 238 | 327 | 352 | 188 | 200 |
| 5.0 | 241 | 321 | 360 | 177 | 200 |
| 10.0 | 242 | 320 | 359 | 172 | 200 |
| 20.0 | 236 | 319 | 353 | 178 | 192 |
| 30.0 | 236 | 311 | 345 | 178 | 195 |
| 50.0 | 239 | 305 | 353 | 177 | 200 |

Energy per event, pJ:

| I_HOLD, uA | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 0.5 | 4.53 | 1.32 | 2.31 | 10.88 | 7.90 |
| 0.7 | 3.70 | 1.25 | 2.00 | 8.44 | 7.02 |
| 1.0 | 3.06 | 1.19 | 1.76 | 6.55 | 6.13 |
| 1.5 | 2.53 | 1.15 | 1.57 | 5.05 | 5.21 |
| 2.0 | 2.29 | 1.13 | 1.48 | 4.28 | 4.63 |
| 3.0 | 2.01 | 1.12 | 1.37 | 3.49 | 3.94 |
| 5.0 | 1.79 | 1.08 | 1.28 | 2.83 | 3.27 |
| 10.0 | 1.60 | 1.07 | 1.21 | 2.30 | 2.65 |
| 20.0 | 1.50 | 1.07 | 1.17 | 2.02 | 2.28 |
| 30.0 | 1.46 | 1.06 | 1.16 | 1.92 | 2.15 |
| 50.0 | 1.44 | 1.06 | 1.14 | 1.84 | 2.03 |

The settings at tt, refined by the settings bench to within 0.2 % of their dead times, written into benches/sky130/settings.spice:

| Setting | uA |
|---|---|
| I_30 | 39 |
| I_40 | 28.7 |
| I_300 | 3.62 |
| I_HOLD_MIN | 1.35 |

<!-- end of sweep sky130 -->

### SG13G2

<!-- sweep sg13g2: made by tclsh sizing/sweep.tcl sg13g2 --write -->

Against the bias current into the replica at Ve = 0.9 V, on the schematic, from `tclsh sizing/sweep.tcl sg13g2`:

Dead time, ns:

| I_HOLD, uA | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 0.5 | 1555.9 | 1298.3 | 1310.1 | 1762.1 | 1292.6 |
| 0.7 | 1117.1 | 930.8 | 940.8 | 1272.0 | 1009.8 |
| 1.0 | 785.7 | 654.6 | 662.3 | 898.1 | 761.7 |
| 1.5 | 526.5 | 439.3 | 444.7 | 603.5 | 541.8 |
| 2.0 | 396.4 | 331.4 | 335.5 | 455.0 | 421.3 |
| 3.0 | 266.0 | 223.3 | 225.8 | 305.5 | 292.4 |
| 5.0 | 161.2 | 136.3 | 137.7 | 185.1 | 182.3 |
| 10.0 | 82.1 | 70.5 | 71.0 | 94.0 | 94.9 |
| 20.0 | 42.2 | 37.1 | 37.2 | 47.9 | 49.1 |
| 30.0 | 28.8 | 25.7 | 25.8 | 32.4 | 33.4 |
| 50.0 | 17.9 | 16.5 | 16.5 | 19.9 | 20.7 |

Recharge, ps:

| I_HOLD, uA | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 0.5 | 128 | 232 | 224 | 80 | 84 |
| 0.7 | 126 | 238 | 224 | 83 | 89 |
| 1.0 | 126 | 231 | 221 | 80 | 84 |
| 1.5 | 127 | 231 | 228 | 83 | 87 |
| 2.0 | 127 | 225 | 221 | 79 | 85 |
| 3.0 | 129 | 232 | 220 | 80 | 84 |
| 5.0 | 126 | 233 | 223 | 84 | 86 |
| 10.0 | 127 | 231 | 223 | 80 | 84 |
| 20.0 | 131 | 221 | 220 | 81 | 85 |
| 30.0 | 125 | 203 | 210 | 82 | 86 |
| 50.0 | 130 | 197 | 208 | 80 | 88 |

Energy per event, pJ:

| I_HOLD, uA | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 0.5 | 3.07 | 0.74 | 1.15 | 8.31 | 5.86 |
| 0.7 | 2.36 | 0.65 | 0.94 | 6.24 | 4.83 |
| 1.0 | 1.82 | 0.56 | 0.77 | 4.64 | 3.91 |
| 1.5 | 1.38 | 0.49 | 0.64 | 3.35 | 3.05 |
| 2.0 | 1.16 | 0.45 | 0.57 | 2.71 | 2.56 |
| 3.0 | 0.95 | 0.42 | 0.51 | 2.04 | 2.02 |
| 5.0 | 0.76 | 0.41 | 0.45 | 1.49 | 1.53 |
| 10.0 | 0.62 | 0.38 | 0.41 | 1.08 | 1.13 |
| 20.0 | 0.55 | 0.36 | 0.38 | 0.86 | 0.91 |
| 30.0 | 0.53 | 0.35 | 0.38 | 0.78 | 0.83 |
| 50.0 | 0.51 | 0.35 | 0.37 | 0.74 | 0.75 |

The settings at tt, written into benches/sg13g2/settings.spice:

| Setting | uA |
|---|---|
| I_30 | 28.7 |
| I_40 | 21.2 |
| I_300 | 2.65 |
| I_HOLD_MIN | 0.982 |

<!-- end of sweep sg13g2 -->

## Not yet compared with a simulation

- Node A capacitance by hand against a small-signal AC run on node A at rest.
- The hand quench, recharge and dead time at the other corners, which the table above gives at tt only.
- The crowbar energy of Inv3 and Nand1 on its own; it is compared only inside the energy per event, where it is under 0.03 pJ of 1.5 pJ.
- The energy and static current hand sums were compared before the keeper M11 was added, and the mismatch estimate before the keeper and the last settings.

The SPAD capacitance is compared with the hand sum of the kit's cj and cjsw terms at every corner by tests/spad.test, and the peak current with Ve / R_S.

Design review
=============

Vanq draws an active quenching and recharge pixel for a SPAD from its own
Tcl library of Magic primitives, on sky130 and on SG13G2, as set out in
Vanq architecture. The plan was reviewed before any of the pixel was drawn,
and a trial schematic on sky130 at tt then tested its assumptions. The
circuit as built was examined again before its layout. Every fault found is
listed here with its fix in the design and the run that covers it.

The pixel schematic is built on both kits, with the SPAD model and its
tests, the hand sizing and the benches quench, recharge, deadtime, deadmc,
energy, leak and modes, which signoff runs on the schematic at every
corner. The pixel layout is drawn on sky130 and passes DRC, LVS and
extraction, so the sky130 rows run on its extracted netlist, every binding
row is met there, and the own rows that miss at 2 kohm of series resistance
are held by their pending rows. The sky130 faults are built. The SG13G2
layout and faults, the views, the jitter bench and the datasheets are not
built. The layout library (vanq::kit, vanq::rule, vanq::device with its
threshold option, vanq::pair, vanq::ring, vanq::starved, vanq::moscap,
vanq::rail, vanq::wire and vanq::via), the kit tables of sky130 and SG13G2
and the ring check (tools/ring_check.py) are built, with eight showcase
cells per kit (prim_pair_n, prim_pair_p, prim_device_min, prim_device_lvt,
prim_starved, prim_moscap_n, prim_moscap_p and prim_rail) that pass DRC,
LVS and extraction. A covering
run that is not built yet is held by the pending row named beside it. Where
a row is named for sky130 only, the ``aqr_sg13g2`` row of the same name
holds the SG13G2 case.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 31 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - A fixed VHOLD referred to VSS cannot give 300 ns at fast_hot and
       still reset at slow_cold, where the dead time grows to tens of
       microseconds or more.
     - serious
     - Every dead-time setting is a bias current (I_30, I_40, I_300 and
       I_HOLD_MIN). Each bench drives VHOLD from a diode-connected PMOS
       replica of M5 fed by an ideal current. dead_time_min is taken at
       VHOLD = VSS and dead_time_max at I_HOLD_MIN.
     - The deadtime bench at all five corners, met on the schematic and
       held for the layout by ``aqr_sky130:spec:dead_time_min`` and
       ``aqr_sky130:spec:dead_time_max``. The sweep of dead time against
       bias current per corner runs on the schematic outside CI (make
       sweep), in Sizing of the AQR pixel, Characterisation sweep. Its run
       on the extracted netlist waits in ``vanq:bench:deadtime_sweep``.
   * - 2
     - A dark count while RSTN is low latches through M4. A photon during
       the reset pulse on SG13G2 leaves A near 0.5 V with M3 and M4
       fighting and the avalanche on.
     - serious
     - RSTN is a short reset pulse and the datasheet gives its longest
       width. M4 is sized so that (I_M3 + Ve / R_S) times its on-resistance
       stays below the Inv1 trip at slow_cold. Masking a hot pixel is left
       for a later release.
     - The modes bench at every corner, with the own rows no_stuck and
       late_quench, met on the schematic and held for the layout by
       ``aqr_sky130:spec:no_stuck`` and ``aqr_sky130:spec:late_quench``.
       The sizing tests hold the M4 condition at slow_cold on both kits.
       The longest RSTN width waits for ``vanq:view:datasheet_sky130``
       and ``vanq:view:datasheet_sg13g2``.
   * - 3
     - The SG13G2 kit diode leaks 65 nA at 27 C and 113 nA at 80 C from
       its own soft breakdown at the SPAD's bias. A rests near 0.2 V and
       static current fails several times over.
     - moderate
     - The SPAD model keeps the kit junction for its capacitance only. The
       junction meets A through 1 nF (100 pF since L16) and its inner node
       returns through 1 Mohm. Case 3 of the second review below changes
       that return.
     - The model tests on both kits (A at rest within 5 mV of VSS, DC
       current into A under 1 nA at every corner) and the leak bench. The
       leak bench meets static_current on SG13G2. On sky130 it reads
       302 nA at fast_hot from the off currents of the devices at rest,
       held in ``vanq:stretch:sky130:static_current``.
   * - 4
     - .noise at DLY while an ideal source holds DLY gives zero, so
       jitter_ns reads near 0.
     - moderate
     - The holding source carries a 0 V sense source, an H source turns
       its current into a voltage and .noise is taken on that voltage. The
       hand check against 4kT gamma gm of M5 stays.
     - The jitter sizing test against the hand value. Not built, held in
       ``vanq:stretch:sky130:pulse_jitter`` and
       ``vanq:stretch:sg13g2:pulse_jitter``.
   * - 5
     - With rshunt = 1e12 the cut gate of M3 settles at VSS. M3 is stuck
       on, the pixel free-runs and the quench bench catches the fault only
       by chance of phase.
     - moderate
     - The quench bench first checks that the pixel is at rest (A below
       10 % of VDD, OUT and RESET low over the nanosecond before the
       trigger) and prints the window length if it is not. The patch
       comments say where the cut gate settles.
     - The rest check is in the quench bench. The fault m3_gate_open
       against quench_time on both kits is not built, held in
       ``vanq:fault:sky130:m3_gate_open`` and
       ``vanq:fault:sg13g2:m3_gate_open``, and quench_time is held for the
       layout by ``aqr_sky130:spec:quench_time``.
   * - 6
     - With one n-well spacing in the SG13G2 table, a patch that moves two
       VDD wells to 1.2 um is still legal, because wells on the same net
       need only 0.62 um. The fault is not caught.
     - moderate
     - The kit table names each case. This part is built. SG13G2 holds
       nwell.space_same_net 0.62 um (NW.b) and nwell.space_other_net
       1.8 um (NW.b1), and sky130 holds its one rule of 1.27 um (nwell.2a)
       under both names. The nwell_space patch must break the rule that
       applies to the wells it moves, and it is seen to fail DRC before
       its fault entry is added.
     - The fault nwell_space against DRC. Built on sky130: the patch
       leaves the starved inverter's well apart from the well above it,
       1.21 um away, and signoff's DRC fails on nwell.2a in both KLayout
       and Magic. Not built on SG13G2, held in
       ``vanq:fault:sg13g2:nwell_space``.
   * - 7
     - M4 of 1.5 um on SG13G2 gives a faulted device of 0.15 um, too
       narrow for a contact (0.16 um plus 2 x 0.07 um of enclosure). The
       fault build fails or draws an illegal device.
     - moderate
     - M4 is at least ten times the narrowest contacted device of its kit
       (4.2 um on sky130, 3.0 um on SG13G2).
     - Built in part. M4 is 6.0 um on both kits, which the sizing tests
       hold. The kit tables hold device.contacted_width (0.42 um
       on sky130, 0.30 um on SG13G2). prim_device_min draws a device of
       exactly that width at the kit's minimum length (0.42/0.15 and
       0.30/0.13), clean in DRC, LVS and extraction on both kits, so the
       faulted device can be built. The faulted M4 (one finger of 0.6 um,
       see L11) and its fault against recharge_time are held in
       ``vanq:fault:sky130:m4_tenth`` and ``vanq:fault:sg13g2:m4_tenth``.
   * - 8
     - The crowbar current of Inv3 on the slow DLY ramp was budgeted at
       tt. It is 2.4 to 2.5 times higher per nanosecond at the fast
       corners, so a 1.4 pJ share becomes about 3.5 pJ and
       energy_per_event_long keeps under 1 pJ of margin.
     - moderate
     - The crowbar is budgeted at the worst corner, at most 0.6 pJ at tt
       for 300 ns (an Inv3 NMOS of W/L about 0.3 or less on sky130, or a
       current-limited Inv3). dead_time_min at slow_cold is rechecked
       after the change.
     - The energy bench at all corners, met on the schematic and held for
       the layout by ``aqr_sky130:spec:energy_per_event`` and
       ``aqr_sky130:spec:energy_per_event_long``. The sizing tests hold the
       crowbar at most 0.6 pJ at tt on both kits, and dead_time_min is
       held by ``aqr_sky130:spec:dead_time_min``.
   * - 9
     - Own rows in the pending list (work not built yet and blocks of the
       next release) would fail the lock check if the locked list did not
       hold them.
     - none
     - No change is needed. The locked pending list holds every own
       ``vanq:`` row, and the project's pending list copies them.
     - The lock check, which compares the keys in every signoff run. Built
       and passing. A row that is not on the locked list fails the check,
       while a dropped row or a rewritten reason passes.

Trial schematic
---------------

The trial ran the pixel on sky130 at tt with the sizes of Table I moved to
the kit's minimum lengths, an Inv3 NMOS of 0.42/1.5 and the SPAD model of
the plan. It was a check of the plan's assumptions and not a design. T1 to
T7 are graded on the same scale as the plan review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - T1
     - A step-function latch in the SPAD model left the operating point
       unconverged, so the pixel started in the middle of an event.
     - moderate
     - Every bench starts with an RSTN pulse after power-up and has
       nodesets at rest. The latch control is a smooth (tanh) function of
       trigger and current.
     - The benches and the model are built this way. The rest check
       before the trigger runs in the quench bench only (see L11).
       signoff notes an operating point found only by transient fallback,
       which counts as a defect. The spec rows of both kits are met on the
       schematic and held for the layout by their pending rows.
   * - T2
     - The quench time was 102 ps by current and 160 ps by voltage, 36 %
       of the larger, because the latch opens at 100 uA while M3 still
       pulls the last tenth of Ve.
     - moderate
     - quench_agreement is held at 50 % of the larger value instead of
       25 %.
     - The own row quench_agreement at every corner, met on the schematic
       and held for the layout by ``aqr_sky130:spec:quench_agreement``,
       and the hand working of one event in Sizing of the AQR pixel,
       Schematic benches.
   * - T3
     - Recharge grew from 224 ps at 19 ns of dead time to 559 ps at
       184 ns, because RESET rises as slowly as DLYB falls.
     - serious
     - The recharge bench runs at I_HOLD_MIN, and the DLY transition is
       made regenerative.
     - recharge_time at every corner, met on the schematic and held for
       the layout by ``aqr_sky130:spec:recharge_time``. The fault
       m4_tenth is not built, held in ``vanq:fault:sky130:m4_tenth``.
   * - T4
     - Energy per event was 5.1 pJ at 184 ns of dead time, nearly all of
       it crowbar current in Inv3 and Nand1.
     - serious
     - The same regenerative DLY transition, with the crowbar budgeted at
       the worst corner as in finding 8.
     - The energy bench, met on the schematic and held for the layout by
       ``aqr_sky130:spec:energy_per_event`` and
       ``aqr_sky130:spec:energy_per_event_long``.
   * - T5
     - The VHOLD replica drew its bias from VDD, so the bias current was
       counted as pixel energy.
     - moderate
     - The replica has its own supply source in every bench.
     - The energy bench, held for the layout by
       ``aqr_sky130:spec:energy_per_event``.
   * - T6
     - With the PMOS of Inv1 at 1/0.15 and M3 at 2/0.15 the loop did not
       snap. The avalanche stopped passively at 120 ps, A hung at 0.65 V
       with 14 uA through Inv1 and no reset followed, yet the current
       definition passed.
     - serious
     - A quench counts only if A reaches 90 % of VDD within the window.
     - quench_time at every corner, met on the schematic and held for the
       layout by ``aqr_sky130:spec:quench_time``.
   * - T7
     - With the PMOS of Inv1 at 0.42/0.5, M3 at 4/0.15 and a regenerative
       DLY, energy fell to 1.8 pJ at 19 ns and 2.4 pJ at 205 ns, but
       recharge rose to 400 to 530 ps at tt, because M3 fights M4 until A
       falls below the low Inv1 trip.
     - serious
     - The sizing trades the Inv1 trip against the fight of M3 and M4.
       recharge_time at slow_cold is the row to watch.
     - recharge_time at slow_cold, met on the schematic and held for the
       layout by ``aqr_sky130:spec:recharge_time``, and the hand sizing in
       Sizing of the AQR pixel.

Second review of the plan
-------------------------

A second reading of the plan found four more cases, before the parts they
concern were built, so none was simulated then. The rule that each part
must follow is given with its case, and the last sentences of each case
say where it stands now.

1. The modes bench can miss the reset pulse it is meant to test. RESET is
   high for well under 1 ns at the end of a dead time that moves by about
   25 % over the corners, so a trigger timed at tt misses it at the other
   corners. An early trigger finds the SPAD below breakdown, no avalanche
   starts and stuck reads 0. Each trigger must be timed from the RESET
   edges measured in the same run and stepped through recharge and both
   RESET edges in 20 ps steps, at the shortest and the longest setting.
   A case meant to avalanche that does not must fail. The modes bench is
   built this way. It takes every 20 ps at tt and the shortest setting,
   and elsewhere a 100 ps grid refined to 20 ps between neighbours that end
   differently. no_stuck and late_quench are met on the schematic at every
   corner. They are held for the layout by
   ``aqr_sky130:spec:no_stuck`` and ``aqr_sky130:spec:late_quench``.

2. The spread rows can pass at the wrong dead time. If M8 shrinks by 20 %,
   I_30 gives 24 ns, and a spread of 12.5 % reads 3.0 ns and passes.
   deadmc also passes with no pulse at all, because every missing edge
   prints the 200 ns window and 3 sigma of equal values is 0. Own rows
   must hold the extracted dead time at tt within 5 % of 30, 40 and
   300 ns at I_30, I_40 and I_300, and deadmc must fail if any sample
   lacks an edge. deadmc now fails so, because its edge measures stay out
   of may_fail and a sample without an edge voids its run. The figure
   is the dead time less 30 ns, so the offset at tt counts against the row.
   tests/settings.test holds the schematic's currents within 5 % at tt,
   and L8 below tightens the own rows to 1 % on the extracted netlist. The
   rows are ``aqr_sky130:spec:dead_time_spread`` and
   ``aqr_sg13g2:spec:dead_time_spread`` for the mismatch bench, and
   ``vanq:bench:deadtime_sweep``.

3. The SPAD model puts 1 Mohm from A to VSS in every event, because the
   1 nF coupling capacitor is a short at event speed. With A at 1.8 V for
   300 ns this draws 0.97 pJ, more than the whole crowbar budget of
   0.6 pJ. It also hides a stuck anode, because it discharges A with a
   time constant of 57 ns on sky130 and 84 ns on SG13G2. The 1 Mohm
   resistor must return to an ideal unity-gain copy of V(A) instead of
   VSS, and a model test must step A to VDD and limit the current after
   the edge. The return goes to that copy now, and the model tests step A
   to VDD at every corner on both kits. Eleven cases exceed the 10 nA
   limit by the kit diode's own leakage, which flows through the coupling
   capacitor, and are listed in tests/misses. They are held in
   ``vanq:model:spad_sky130`` and ``vanq:model:spad_sg13g2``.

4. OUT drives a column line, but no load is specified or simulated. With
   200 fF and about 50 uA of pull-up at slow_cold on sky130, OUT needs
   3.2 ns to reach VDD/2, and the line adds about 0.65 pJ per event that
   the energy rows never count. The port table and the datasheet must
   state a maximum load on OUT, and every bench must put that capacitance
   on OUT, the energy and dead-time benches included. The largest load is
   100 fF (Vanq architecture, Ports), and every bench puts 100 fF on OUT.
   The datasheets that must state it are held in
   ``vanq:view:datasheet_sky130`` and ``vanq:view:datasheet_sg13g2``.

We checked the figures by hand and found them right. The resistor of case 3
draws 1.8 V / 1 Mohm = 1.8 uA, which is 0.97 pJ over 300 ns at 1.8 V. Its
57 ns and 84 ns are time constants (1 Mohm times the node A capacitance of
57 fF and 84 fF), so A falls to 10 % of its swing after about 131 ns and
193 ns. The OUT edge of case 4 is 200 fF x 0.81 V / 50 uA = 3.2 ns, where
0.81 V is half of the 1.62 V supply at slow_cold, and the line draws
200 fF x (1.8 V)\ :sup:`2` = 0.65 pJ from VDD per event. The 50 uA of
pull-up was an assumed figure, because Inv2 was not sized then.

Library findings
----------------

1. The matched pair drew its units of two fingers in the order A B B A
   repeated, which gives A A B B at 2 fingers per device and A B B A A B
   at 6. The gate centroids then differed by 1.56 um on sky130 and
   1.76 um on SG13G2 at 2 fingers (w 1, l 0.5). The pair is now mirrored
   about a dummy at its centre, which gives one centroid at every even
   count, and one finger of each device at an outer end and one beside
   the centre dummy. The library tests hold both at 2 to 10 fingers on
   both kits, and the showcase pairs pass DRC, LVS and extraction.

2. On sky130, Magic draws the nitride poly cut 0.1 um around every poly
   contact and merges two cuts only across a gap of 0.26 um or less. A
   gate pitch of 0.635 um (l 0.355) left a gap of 0.265 um, which fails
   npc.2 (0.27 um). The pitch now skips that gap. A library test holds the
   pitch at l 0.35, 0.355 and 0.36, and a probe of pairs at 2 to 12
   fingers passed DRC on both kits, outside CI.

Review of the circuit as built
------------------------------

The schematics on both kits met every row at every corner when the circuit
was examined again before its layout. By then it had gained a regenerative
pull-up (M9, M10) on DLY, a keeper (M11) on node A and a low-threshold NMOS
in Inv1 on sky130. The requirements, the plan, the schematics, the benches
and the layout library were read, and cases were worked by ngspice runs on
copies (wiring loads added to the schematic, the kit's KLayout LVS script on
library-built cells, faulted schematics). The library and kit-table claims
were checked by reading the code. No limit changed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - L8
     - The bias currents come from the schematic. With a modest wiring
       load (A 5 fF, SENSE 6 fF, DLY, DLYB and RESET 3 fF each) the sky130
       dead time at I_30 moves from 29.99 to 31.54 ns, and to 33.00 ns at
       twice that load. deadmc prints the dead time less 30 ns and signoff
       judges the mean plus three sigma, so 1.54 + 1.74 = 3.3 ns fails
       dead_time_spread although the spread did not change. An own row at
       5 % allows 1.5 ns of offset, more than the 1.22 ns that the binding
       row leaves.
     - serious
     - The characterisation sweep runs on the extracted netlist and sets
       the bias currents from it, and runs again whenever the layout
       changes. Own rows (dead_time_30, dead_time_40 and dead_time_300)
       hold the extracted dead time at tt within 1 % of 30, 40 and 300 ns.
     - Not built, because the sweep needs the extracted netlist. Until
       then the sweep runs on the schematic and tests/settings.test holds
       its currents within 5 % at tt. The own rows are in neither
       configuration yet. They wait in ``vanq:bench:deadtime_sweep``, whose
       reason still gives 5 %. dead_time_spread is held for the layout by
       ``aqr_sky130:spec:dead_time_spread``.
   * - L9
     - The library draws only n and p devices, and the sky130 kit table
       has no layer for nfet_01v8_lvt, so Inv1's NMOS would extract as
       nfet_01v8 and LVS would fail. A standard NMOS is no way out, since
       it left the voltage-defined quench at 580 to 900 ps at slow_cold.
       The LVT implant also needs 0.36 um to any other gate (lvtn.3a) and
       0.415 um along the diffusion (lvtn.3b), so Inv1's NMOS cannot share
       diffusion with its neighbours.
     - serious
     - A threshold option in the device primitives, the LVT layer and both
       rules in the kit table (on SG13G2 the option maps to the same
       sg13_lv_nmos), a test that builds one LVT device through DRC and
       LVS, and Inv1's NMOS placed as an island of its own.
     - Built. vanq::device and vanq::pair take -threshold low, the sky130
       table holds the layer nfetlvt and lvt.gate_space (0.36 um) and
       lvt.gate_space_along_diff (0.415 um), and the device result gives a
       keepout box. tests/threshold.test and the showcase cell
       prim_device_lvt on both kits cover the library, and the sky130 pixel
       places Inv1's NMOS as an island outside whose keepout no device
       stands and passes LVS.
   * - L10
     - The kit's KLayout LVS script reads a schematic of X-prefixed
       subcircuit calls (the style of the SG13G2 schematics) as an empty
       netlist and reports a mismatch, while an M-prefixed copy of the
       same devices matches. It exits 0 in both cases, so a target that
       trusts its exit code passes every mismatch.
     - serious
     - make generates an M-form copy of the schematic for the KLayout run,
       marked as generated, and the hand-written schematic stays as
       written. The target judges the deck's own match statement in its
       log or database, not the exit code, and a test with a known
       mismatch must fail the target.
     - make lvs-klayout on SG13G2 and its tests. Not built, since the
       Makefile has no such target yet, held in
       ``vanq:lvs_klayout:sg13g2``.
   * - L11
     - M4 is 6.0 um in two fingers on sky130, so a tenth of it is two
       fingers of 0.3 um, which the library refuses (difftap.2), and
       signoff counts a fault that does not build as not caught. On SG13G2
       the faulted pixel is already stuck at slow_cold when the trigger
       comes (A at 0.89 V, RESET high), the recharge bench's window from
       the trigger to RESET rising is empty, and signoff voids the run,
       which again counts as not caught.
     - serious
     - The faulted M4 is one finger of a tenth of the total width
       (0.6 um), which is legal and contacted on both kits. Every row
       bench carries the rest check of the quench bench and prints the
       window length when the pixel is not at rest, and no bench takes a
       measure window from an edge that can coincide with the trigger.
     - The fault m4_tenth on both kits, not built, held in
       ``vanq:fault:sky130:m4_tenth`` and ``vanq:fault:sg13g2:m4_tenth``.
       The rest check is in the quench bench only so far, and the recharge
       bench still takes its window from the trigger to the rise of RESET.
       No pending row names these bench changes.
   * - L12
     - On SG13G2 the PSP models carry gate current, so M3's opened gate
       settles near 0.6 V, not at VSS, and M3 sources about 32 uA. A then
       rests at 0.16 to 0.28 V and never reaches 90 % of VDD. The fault is
       still caught, but by the rest check and the 90 % check only, while
       the current-defined quench alone would pass at about 150 ps.
     - moderate
     - The patch comment says what happens on its own kit, and the quench
       bench keeps both guards.
     - The quench bench prints the window length as quench_ps unless the
       pixel was at rest and A reached 90 % of VDD. The fault m3_gate_open on both kits is
       not built, held in ``vanq:fault:sky130:m3_gate_open`` and
       ``vanq:fault:sg13g2:m3_gate_open``.
   * - L13
     - The 3-sigma statistic of signoff holds the mean less three sigma
       and the mean plus three sigma against the row. With only a maximum
       of 3 ns, a mean offset of -1.5 ns lets a 3 sigma of 4.5 ns pass.
     - moderate
     - An own row dead_time_spread_low on the same figure, with a minimum
       of -3 ns, 40 samples and the same statistic.
     - Not built. The row is in neither configuration yet, and no pending
       row holds it.
   * - L14
     - The CI budget gave each signoff run under 20 minutes on a machine
       of 8 cores. On the 2-core CI machine that allows about 80 minutes a
       kit.
     - moderate
     - The budget is taken on two cores. .ci/run is timed once under
       taskset -c 0,1, or the CPU time of the whole make check is divided
       by two, and the result stays under 50 minutes.
     - Held. .ci/run on a fresh clone of d3a01b3, with an empty HOME and
       under taskset -c 0,1, took 34 min 9 s (signoff aqr_sky130 1151 s,
       aqr_sg13g2 769 s). The same run on 4780ce5 took 54 min 45 s (sky130
       2404 s); the cut is ngspice's KLU solver in the sky130
       configuration. make signoff prints the time of each kit's run and
       .ci/run the time of make.

Probes of the schematic at the same time, run on copies with cases that the
benches do not hold (other seeds, other SPADs, other corners, finer steps),
found four more faults. The phase of a photon across the reset pulse,
stepped by 10 ps at two corners per kit, gave no stuck state and no late
quench above 300 ps in any run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - L15
     - With the SPAD's series resistance at 2 kohm (the cited range runs
       from a few hundred ohms to several kilohms, and the model takes
       1 kohm), the sky130 pixel at slow_cold and Ve 0.9 V never fired.
       The avalanche ended by itself at A of about 0.70 V (Ve less I_LATCH
       times R_S) before the loop tripped, A fell back to 0.22 V, and no
       OUT pulse or reset followed. It fired at 1.75 kohm. SG13G2 fired at
       2 kohm and failed at 2.5 kohm.
     - serious
     - The loop must trip before A reaches Ve less I_LATCH R_S at
       slow_cold, for R_S up to twice the model's value. On sky130 Inv1's
       NMOS is 14 um instead of 10, and M9, M10, Inv2 and M7 put less gate
       on SENSE; on SG13G2 Inv1's NMOS is 5 um instead of 3. The largest
       R_S that fires at every corner is 2.25 kohm on sky130 and
       2.625 kohm on SG13G2. The hand condition and the sweep are in
       Sizing of the AQR pixel, section SPAD series resistance.
     - Own rows quench_time_rs (quench.quench_ps, at most 300 ps) and
       recharge_time_rs (recharge.recharge_ps, at most 600 ps) at
       spad_series 500 and 2000 ohm, both values of Ve and every corner,
       in both configurations. The signoff run holds the schematic to
       them. Until the layout is drawn they are held by
       ``aqr_sky130:spec:quench_time_rs``,
       ``aqr_sky130:spec:recharge_time_rs``,
       ``aqr_sg13g2:spec:quench_time_rs`` and
       ``aqr_sg13g2:spec:recharge_time_rs``.
   * - L16
     - The recharge bench capped its step at 100 ps. Near the firing
       threshold that step decided whether the avalanche became an event.
       It reported a recharge of 304.9 ps for the sky130 case of L15,
       which does not fire at 2 ps, and no event at 6 of 10 SG13G2 points
       where a 2 ps run fires. At the nominal SPAD it read 347.6 ps against
       376.7 ps with 2 ps around the trigger and the RESET edge (SG13G2,
       slow_cold).
     - serious
     - Every bench paces its step over each edge that a figure or the
       firing depends on. A paced PULSE source puts a breakpoint every
       10 ps over a span, and the recharge bench and the long runs take a
       first pass to place the span around the edge that they measure.
       The SPAD model's coupling capacitor went from 1 nF to 100 pF,
       because at steps under a picosecond it stopped paced runs with a
       timestep too small.
     - The step check make steps (sizing/steps.tcl) runs each bench at the
       worst corner of its row on both kits, as committed and against a
       2 ps reference, and holds the figure within 2 % with the same
       firing. The table that it commits to Time steps of the benches is
       held current by tests/steps.test.
   * - L17
     - The switch of the SPAD model conducted both ways. Triggered while A
       was above Ve (the SPAD below breakdown, as during the dead time), it
       passed -699 uA for the 30 ps trigger and pulled A from 1.625 V to
       1.364 V at sky130 slow_cold, which a real SPAD cannot do.
     - moderate
     - The avalanche switch conducts only while the junction is above
       breakdown. A tanh of the excess over breakdown gates it, fully on
       from 40 mV.
     - The model tests spad-dead-* on both kits, at every corner and both
       values of Ve, trigger with A held at VDD and hold the branch
       current under 1 uA, with cases just under the limit and just past it
       in either direction. spad-peak-* triggers at rest and holds the peak
       within 1 % of Ve / R_S.
   * - L18
     - A 20 um SPAD (2.8 times the junction area) quenches in 310 ps on
       sky130 and 326 ps on SG13G2 at slow_cold and Ve 0.9 V. The
       specification's SPAD is 12 um, so this is no miss, but it bounds
       what the pixel serves.
     - note
     - The datasheet gives the largest SPAD diameter for which every row
       holds, from a sweep of the model's diameter.
     - Not built, held in ``vanq:view:datasheet_sky130`` and
       ``vanq:view:datasheet_sg13g2``, whose reasons name the OUT load and
       the SPAD diameter.
   * - L19
     - At 2 kohm of series resistance, sky130 slow_cold and Ve 0.9 V, the
       SPAD releases itself when A reaches Ve less 100 uA times R_S, and
       quench_ps stops there at about 240 ps. The loop then needs 627 ps
       to bring the excess below a tenth, 61 % apart from the current
       figure, which quench_agreement saw only at 1 kohm. OUT rose 1.4 ns
       after the trigger.
     - moderate
     - Own rows quench_agreement_rs (0.5 and 2 kohm) and
       quench_time_detect (trigger to OUT at VDD/2, at most 1 ns, at 0.5,
       1 and 2 kohm), with detect_ps read again from the raw file and
       held by quench_time_detect_raw. Inv2's PMOS on sky130 went from
       1/0.15 to 3.5/0.16 um for the latency. No size of the sense loop
       met the agreement without lengthening quench_time_rs (Sizing of the
       AQR pixel, Quench over the series resistance).
     - quench_time_detect and quench_time_detect_raw are met on the
       schematic of both kits, and quench_agreement_rs on SG13G2. On
       sky130 it stays in ``aqr_sky130:spec:quench_agreement_rs*`` at
       65.7 %, and the datasheet rows name the largest R_S served, 1.75
       kohm on sky130 and 2.25 kohm on SG13G2.

Extracted pixel on sky130
-------------------------

The sky130 pixel was then drawn and extracted with wire resistance. Its
wiring loads SENSE with 23.4 fF, A with 13.6 fF and DLY with 10.7 fF, as
much again as the devices on SENSE (Pixel layout, Extracted loads). The
first run on the extracted netlist missed rows that the schematic met. We
probed each miss on copies of the extracted netlist, and the fixes below
are in the schematic, the size table and the layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - E1
     - With VHOLD at VSS the dead time was 11.9 ns at slow_cold against
       at most 10 ns (7.50 ns on the schematic). After RESET had pulled A
       down, SENSE took 4.0 ns to return through Inv1's PMOS of 0.42/0.5
       against 45 fF, and Inv3 (0.42/1) took 1.4 ns to pull DLYB down and
       3.2 ns to pull it up again.
     - serious
     - A reset pull-up on SENSE: M13 (gated by A) from VDD in series
       with M12 (gated by DLYB) to SENSE, 1.0/0.15 each. It conducts only
       once DLYB has fallen and A has fallen below VDD less a PMOS
       threshold, so Inv1's trip for an avalanche stays where it was.
       M13 sits at VDD, so its channel couples A to U and not to SENSE
       while A rises. Inv3 went to 0.42/0.5 and M7 to 0.42/0.15, which
       discharge DLY and raise DLYB sooner.
     - dead_time_min on the extracted netlist, 7.84 ns at slow_cold in
       the run of Pixel layout, Rows on the extracted netlist.
   * - E2
     - The modes bench found no RESET fall within the 12 ns window of its
       first event at slow_cold and slow_hot, because RESET fell 12.1 to
       13.0 ns after the trigger with VHOLD at VSS. No case ran, so
       no_stuck and late_quench failed without a stuck pixel.
     - moderate
     - The changes of E1, after which RESET fell about 10 ns after the
       trigger at slow_cold in a probe.
     - no_stuck, met at every corner on the extracted netlist.
   * - E3
     - The case of the modes bench that triggers while RSTN is low gave
       358 ps from RSTN rising to the end of the avalanche, at slow_hot,
       against at most 300 ps (216 ps on the schematic). RESET fell
       through Nand1's two 1 um NMOS in 180 ps, and the avalanche then
       charged A to its latch point with SENSE still high.
     - moderate
     - Nand1's NMOS at 4.0 um, with RSTN's device at RESET and DLYB's at
       VSS, so that the late input of this case switches next to the
       output.
     - late_quench, met with 295.1 ps at slow_cold and Ve 1.0 V (Pixel
       layout, Rows on the extracted netlist), 1.6 % inside its limit.
   * - E4
     - At 2 kohm of series resistance the pixel does not fire at slow_cold
       and Ve 0.9 V, and the current quench takes 317 to 341 ps at tt,
       slow_cold, slow_hot and fast_cold. A rises only to Ve less
       I_LATCH R_S, barely past Inv1's trip (0.52 V), and the keeper M11
       (0.42/1, its gate on SENSE) sinks 15 to 39 uA of the avalanche
       current while SENSE is high. Neither the wiring on SENSE nor that
       on A alone is the cause: the extracted pixel without any wiring
       capacitance still did not fire, and without wire resistance or
       capacitance it fired.
     - serious
     - Not mended. Three attempts on copies of the extracted netlist: a
       keeper of M11 in series with a 0.42 um NMOS of 2 to 8 um gated by
       RSTN made the pixel fire at slow_cold after 2.4 to 4.1 ns and took
       the quench at tt and 2 kohm from 336 to 291 ps, but raised
       quench_agreement at 1 kohm and slow_cold from 46 to 54 %, past its
       limit; a weaker Inv1 PMOS (0.42/1 to 0.42/2), a wider Inv1 NMOS
       (2 x 9 um) and a wider M3 (4 um) did not make it fire; halving the
       wiring capacitance of SENSE took 17 ps off the quench at tt and
       2 kohm, which the floorplan cannot give without moving Inv1 next
       to M3.
     - Held in ``aqr_sky130:spec:quench_time_rs``,
       ``aqr_sky130:spec:recharge_time_rs``,
       ``aqr_sky130:spec:quench_time_detect`` and
       ``aqr_sky130:spec:quench_agreement_rs*`` with their extracted
       figures.

Review of the sky130 pixel as built after layout
------------------------------------------------

One reviewer with no part in the layout read the requirements, the plan,
the schematics, the layout notes and the benches, and showed each fault
below by a run on a copy of the extracted sky130 netlist. Probes of nine
crossings, a second photon across the end of the dead time, two new
Monte Carlo seeds, twice the OUT load and a 20 um SPAD found every binding
row held at 1 kohm. The fixes are in the schematics, the size tables, the
sky130 layout and the benches, and no limit changed. The figures of the
fixed pixel are from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Status and cover
   * - L20
     - Every event after the first had a shorter dead time than the first
       one after RSTN: 29.96 against 28.48 ns at tt and I_30, and 2.3 to
       2.6 ns apart at slow_cold. Z, between M9 and M10, floated at rest
       and shared its charge with DLY as the ramp started. Every bench
       measured the first event only, and on the second event the 40
       mismatch samples gave a mean less three sigma of -3.41 ns, past
       dead_time_spread_low.
     - serious
     - M9 (gate DLYB) at DLY and M10 (gate SENSE) at VDD, on both kits.
       On the extracted sky130 netlist that alone left every later event
       at I_30 0.34 to 0.44 ns short, because Z still followed DLY down
       through M9 at the end of each event and its rise at the next ramp
       coupled into DLY through 1.1 fF of wiring. The best device order
       still left 0.67 fF, mostly in M9's own tracks, so M15 (PMOS, gate
       on DLY) now returns Z to VDD once DLY is low. The deadtime,
       deadmc and settings benches fire a second event once the pixel is
       at rest, and the settings and mismatch rows read it.
     - Met. The own row dead_time_repeat (deadtime.repeat_ns, within
       -0.3 and +0.3 ns, every corner and both Ve) holds on the extracted
       sky130 netlist and the SG13G2 schematic, and dead_time_30,
       dead_time_40, dead_time_300, dead_time_spread and
       dead_time_spread_low read the second event (Pixel layout, Rows on
       the extracted netlist).
   * - L21
     - The extracted sky130 pixel served a much smaller series resistance
       than its schematic: at slow_cold and Ve 0.9 V quench_agreement was
       46.2 % at 1 kohm and 58.9 % at 1.25 kohm, and it did not fire at
       1.75 kohm. The channel floorplan put 23.4 fF of wiring on SENSE.
     - serious
     - The sense loop drawn as one cluster is the subject of its own
       issue and is not drawn yet. The heavier SENSE of L23 and L24 took
       quench_agreement at slow_cold to 51.4 %, and a shorter keeper
       (0.42/0.7) and M10 at 1.0 um brought it back.
     - Open. The largest series resistance served at every corner and
       both Ve on the extracted sky130 netlist is 1000 ohm, limited by
       quench_agreement at slow_cold and Ve 0.9 V, and the rows at 2 kohm
       stay
       in ``aqr_sky130:spec:quench_time_rs``,
       ``aqr_sky130:spec:recharge_time_rs``,
       ``aqr_sky130:spec:quench_agreement_rs*`` and
       ``aqr_sky130:spec:quench_time_detect``.

       Wiring alone does not reach 2 kohm. Scratch runs of
       benches/quench.sp at 2 kohm on copies of the extracted netlist of
       d3a01b3 (2026-12-24), with every capacitor on SENSE and A scaled
       and their wire resistance cut (to 0.3 of the extracted value with
       the capacitors halved, to 0.01 with them removed), gave:

       =========================== ============ ============ ==========
       Wiring of SENSE and A        tt, Ve 0.9   slow_cold,   slow_hot,
                                    quench       Ve 0.9       Ve 0.9
                                                              agreement
       =========================== ============ ============ ==========
       as extracted                 357.1 ps     no event     71.3 %
       halved                       315.1 ps     no event     57.6 %
       none (capacitors removed)    269.1 ps     agreement    42.0 %
                                                 72.1 %
       =========================== ============ ============ ==========

       With no wiring at all on SENSE and A the pixel fires at slow_cold
       and Ve 0.9 V, but A takes 944 ps to reach 90 % of VDD against a
       current quench of 263 ps, so the loop needs a change there as well
       as the floorplan.

       Two floorplans with the sense loop as one cluster of two rows (the
       PMOS row mirrored, each net at one track place across a row) were
       drawn on the branch i28, clean in DRC and LVS on sky130, and
       extracted (signoff extract for the first, Magic's extraction with
       the kit's own rules for the second and for the cut copy below; on
       the first both give the same figures): b1a195d, 641.2 um2 drawn,
       SENSE 23.9 fF,
       A 11.9 fF, quench_agreement 49.0 % at slow_cold, Ve 0.9 V and
       1 kohm; a7f1589, with Inv2 in the cluster, 642.4 um2, SENSE
       25.4 fF, A 12.5 fF. In the first, a copy with SENSE cut at the
       cluster's edge put 14.5 fF in the cluster and 9.6 fF in the
       channels, and 4.3 fF of the cluster's share on the track of Inv1's
       drains, between the VSS drops of its eight fingers.
   * - L22
     - The SG13G2 schematic kept the topology from before the sky130
       layout. With the sky130 wiring loads it repeated E2 and E3: RESET
       fell 15.8 ns after the trigger at slow_hot, the shortest dead time
       was 9.64 ns and late_quench read 329 ps at slow_cold.
     - serious
     - SG13G2 takes the sky130 topology: Nand1's NMOS at 3.0 um in two
       fingers with RSTN's device at RESET, M7 at 1.0/0.13, Inv3 at
       0.6/0.13 and 0.30/1.0, the reset pull-up M12, M13 and M14 at
       1.5/0.13, M9 at DLY, M10 at VDD and M15.
     - The SG13G2 schematic meets every row on its own. With the sky130
       wiring per net taken unchanged it meets every binding row but
       dead_time_spread, whose mean moves about 5 ns at currents found
       without the loads (finding L8), and misses the rows at 2 kohm
       narrowly (Pixel layout, SG13G2 with estimated wire loads). The
       SG13G2 layout is not drawn.
   * - L23
     - An RSTN pulse of 3 ns or less during a dead time did not re-arm the
       sky130 pixel: M12 was off while DLYB was high, so SENSE returned
       only through Inv1's weak PMOS, and M3 lifted A again when RSTN
       rose.
     - moderate
     - M14, a PMOS gated by RSTN from U to SENSE beside M12, on both
       kits. The shortest pulse that re-arms the extracted sky130 pixel
       is 0.9 ns at slow_cold (0.5 to 0.8 ns at the other corners), found
       on the netlist of commit e86af25. 0.5 ns re-armed the SG13G2
       schematic at every corner and Ve 0.9 V before its Inv3 took its
       present sizes. The datasheet states 1.5 ns, rstn_width in each
       kit's bench settings.
     - Met. The modes bench pulls RSTN low for rstn_width in a dead time
       at the longest setting and counts a pixel that is not re-armed or
       not at rest afterwards in no_stuck, on both kits.
   * - L24
     - A photon during the reset pulse was held by M4 and time-stamped
       only when RESET fell, 2.96 ns after the trigger at tt and 5.12 ns
       at slow_cold. The reset pulse was 2.6 ns at tt and 4.2 ns at
       slow_cold on the extracted sky130 netlist, 2.0 ns of it DLYB
       rising through Inv3's PMOS of 0.42/0.5.
     - moderate
     - M7 and Inv3's PMOS at 1.0/0.15 and M12, M13 and M14 at 2.0/0.15 on
       sky130, and the SG13G2 sizes of L22. A probe put the pulse at
       1.11 ns at tt and 1.69 ns at slow_cold on the extracted sky130
       netlist, and at 0.64 to 1.57 ns on the SG13G2 schematic with the
       wiring loads.
     - Met. The modes bench prints reset_ns, the wider reset pulse of
       its two reference runs, and the own row reset_window holds it at
       most 2 ns at every corner and both Ve in both configurations.
   * - L25
     - OUT falls slowly, 0.86 to 1.62 ns from 90 to 10 % at 100 fF over
       the crossings, and at 200 fF the latency reached 1073 ps at
       slow_cold.
     - note
     - The datasheet states the OUT edges at 100 fF and the largest OUT
       load.
     - Open, held in ``vanq:view:datasheet_sky130`` and
       ``vanq:view:datasheet_sg13g2``.
   * - L26
     - The crossing of passives against transistors tests nothing on this
       pixel, which holds no kit resistor or capacitor.
     - note
     - The crossings run scales the SPAD capacitance and the OUT load by
       20 % against the device corners and says that res and cap do not
       apply.
     - Open, held in ``vanq:crossings``.
   * - L27
     - An event starting within a few nanoseconds after an OUT pulse has
       a longer dead time, because node Y recovers slowly through M5.
     - note
     - Stated in Vanq, Pixel.
     - No row measures it.

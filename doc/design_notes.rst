====================
Enacel design notes
====================

Each design failure met on the way is kept here with its cause and its fix.
Figures name the command that made them. All figures are from the schematic.

1 Blocks
========

1.1 ota_rfc
-----------

Cause: with six or nine OTA copies in one deck the operating point failed,
and ngspice fell back to an unsettled transient that reported a false 29 MHz
UGF at slow_cold.
Fix: one OTA instance in ``ota1_ac``, run phase by phase with ``alter``, a
1 TOhm shunt on every node, and a check that voids both margins if the output
common mode is more than 0.1 V off vcm.

Cause: a voltage injection alone at the cmc gate read a loop gain of about 1
up to 10 GHz, because both sides of that break are capacitive.
Fix: the common-mode loop is measured with a voltage and a current injection
and the two are combined (Middlebrook).

Cause: 1u/1u feed-forward devices carried 33 of the 37 uA branch current at
fast and starved the cascodes.
Fix: 0.5u/1.5u devices, which carry 0.9 to 14 uA across the corners. Their
zero then sits far above every crossover, and removing them moves the p2
margin at typ from 74.45 to 74.38 deg only (``signoff sim`` of ``ota1_ac``
with and without M17/M18). The feed-forward path is in the circuit but does
little at this bandwidth.

Cause: a PMOS cascode gate at 1.94 V left the K-mirror outputs with 0.37 V.
Fix: that bias moved to VDD - 1.55 V, about 0.5 V across the mirrors.

1.2 First integrator noise
--------------------------

Cause: the on-resistance of the Cint1 switches turns the p2 load resistive
above about 100 MHz, so the OTA noise at x1 ran flat to 1 GHz. The noise
bench gave 9.47 aF at typ, against the 10 aF limit.
Fix: 2 pF of cap_cmim on each x1 output (``XClp``, ``XCln`` in integ1).
``signoff sim signoff/enacel.toml noise`` then gave 5.54 aF at typ and
6.95 aF at slow. The open-loop UGF fell from 178 to 55 MHz, still above the
25 MHz limit, and the common-mode margin rose from 74.5 to 88.5 deg at typ.

1.3 ota_fc and integ2
---------------------

Cause: the first cascode bias diodes left the sinks 0.23 V of Vds at typ.
Fix: weaker diodes (vcn 1u/4u, vcp 1u/1.6u), about 0.5 V on the sinks.

Cause: a DAC step of one sign every cycle drove x2 to 1.96 V differential in
``integ2_step``.
Fix: the bench alternates the DAC sign and takes b2 from the alternating sum.

1.4 Digital blocks
------------------

Cause: the comparator decided +1 mV wrongly because the NAND SR latch loaded
the StrongARM outputs unequally in its two states.
Fix: two buffer inverters on each side ahead of the latch.

Cause: an inverter-chain early lead spread from 0.90 ns at fast to 2.15 ns
at slow.
Fix: an rppd and cap_cmim delay, 1.07 to 1.84 ns over the corners.

Cause: vcm sat 37 mV high, then 32 mV low, through the PMOS level-shift
diode's body effect and the uncascoded sink.
Fix: PMOS wells tied to their sources and a cascode on the sink, vcm within
4 mV of VDD/2 at every corner.

Cause: the comparator clock lat came out inverted, high during p1, because
three inverters followed its NOR.
Fix: two inverters.

Cause: the redrawn clock generator gave a 2.17 ns gap at fast and a 2.04 ns
early lead at slow with its first resistor lengths.
Fix: feedback rppd lengthened from 40 to 60 um and lead rppd shortened from
26 to 22 um, giving gaps of 2.86 to 4.68 ns and leads of 1.07 to 1.81 ns.

Cause: the redrawn drivers had 0.117 ns of EXP/EXN skew at typ, the
NMOS-pass path being faster than the PMOS-pass path.
Fix: select PMOS 2u/10u, ph inverter 1.5u/3.75u and data-buffer PMOS 7u,
0.024 ns at typ and 0.17 ns or less at the other corners.

Cause: the bit register failed to capture a 0 at slow_cold, its master node
stuck at 1.54 V below the NAND threshold.
Fix: a stronger PMOS pass and a NAND with a 3u PMOS, which pass at all four
corners.

2 Simulation
============

2.1 Step size
-------------

Cause: ``.tran 0.2n 9.3u`` makes 0.2 ns the largest step in ngspice, so the
``integ1`` bench took 9 min 53 s.
Fix: ``.tran 1n T 0 20n`` with default tolerances, 1 min 6 s; the
``reltol=1e-4`` of the first configuration was dropped.

2.2 Noise bench
---------------

Cause: the switched-capacitor CMFB has no DC path, so in ``.op`` the 1 TOhm
shunt pulled cmc to ground and both OTA outputs to the rail.
Fix: a copy of the CM loop sets cmc at DC through a noiseless 1 GOhm.

Cause: the first noise deck named a source with no AC value as the noise
input, and ngspice ran no noise analysis.
Fix: a separate source with ``ac 1`` as the input.

Cause: the first ``ota1_ac`` deck swapped p1 and p2 in the instance ports,
so both switch sets were on at once.
Fix: one OTA instance whose phase levels the control block sets.

Cause: ``onoise_total`` is an rms voltage, and the first post script took its
square root a second time.
Fix: read it as it is.

2.3 Modulator run time
----------------------

The first modulator transient at typ (451 transistors) took 68 s of CPU for
12 clocks, about 21 CPU minutes for the 222 clocks, against the 3 minutes of
the plan. Nearly all timepoints fall in the 10 ns after each CLK edge, 85 per
edge. The clock generator, drivers and bit register were redrawn with fewer
devices and fewer stages in series (142 to 66, 36 to 20 and 30 to 15
transistors), and the whole modulator went to 272 transistors and about
2.2 CPU seconds a clock.

2.4 Whole-circuit transient stops at a clock edge
-------------------------------------------------

Cause: the modulator transient stopped with 'Timestep too small' at a CLK
edge, after 5 to 66 clocks, in every setting tried. With ``set ngdebug`` the
solution is NaN at every node at that point, and the node that ngspice
names is only the first in its list (vddi; clk with an ideal supply; IREF
with ideal supply and clock). The same deck with every sg13_hv device swapped
for a generic BSIM4 card, as a diagnostic outside the project, ran 60 clocks
clean, so the NaN comes from the kit's PSP devices under ngspice, not from a
floating node of the circuit. Removing any single block, the kit resistors,
the decoupling capacitor, the 1 TOhm shunt or the wire loads did not stop
it. Looser tolerances (reltol 2e-3 to 5e-3, abstol 1e-9 to 1e-11) made it
stop sooner.

Settings tried on 60 to 100 clocks at typ, each a direct ngspice run of the
modulator deck with one thread:

=========================================  ===============================
Setting                                    Result
=========================================  ===============================
trap, largest step 20 ns                   stops at 9.2 us
trap, largest step 1 to 10 ns              stops at 1.8 to 11 us
trap, reltol 2e-3 or 3e-3                  stops at 0.6 to 2 us
gear, largest step 20 ns                   stops at 6.4 us
gear, reltol 1e-4, largest step 20 ns      stops at 9.6 us
gear, largest step 5 or 10 ns              stops at 10.2 to 10.8 us
gear with KLU, largest step 2 ns           stops at 19 to 26 us
gear, largest step 2 ns, sparse solver     100 clocks clean
gear with KLU, largest step 1 ns           100 clocks clean
backward Euler                             too slow (3.8 us in 150 s)
=========================================  ===============================

Fix, partial: the modulator and startup decks use gear with a 2 ns largest
step and ngspice's default sparse solver, the most robust setting found. The
shorter ``integ1`` bench stopped at the same kind of edge at fast, at 9.2 us,
2 ns after its last measurement, so it now ends at 9.198 us. The root cause
inside the PSP evaluation was not found, and this stays open.

With that setting, ``signoff sim signoff/enacel.toml modulator --corner typ
--at dcfs=-0.5,0,0.5 --samples 0`` gave the following.

==========  =====================================================================
dcfs        Result
==========  =====================================================================
0           all 222 clocks, density 0.5000 weighted and plain, error 0.0000,
            offset 0.00 % FS, power 1.642 mW, Cref1 39.06 fF
-0.5        stops at 41.2 us (clock 103); the 80 clocks after the 20 settling
            clocks give a plain density of 0.3750 against 0.3752
+0.5        stops at 30.2 us (clock 75); 52 clocks give 0.6346 against 0.6248
==========  =====================================================================

``signoff sim signoff/enacel.toml startup --corner typ`` stopped at 54.6 us
(clock 136), after 103 counted clocks with a plain density of 0.6214 against
0.6248. The partial figures come from the bitstreams that the stopped runs
left (read with ``enacel.measure``). They show a working loop, but they are
not the rows' figures, which need the full 200 clocks, and those rows stay in
signoff/pending.

2.5 Run time
------------

The first full 222-clock modulator transient at typ (dcfs = 0, the run
above) took 18.1 minutes of wall time and about 18 CPU minutes, against the
3 CPU minutes of the plan, with three other runs on the machine. The largest
step of 2 ns that keeps the run alive sets most of the timepoints (about 200
a clock plus the edges). CI runs 36 such transients (12 for density, 20
mismatch samples for offset, 4 for start-up), so each is capped at 12 minutes
in signoff/enacel.toml, which keeps CI near an hour on 8 cores. A run that
reaches the cap fails and its rows stay in signoff/pending.

A whole ``.ci/run`` on a clean clone took 30.7 minutes and ended SIGNOFF
OPEN, with 20 of the 35 spec items met and every other one listed in
signoff/pending. Of its 37 modulator and start-up transients, 30 stopped on the NaN
between 1.4 and 58 us and 7 reached the 12-minute cap (among them the typ
dcfs = 0 run that completes when run alone), so CI measured none of the
modulator rows.

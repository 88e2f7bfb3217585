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

Cause: the feed-forward pair sat in parallel with the NMOS cascodes, its
sources on the sink nodes. The sinks fix the branch current, so below the
sink-node pole they took the pair's signal back, and Gm was 567.00 uS with
the pair and 566.88 uS without it at typ.
Fix: the pair (12u/0.5u, the quadruplet's size) has its own 20 uA tail and
feeds the folding nodes beside XM3 and XM6, so its signal reaches the
outputs through the PMOS cascodes without passing the K mirrors, and the
sinks are out of its path. A diode beside the sink replica moves it to 1/4,
because the output branches now carry 40 uA. The supply current is
unchanged. The pair carries 12.1 % of the UGF at typ and 12.7 % at slow, and
the slow noise estimate falls from 6.95 to 6.63 aF. It buys bandwidth and
noise, not margin: the lowest margin is 1.7 deg lower at typ and 2.1 deg
lower at slow (70.28 and 64.75 deg). Drains on the outputs, tried first, cost
11 dB of gain through the pair's output resistance. Figures from
``signoff sim signoff/enacel.toml ota1_ac --corner typ,slow`` and the noise
bench at slow, which ``ota1_ac`` now runs with and without the pair.

Cause: with its own tail, the pair still landed on the folding nodes fn and
fp beside XM3 and XM6. Its signal passed the folding and mirror poles with
the direct path's, so it was a third input pair that added no zero, and it
cost 3.2, 3.3, 3.2 and 4.1 deg of margin at typ, slow, fast and slow_cold
(``ff_pm_gain_deg`` of the CI run of the model and decimator). The share row
also compared the extracted OTA with the schematic core, so extraction
counted as the pair's.
Fix: in three steps, recorded below. Every attempt was a direct ngspice run
of the ``ota1_ac`` deck as committed on a schematic variant of ota_rfc,
with the path's gates driven and held, outside the project.

* The p1 network was made faster first. The 4u/8u auto-zero switches
  (1288 Ohm at slow) against the series of the 2 pF load and the sense node
  put a pole at 103 MHz at slow in the unity-gain p1 loop, which set the
  lowest margin at every corner (64.75 deg at slow). 16u/32u switches
  (340 Ohm) move it to 381 MHz. ``ota1_ac`` prints this pole as
  ``f_net_mhz``, from the switch resistance and the two capacitances read
  at 1 MHz.
* Attempt 1. The path (XM17, XM18) drives the outputs through NMOS cascodes
  of its own, and its tail XM19 replaces the sinks as the CMFB device, so
  the whole output-branch current runs through it at no extra supply
  current. Its pair first sat in triode, because the cascode bias was the
  old sinks' 1.39 V (49 dB of gain), and with two stacked diodes it was in
  triode again at fast (54 dB), where the input common mode follows VDD/2.
  The cascode gate now rides on the pair's common source through the diode
  XMb4, which keeps about 0.3 V across the pair at every corner. With the
  quadruplet at 25 uA a device and 0.5 um mirrors, the path cost 2.0 deg at
  typ and 4.2 deg at slow, because the mirror and folding poles sat far
  above the crossovers.
* Attempt 2. The quadruplet at 12.5 uA a device (8u/0.5u) and the K mirrors
  at 10u/2u bring the mirror pole near the crossovers, and a 64u/0.5u path
  pair in weak inversion gives alpha of about 0.5. Lowest margin 69.3 to
  70.5 deg with 3.4 to 8.3 deg bought, the thinnest at slow and slow_cold.
* Attempt 3, the circuit as built. Mirrors at 10u/2.5u and a 48u/0.5u pair:
  67.98 to 69.19 deg with 5.99 to 10.87 deg bought on the schematic. The
  path carries about 40 % of the loop gain at the p2 crossover. The OTA
  draws 143.6 uA at typ against 243.1 uA before (``idd_ua``, schematic; 150.9
  uA extracted).

On the extracted cell (``signoff sim signoff/enacel.toml ota1_ac --corner
typ,slow,fast,slow_cold`` on the commit that brought the path) the lowest
margin is 67.1 deg at slow and 67.6 to 68.9 deg elsewhere, of which the path
buys 7.8 to 12.8 deg, and the UGF with the p2 load is 29.8 to 43.1 MHz. With
the path held the lowest margin is 56.2 to 59.3 deg, so the path is what keeps
the OTA above the locked 60 deg. With the extracted OTA (``signoff sim
signoff/enacel.toml integ1 noise --corner typ,slow,fast,slow_cold``) the
integ1 step overshoot is 3.0 to 4.2 % (7.5 % before at slow in p1), the
retention falls to 0.9994 to 0.9995 (0.9996 to 0.9997 before) with the
lower gain, and the noise estimate is 3.09 to 4.81 aF (4.21 to 6.63 aF
before).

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

Cause: ``integ2_step`` drove integ2's switch gates and DAC2 plates from ideal
sources, so the a2 row never saw the real phases or the plate multiplexer.
Fix: the bench runs integ2 from the clock generator (CLK and reset through
50 Ohm with 1 ns edges) and its plates from platemux, fed by the comparator
and bit register as in the modulator, on an alternating bit. a2 reads 0.4991
to 0.4994 over the corners, as before. A corner now costs 4.4 CPU minutes
(the typ deck of the CI run, run again alone with ``ngspice -b``) against a
few seconds.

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

Cause: the bias mirrors took their Vds from the drop across an rhigh
cascode resistor. With its -2300 ppm/K and wide corner spread the drop was
shortest at slow, where the mirrors sat 24 to 40 mV inside triode, and
longest at slow_cold, where the VCM follower's sink cascode kept only 98 mV.
Fix: an rppd resistor of 185 um, about 48 kOhm, whose drop follows the
cascode Vgs over the corners, and a PMOS level shift and follower three
times wider, whose lower Vsg lifts the follower's sink at slow_cold. Every
mirror now sits 0.116 V or more above its Vdsat and every cascode 0.127 V or
more (PSP vdss, ``signoff sim signoff/enacel.toml bias --corner
typ,slow,fast,slow_cold``), and the sink current moves by 78 nA instead of
207 nA over the pin range at typ.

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

Cause: the DAC1 drivers reused the excitation's output stage, sized for
2.34 pF, on about 60 fF of Cref1 and wiring, so the DAC1 plates switched in
0.2 ns against about 3 ns for EXP and EXN.
Fix: size parameters on the driver's output stage, whose defaults keep the
excitation as it was, and narrow long devices on the DAC1 instance
(0.3u/1.3u and 0.9u/1.2u, one finger). The DAC1 crossings now lie within
0.36 ns of the excitation's and the 10 to 90 % edges within 0.81 ns at every
corner (``signoff sim signoff/enacel.toml drivers --corner
typ,slow,fast,slow_cold``).
The offset bench, run over its 20 samples at typ (``signoff sim
signoff/enacel.toml offset --corner typ``), showed that neither edge costs
offset. With the fast DAC1 edges (and the schematic OTA of that time) the
offset was -0.058 % of full scale on average with a sigma of 0.056 %, so
-0.225 to +0.110 % at 3 sigma. With the matched edges and the drawn OTA it is
-0.030 % with a sigma of 0.036 %, -0.137 to +0.077 % at 3 sigma, against
+-5 % (stretch +-1 %).

Cause: the comparator output v changes in the p1-to-p2 gap, 2.3 to 3.6 ns
before p2 rises, and the DAC2 plates were driven as v XOR p2. A changed bit
moved a plate to the new level in the gap and back again when p2 rose.
Fix: a plate multiplexer (``platemux``) takes the p2 level from v, as
before, and the level outside p2 from the registered bit BS, which equals v
during p1 and holds through the gap. A plate now moves once or not at all,
at the phase edge, and its levels at the end of p2 and in p1 are those of
the old drive. The ``dac2_timing`` bench runs the clock generator,
comparator and bit register on a pattern with changes and repeats, and
counts at most one change around each gap at every corner, against two for
a copy of the old drive in the same bench.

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

Cause: the copy of the CM loop in ``ota1_ac`` and ``noise`` held the output
common mode near vcm with a loop gain of 2, while the real switched-capacitor
CMFB settles elsewhere and not alike in both phases. A 14-clock transient of
integ1 under its real CMFB at typ settled at 1.6551 V late in p1 and 1.6436 V
late in p2, and the AC deck sat 9.1 mV from it in p1.
Fix: both benches first run 24 clocks of the integ1 fixture with no charge
step, in checkpointed segments, and their CM copy (loop gain 20) then holds
the output common mode at the settled level of each phase. The output common
mode then agrees within 0.25 mV and cmc within 1.6 mV at typ (``signoff sim
signoff/enacel.toml ota1_ac noise --corner typ``), with 0.2 mV of drift over
the last four clocks. The transient adds about 2 CPU minutes to each run of
either bench.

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

Fix: the modulator and startup benches run as checkpointed segments
(section 2.6), with gear, a 2 ns largest step and ngspice's default sparse
solver as the first rung, the most robust single setting found. The shorter
``integ1`` bench stopped at the same kind of edge at fast, at 9.2 us, 2 ns
after its last measurement, so it ends at 9.198 us. The root cause inside
the PSP evaluation was not found.

Before the segments existed, ``signoff sim signoff/enacel.toml modulator
--corner typ --at dcfs=-0.5,0,0.5 --samples 0`` completed only at dcfs = 0.
The run at -0.5 stopped at 41.2 us (clock 103) and the one at +0.5 at 30.2 us
(clock 75). The start-up run stopped at 54.6 us (clock 136).

2.5 Run time
------------

The first full modulator transient at typ (dcfs = 0, unsegmented) took 18.1
minutes of wall time, against the 3 CPU minutes of the plan. The same deck,
run again for 223 clocks with six to eight other runs on the 8 cores, took
31.3 CPU minutes (1876 s of transient analysis, 98272 timepoints). The cause
of the difference between the two timings was not looked into; every later
figure in these notes was taken with the machine loaded in the same way.

One 10-clock segment at typ accepts about 450 timepoints a clock. About 200
come from the 2 ns largest step, and about 120 fall in the 10 ns after each
CLK edge, where the clock generator, the drivers, the comparator and the
switches move one after another. Each point takes 4.2 Newton iterations, and
device evaluation is 75 of the 90 s (the PSP devices bring seven internal
nodes each, so the matrix holds about 2450 rows for 272 transistors). Solver
options were tried on that segment (``ngspice -b`` of the saved segment deck,
one thread).

=========================================  ==========  ==========================
Option, with gear and 2 ns                 CPU time    Result at the segment end
=========================================  ==========  ==========================
none                                       86 s        reference
trtol=14                                   72 s        same bits, x1 within 4 uV
reltol=2e-3                                72 s        same bits, x1 within 2 uV
chgtol=1e-13 abstol=1e-10                  71 s        same bits, x1 within 11 uV
largest step 5 ns                          75 s        same bits
tstep 10 ns                                86 s        same points
trtol=14 with chgtol and abstol            39 s        wrong bits, x1 collapsed
=========================================  ==========  ==========================

None was adopted. Each single option saves less than a fifth, and the only
large saving came with a wrong result, so the default tolerances stay and the
run time is taken as it is. Fewer devices switching at each edge is the
remaining lever.

2.6 Checkpointed whole-circuit runs
-----------------------------------

Cause: the stops of section 2.4 fall on different clocks from run to run, and
once Newton has diverged ngspice retries from the diverged iterate, so no
single setting carries 222 clocks.
Fix: ``enacel.checkpoint`` runs the modulator and start-up benches as
segments of 10 clocks (the first ends just after reset is released). Each
segment ends 10 ns before a rising CLK edge, late in p2, and writes every
circuit node to a binary raw file. The next segment starts from those
voltages through ``.ic``, solved by an operating point, with its clock
delayed 10 ns and reset held released. About 175 nodes take ``.ic``: the
PSP internal nodes, branch currents and the nodes that bench sources drive
do not. A segment that stops, or leaves a NaN, is run again alone from the
same checkpoint with the next rung of a fixed ladder of largest steps (2, 1,
0.5, 0.25 and 0.125 ns, gear throughout), and a segment that exhausts the ladder
fails the run. A source with a corner at every checkpoint instant puts an
exact time point there, so a run that stops keeps a restart state at the
last checkpoint it passed. The run is kept up to that checkpoint, the next
rung runs from there to the first checkpoint after the stop, and the chain
goes on from there on the first rung. The first segment, which holds reset
and the supply ramp, is always rerun whole. Bits and supply power are
joined over the segments, with the repeated point at each join dropped.

A segmented run matches an unsegmented one. At typ and dcfs = 0 the
unsegmented deck above completed 223 clocks, and its 200 counted bits are
identical to those of the segmented run. Over the first three segments of
the same netlist, the differential x1 at each checkpoint is within 1 uV of
the unsegmented run and x2 within 7 uV, and the common mode within 0.1 mV.
At +0.5 of full scale the segmented run gives a weighted density of 0.62455,
equal to the figure of an earlier prototype of this scheme.

Most segments finish on the first rung. The table below lists the segments
that needed a smaller largest step in each run of the first circuit, before
the review's repairs and the drawn OTA, when a stopped segment was rerun
whole (segment numbers count from 1; segment 1 ends at clock 3 for the
modulator and at clock 13 for start-up, and every later one holds 10
clocks), with the CPU time of the whole run.

=========  ===========  ==========================================  ========
Corner     Run          Segments and rung used                      CPU min
=========  ===========  ==========================================  ========
typ        dcfs -0.5    11 at 1 ns                                  34.6
typ        dcfs 0       22 and 23 at 1 ns                           35.4
typ        dcfs +0.5    16 at 1 ns                                  34.3
typ        startup      16 at 1 ns                                  34.5
slow       dcfs -0.5    none                                        28.8
slow       dcfs 0       none                                        28.6
slow       dcfs +0.5    none                                        28.7
slow       startup      none                                        28.4
fast       dcfs -0.5    3 and 7 at 1 ns, 2 and 13 at 0.5 ns,        43.6
                        20 at 0.25 ns
fast       dcfs 0       5, 8 and 15 at 1 ns                         33.4
fast       dcfs +0.5    16 at 1 ns, 23 at 0.5 ns, 20 at 0.25 ns     44.2
fast       startup      1 and 18 at 1 ns, 11 and 23 at 0.5 ns,      42.1
                        7 at 0.25 ns
slow_cold  dcfs -0.5    10, 12, 15 and 21 at 1 ns, 1 at 0.5 ns      33.2
slow_cold  dcfs 0       2, 15, 16, 17 and 23 at 1 ns                33.7
slow_cold  dcfs +0.5    10 at 1 ns                                  29.6
slow_cold  startup      none                                        34.5
=========  ===========  ==========================================  ========

The fast corner needs the smallest steps, and three of its runs reached
0.25 ns, the fourth rung. A fifth rung of 0.125 ns was added to the ladder
after those runs, so that a segment has one more chance before the run
fails. It has not been needed yet.

With the drawn OTA and the kept-checkpoint reruns, the runs of a whole
``.ci/run`` on a clean clone (the commit that brought the model, empty HOME,
CI=true) needed these spans on a smaller step (clock spans, every other span
on 2 ns). The runs are deterministic: the typ runs of an earlier clean-clone
test of the same circuit needed the same spans.

=========  ==========  ===================================================  ========
Corner     Run         Spans and rung used                                  CPU min
=========  ==========  ===================================================  ========
typ        dcfs -0.5   38-39, 76-77, 135-136, 138-139, 183-184, 190-191     43.1
                       at 1 ns
typ        dcfs 0      65-66 at 1 ns                                        40.2
typ        dcfs +0.5   72-73, 155-156 at 1 ns                               41.4
typ        startup     61-62 at 1 ns                                        18.2
slow       all three   none                                                 38.5 to
                                                                            38.7
slow       startup     none                                                 17.4
fast       dcfs -0.5   0-3, 42-43, 127-128, 167-168, 189-190, 221-222 at    49.3
                       1 ns; 11-12, 39-40, 47-48, 80-81, 94-95, 174-175,
                       188-189 at 0.5 ns
fast       dcfs 0      136-137, 153-154, 195-196, 211-212 at 1 ns           43.2
fast       dcfs +0.5   19-20, 155-156, 160-161, 218-219 at 1 ns; 147-148    38.3
                       at 0.5 ns
fast       startup     29-30, 62-63 at 1 ns; 0-13 (the first segment,       24.4
                       rerun whole) and 97-98 at 0.5 ns
slow_cold  dcfs -0.5   11-12, 14-15, 16-17, 39-40, 42-43, 75-76, 135-136,   39.6
                       136-137, 187-188 at 1 ns
slow_cold  dcfs 0      67-68, 135-136 at 1 ns                               37.8
slow_cold  dcfs +0.5   81-82, 112-113, 134-135 at 1 ns                      37.1
slow_cold  startup     15-16, 40-41, 42-43, 65-66, 91-92 at 1 ns            22.0
=========  ==========  ===================================================  ========

No span needed more than the third rung (0.5 ns). The integ1 retention run
that the modulator bench makes for the model needed 1 ns for its first
segment at fast, and the CPU column leaves out those block runs (1.5 to
2.3 CPU minutes a run).

2.7 Short benches in segments
-----------------------------

The ``offset`` and ``integ1`` benches run through the same
``enacel.checkpoint`` code, each with a fixture of its own
(``benches/frontend.sp`` and ``benches/integ1.sp``), so that neither is cut
short to dodge a stop. The offset run holds 34 clocks in segments ending at
clocks 4, 14, 24 and 34. Every segment starts on an even clock, so the
alternating DAC1 bit, a pulse source of two clock periods, stays in step
across the joins. The integ1 run holds 24 clocks (segments ending at 4, 14
and 24), and its charge-step source takes its settled level as a parameter
in the later segments.

On the circuit of the previous section, the segmented ``integ1`` bench
gives the same retention at typ as the single deck (0.99947). Its p1
overshoot reads 0.37 % against 0.16 %, and its p2 overshoot 0 against
0.06 %, because the 2 ns largest step resolves the step response that the
20 ns step of the deck sampled coarsely (``signoff sim signoff/enacel.toml
integ1 --corner typ``, before and after).

A mismatch sample draws the same devices in every segment, because each
segment includes the kit header with its seed, the cell netlist and the
fixture in the same order. This was checked on sample 3 of the offset
bench at typ: the same deck run unsegmented with a 2 ns largest step stopped
at 8.40 us (clock 21), as section 2.4 leads one to expect, and up to that
point its differential x1 at the end of every p2 is within 1.4 uV of the
segmented run. Unsegmented with a 1 ns and a 0.5 ns largest step it
completed all 34 clocks, and x1 at the end of every counted p2 is within
2.0 uV of the segmented run. The ramp of x1 is 34.45 and 34.40 uV a cycle
against 34.32 uV segmented, so the offset read from it agrees to 0.4 %.
The comparison is a direct ngspice run of the segment decks of that sample,
outside the project.

2.8 Continuous integration time
-------------------------------

CI makes 16 whole-circuit runs (three inputs at four corners and start-up
at four corners) and 20 offset samples, beside the short benches, on 8
cores. Before the OTA was drawn a whole ``.ci/run`` took 77.8 minutes, with
runs of 28 to 44 CPU minutes.

Cause: the drawn OTA made every whole-circuit run slower. Its extraction
splits the matched devices into halves, which adds PSP instances (about
14 % more CPU a segment, section 3.1), and the extracted netlist stopped
more often: in a full ``.ci/run`` of the first commit with the drawn OTA
the runs took 38.6 CPU minutes at slow (no stop), 46.4 to 47.5 at typ (3 to
7 stops) and 56.0 at fast with 0 of full scale (6 stops), and fast at -0.5
had passed 50 segment runs. That run was stopped after 90 minutes, with
start-up not begun, on course for well over the 120 minutes that a CI run
may take.
Fix: a stopped segment keeps its run up to the last checkpoint it passed
(section 2.6), so a stop costs the rerun of one or two clocks rather than
of the whole segment, and the start-up bench counts 100 clocks after its 20
settling clocks instead of 200. The start-up row judges whether the
modulator starts from a dead supply; the density rows at every corner keep
their 200 counted clocks.

With those two changes the CI run of that code (the landing after the
drawn OTA) passed in 4916 s, 81.9 minutes, as CI reported it.
The CI time stays far above the 30 minutes that CI aims at and above 60
minutes, because a 223-clock run costs four to six times the 10 CPU minutes
aimed at, and 16 of them run two deep on 8 cores. A faster circuit at the
switching edges is the remaining lever (section 2.5).

The model's block runs add 1.5 to 2.3 CPU minutes to each modulator run, and
the decimator's flow about 7 minutes on two cores. A whole ``.ci/run`` of the
commit that brought them, on a clean clone with an empty HOME and CI=true,
took 95.9 minutes (722 CPU minutes) and ended SIGNOFF PASS for both
configurations, with the spec group of signoff/enacel.toml taking 5600 s.
Other simulations shared the machine during the first part of that run. A
second whole ``.ci/run`` on a clean clone of the final code, after a review
that changed no figure, ran alone: 76.5 minutes (586 CPU minutes), every
figure identical, the modulator runs 29.4 to 39.7 CPU minutes and the
start-up runs 16.1 to 20.9. That leaves about 40 minutes of the 120 that a
CI run may take; the tables of section 2.6 hold the CPU times of the first
run.

The feed-forward OTA, the CMFB transients of ``ota1_ac`` and ``noise``, the
clocked ``integ2_step`` and the removal of p1e changed the cost. A whole
``.ci/run`` on a clean clone of the commit that recorded the solver
settings, alone on 8 cores with an empty HOME and CI=true, took 81.5 minutes
(4890 s) and ended SIGNOFF PASS for both configurations (spec 50 of 50 in
4724 s, faults 3 of 3). Its modulator runs took 27.3 to 32.7 CPU minutes
(29.4 to 39.7 with the first drawn OTA), and its start-up runs 16.2 to 19.4
(16.1 to 20.9). Each of the eight ``ota1_ac`` and ``noise`` runs adds about
2 CPU minutes for its transient (the whole noise bench took 2.1 CPU minutes
at typ, alone), and each ``integ2_step`` corner about 4.4. The CI
time is 5 minutes above the 76.5 of the run alone before, and stays under
the 90 minutes allowed for it.

Cause: ``make sim`` and ``make bench``, tried on a fresh clone, stopped at
once, because no target built the drawn OTA1 that signoff/enacel.toml
names, so every run reported no file build/layout/ota_rfc.gds.
Fix: every target that simulates depends on ``layout``, whose GDS depends on
the layout script and the schematic; tests/test_make.py checks that ``make
-n -B`` lists the layout build before the first simulation of each.

Cause: ``.ci/run`` with a bare system PATH stopped at its first pip install,
because Debian's Python refuses installs into the system (externally
managed).
Fix: the packages go into a virtual environment in build/venv, made with
python3-venv (installed when missing), which then leads PATH. The install
stage and pytest were run that way with Debian's Python 3.13 and an empty
HOME; the full ``make test`` ran with the machine's own PATH.

2.9 Crossed corners
-------------------

The locked corners move process, supply and temperature together.
``make crossed`` runs every block's short bench once, outside CI, at six
corners that cross them within the specification's ranges
(benches/crossed.toml): ss at 3.6 V and -40 C with wcs passives, ff at
3.0 V and 105 C with bcs passives, ss at 3.0 V and 105 C with bcs passives,
ff at 3.6 V and -40 C with wcs passives, and sf and fs at 3.3 V and 27 C.
The benches were ota1_ac, ota2_ac, clockgen, comparator, drivers,
dac2_timing, bias, integ2_step, integ1 and noise, with the drawn OTA1, and
the offset bench at dC = 0 without mismatch.

Every block works at every crossed corner, and every row but one is met.
The bias mirrors keep only 0.042 V of Vds - Vdsat at ss, 3.0 V and 105 C
with bcs passives, and 0.052 V at ff, 3.0 V and 105 C with bcs passives,
against the project's own 0.1 V. The hot corner raises Vdsat while the bcs
rppd shortens the cascode resistor's drop. The mirrors stay in saturation
and the sink currents within 0.3 % of 20 and 10 uA there, and a longer
resistor would take the room of the VCM follower's sink cascode at
slow_cold, so this case is listed in signoff/pending rather than mended.
The closest of the other figures are the integ1 p1 overshoot (8.4 % at ss,
3.0 V, 105 C, bcs, against 10 %), the OTA1 margin (63.0 deg there, against
60) and the EXP/EXN skew (0.24 ns at sf, against 0.5).

2.10 Fewer switching outputs and solver settings
------------------------------------------------

Cause: the clock generator drove p1e and p1eb, 40 fF each, that no block
used, and every edge of theirs added Newton iterations in the 10 ns after
each clock edge, where most of a run's time goes.
Fix: their output stages, ports and wire loads are removed (8 devices, 60
of 2885 equations). Two 10-clock segments of the typ run at +0.5 of full
scale, run again alone with ``ngspice -b`` from the same checkpoint before
and after (one thread, two runs side by side on a loaded machine), took
103.3 and 90.5 CPU seconds before and 95.9 and 83.0 after, 7 to 8 % less,
with 4380 and 4346 accepted points against 4242 and 4193, the same bits and
x1 within 5 uV at the end. The modulator's supply current fell from 401.05
to 399.09 uA. A third segment stopped on its first rung after the change and
finished on the next (1 ns) with the same bits, while before the change it
had finished on the first rung and stopped on the second, so the stops fall
where rounding puts them, as section 2.6 found.

KLU with a 10 ns largest step as a new first rung ahead of the ladder was
tried on the whole circuit with the feed-forward OTA, at +0.5 of full scale
at typ and at fast, against the same code with today's ladder (runs of a
clean-clone ``.ci/run`` of that commit, stopped after those runs). The adoption rule was the same bits and x1 within
10 uV at every checkpoint. At typ the run took 27.8 CPU minutes against
34.1, with the same density (0.62465), but 10 of the 200 counted bits
differed and x1 drifted apart by 14 to 60 uV after clock 63 and by 237 uV at
clock 193. At fast the run took 29.5 CPU minutes against 34.8, with the same
bits and density (0.63832), but x1 differed by up to 29 uV (clock 213) and
by more than 10 uV at seven checkpoints. KLU alone with today's ladder, tried
at typ as well, took 31.2 CPU minutes, moved 14 bits (density 0.62475
against 0.62465) and one early decision, so x1 differed by a whole DAC step
at two checkpoints. Neither setting met the rule, so the ladder stays as it
was (gear, sparse, 2 ns first). Every one of these runs shared the machine
with other simulations, so their CPU times are a trend only. The bits of a
run move with rounding at the decision edges, as section 2.6 found for the
integration method, while the densities agree within 0.0001. Section 5.4
takes both settings up after all, for the modes.

3 Layout
========

3.1 ota_rfc
-----------

``layout/ota_rfc.py`` draws the OTA1 core from the kit's nmosHV and pmosHV
PCells, made one after another in a single KLayout process, and places and
wires them with gdstk. The input row holds the quadruplet (4u/0.5u halves)
in the centre and the feed-forward pair (24u/0.5u halves of six fingers)
outside it, every device split into two halves placed mirror-wise about the
centre line, so every centroid lies on that line, with a dummy at each end
of the row. The K = 3 mirrors follow the same scheme with 5u/2.5u halves.
The path's cascodes, its tail XM19 and the quadruplet tail (in two halves
either side of XM19) share one row, and the PMOS cascodes another, both
mirrored about the centre line. Metal2 runs along the rows and Metal3 in the
side channels, with the p-side nets on the left and the n-side nets on the
right. The cell is 6105.5 um2 (3506 um2 before the path, the long mirrors
setting the width), and ``signoff run signoff/ota_rfc.toml`` passes DRC,
LVS (36 devices, 22 nets), the extracted gain row (75.7, 74.4, 75.9 and
77.2 dB at typ, slow, fast and slow_cold) and the planted fault.

Cause: Magic read the PCells' layer 40/0 as a substrate cut, and the PCells
left pSD gaps narrower than pSD.b between PMOS devices.
Fix: the script drops layer 40/0 and draws one pSD box over each PMOS row.

Cause: the open-loop gain bench had no operating point on the extracted
netlist at slow_cold.
Fix: ``.option rshunt=1e12``, as in ``ota1_ac``.

Extraction moves the OTA figures little. The UGF rises by 1 to 6 %, because
the drawn four-finger devices share their drains and carry less junction
capacitance than the single-finger defaults of the schematic, more than the
wiring adds. The lowest phase margin falls by 1.2 to 2.1 deg, from the
wiring on the folding and mirror nodes, whose tracks span three rows. These
two figures are of the first drawn cell. On the cell with the feed-forward
path the lowest margin falls by 0.3 to 0.9 deg against its schematic, and
the held-path figures come from the same extracted netlist. The extracted
cell with the path holds 83 PSP instances against 72 for the first drawn
cell (29 devices in the schematic against 32). With the removal of p1e in
the same CI run, the whole-circuit runs cost 27.3 to 32.7 CPU minutes against
29.4 to 39.7 before (section 2.8), so the split of the two changes in that
figure was not measured.

The extracted OTA makes the whole-circuit runs slower. One 10-clock segment
at typ (segment 5 of the dcfs = 0 run, run again alone with ``ngspice -b``,
one thread, two runs side by side) took 99.4 s of CPU with the extracted OTA
and 86.6 s with the schematic OTA in its place, with 4264 and 4274 accepted
points.

3.2 First integrator's network
------------------------------

spice/integ1.sp holds the OTA, the CMFB, the offset DAC's plate drivers
(ofsdac), the 2 pF output loads and the x1 wire loads, and instantiates the
leaf integ1_sc. The leaf holds Cint1 as four 15.725 um units a side, Cref1
as two 3.555 um units a side, the offset DAC's 32 units a side and the 28
switch transistors (auto-zero, integrating with their half-size dummies,
and reset). The unit sizes keep the single plates' values with the extra
perimeter (1.494 pF and 39.05 fF). Every top plate is on the sense side and
every Metal5 bottom plate on the driven side (Cref1's was on the sense node
before).

``layout/integ1_sc.py`` draws Cint1 as a 2 x 4 common-centroid array (A B B A
over B A A B) inside a ring of sixteen dummy units, Cref1 as a 2 x 2
common-centroid array on the centre line inside a ring of twelve, and the
DAC as two 4 x 8 halves either side of Cref1, mirror images, each inside its
own ring. Every dummy has both plates on vss. The switches stand in an NMOS
and a PMOS row below Cint1, each beside its dummy, with the clocks on Metal3
columns in the centre channel and the sense nodes on the outer columns and
the top metals. ``signoff run signoff/integ1_sc.toml`` passes DRC, LVS (44
devices, 28 transistors and 16 capacitor groups), the Cref1 match row
(under 0.0002 % of full scale at every corner) and the planted fault (the
DAC's sense plate drawn one row too tall, over the ring's dummies). The cell
is 23073 um2 and its extraction holds 28 PSP instances, as the schematic.

Cause: the kit's KLayout deck refuses the 1.14 um DAC unit of the schematic
(MIM.f, 1.30 um2 of MIM at least), although the kit's PCell draws it.
Fix: 1.145 um units (1.311 um2), 0.8 % more capacitance a unit.

Cause: Magic extracts every finger as a PSP instance, so the four- and
eight-finger auto-zero switches gave 48 instances against 28.
Fix: single-finger auto-zero switches (16u and 32u), a PMOS row 32 um tall.

Cause: the first drawing coupled x1n to snsp by 4.66 fF (the auto-zero
switches' long source and drain straps) and put the snsp track beside
cap_p (13.0 fF) and cbp_p beside x1n (14.2 fF). Each is an unswitched
capacitor from the output side to the input side of one half, so x1 leaked
by its share of Cint1 each cycle, and the ``integ1`` retention fell from
0.9994 on the schematic to 0.9959 at typ.
Fix: a Metal1 shield on the row supply along each auto-zero gate, vcm
between the x1n and snsp columns, and the Metal2 tracks ordered snsp, vcm,
cap_p, cbp_p, supply, x1n. The couplings fell to 0.23, 1.57 and 1.57 fF and
the retention rose to 0.9994 at typ (``signoff sim signoff/enacel.toml
integ1 --corner typ`` and the extracted netlist, before and after, outside
CI; run G reads 0.9993 to 0.9995). The x1 nodes took about 27 fF more
load to the supplies.

Cause: the tie of the Cint1 ring to vss stopped 0.5 um short of the ring,
so the ring floated on its own net. LVS drops dummies whose plates are
shorted, so it did not see this.
Fix: the tie reaches into the ring's Metal5.

Cause: with the drawn network the offset DAC step rose above its 2.44 fF
limit (runs outside CI at typ and slow, then run G at every corner). Each unit is 2.149 fF at typ from the model (2.364 fF at slow), and
the extraction adds the coupling of each unit's TopMetal1 contact to its
own Metal5 plate and the coupling of the array's wiring. Three drawings of
the top plates were measured with ``integ1_sc_caps`` and ``ofsdac``: a
TopMetal1 sheet over each half with the bottom plates of a column joined on
Metal5 (77.4 fF for 32 units against 68.8 fF, steps 2.25 to 2.80 fF at typ
and 2.44 to 3.00 fF at slow), the same sheet without the Metal5 column
strips (no measurable change), and each unit's own contact alone, unjoined
(105 aF a unit to its own plate, 130 to 160 aF where a column strip lay
below). The TopMetal1 rules (TM1.a and TM1.b, 1.64 um of width and space)
do not let a strap pass between the units, and a TopMetal2 join needs
1.9 um TopMetal1 pads (TV2.c). So the smallest legal contact alone gives
about 0.18 fF a unit, and the step at slow is 2.54 fF or more for any
drawing of these units. The first drawing is kept, and signoff/pending
lists the row with its figures.
Repair: the step can fall under 2.44 fF at slow while the range stays over
1.5 full scale at fast only if the plates swing about 0.92 of the
VCM-to-rail swing, which needs ratiometric references for the DAC's rails.

The DAC's share of C_x was read before from a ramp on the sense nodes,
which held only the units. On the drawn network that ramp holds every
switch junction and all the wiring (192 fF at typ less Cref1), so the row
takes the DAC's share from a ramp on its plates with the sense nodes held
(``network.ofs_added_pct``, 3.25 % at typ): the units and their plates'
coupling to the sense node, without the array's wiring to ground.

The extraction moves the integrator's capacitors: Cref1 39.41 fF against
39.05 fF (the wiring between DAC1 plate and sense node), Cint1 1518 fF
against 1494 fF, and the whole sense node of the network 192 to 194 fF
(Cref1, the DAC, the switches and the wiring), all at typ. The model and
the noise bench take Cref1, Cint1 and C_x from these ramps at the corner.

Cause: the planted fault that entered the single Cint1 plate 3.15 um
square in integ1.sp, caught by the model's SNDR row, no longer applied once
Cint1 moved into the drawn network. The same slip in both the schematic
and the layout script cannot be drawn: the script's wiring shorts the plate
lines when the units shrink, so LVS fails first.
Fix: the decimal slip (1.5725 um units in the schematic alone) is a fault of
signoff/integ1_sc.toml, caught by LVS, and signoff/enacel.toml holds a new
fault in the level that joins the network to its plate drivers: the plate
lines of groups 3 and 4 on SNSP crossed, which read a ramp gain of 1.475
for a write of +8 in the ``modes`` bench against 0.95 to 1.05 (a run of
``signoff run signoff/enacel.toml --only faults``, stopped once that fault
had run).

Cause: a review of the change found the offset DAC bench still ramping the
sense nodes and the DAC1 plates before its count, for a Cref1 and a
sense-node load that the ``network`` bench reads on the same extraction,
and the two OTA layout scripts repeating the same 60 lines that wire the
rows, join the tracks to the side columns, pin the ports and write the GDS.
Fix: the DAC bench holds the sense nodes at VCM and the plates low from the
start and prints the transfer figures alone; its transfer moved by 8e-5 fF
at most against run G at every corner (steps, range and monotonicity
within 0.0001 fF). The OTA scripts call one ``finish`` in layout/kit.py,
and all three GDS files keep the same geometry and labels layer by layer
(XOR of the flattened cells empty).

3.3 ota_fc
----------

``layout/ota_fc.py`` draws the second integrator's OTA in six rows from
bottom to top: the NMOS bias devices, the NMOS cascodes and sinks with the
tail in the middle, the input pair (dummy, XMip, XMin, XMin, XMip, dummy,
in 10u/1u halves), the folding sources, the PMOS cascodes and the PMOS bias
devices, every row mirrored about the centre line. ``signoff run
signoff/ota_fc.toml`` passes DRC, LVS (27 devices and 16 nets after
merging), the extracted gain row (81.2, 80.1, 81.5 and 80.4 dB at typ,
slow, fast and slow_cold, against 81.2, 80.1, 81.5 and 80.4 dB on the
schematic) and the planted fault (the sink XMkn's drain entered as lowp).
The cell is 5595 um2, with 254 fF of wiring, and its extraction holds 38
PSP instances against 19 in the schematic, since every finger of the
folding sources and cascodes is one.

Cause: on the extracted OTA2 the ``ota2_ac`` deck printed margins of 428 to
444 deg, because the unwrapped phase of two loops started a turn higher and
the deck took the margin as 180 deg plus the phase. The lowest margin would
have been read from the open loop alone.
Fix: every margin is wrapped into (-180, 180], as ``ota1_ac`` does. The
extracted OTA2 gives 66.2 to 69.8 deg (64.6 to 68.7 on the schematic).

The OTA2 input capacitance of the model comes from ``benches/ota2_cin.sp``
on the same netlist, with both outputs at AC ground: 68.5 fF at typ on the
schematic, against the 50 fF design value used before.

3.4 Cost of the drawn cells
---------------------------

Segment 5 of a typ whole-circuit run at dcfs 0 (clocks 35 to 45), run again
alone with ``ngspice -b`` three times side by side, took 81.5 CPU s with
integ1_sc and ota_fc extracted, 81.0 s with only integ1_sc extracted, and
78.6 s with both on their schematics (ota_rfc extracted in all three), so
the network adds 3.1 % and ota_fc 0.6 % a segment. That whole run took
30.7 CPU minutes and 1.8 for the model's block runs (density 0.50000,
power 1.3223 mW). A 20-clock segment cost 167.1 CPU s against 169.9 s for
the two 10-clock segments it spans, so longer segments gain little.

To keep CI under its 90 minutes, three short benches were shortened with
their figures kept. The offset bench counts clocks 8 to 22 instead of 8 to
32 (24 clocks in three segments instead of 34 in four), which moved the
offset from -0.0440 to -0.0441 % FS at dC = 0 and the +1 full-scale
residual from 1.5519 to 1.5560 % FS at typ (same run, both fits), and it
runs the offset DAC only where a code is trimmed. The ``integ1`` bench
holds x1 for 10 cycles instead of 20, and the model's retention run for 4
instead of 6. ``integ2_step`` reads a2 and the DAC2 step from 6 cycles
instead of 10 (2.9 us instead of 4.5 us): 0.49936 and 0.1715 against
0.49928 and 0.17147 at typ.

A whole ``.ci/run`` on a clean clone with the three cells drawn (run F,
alone on 8 cores, empty HOME, CI=true) took 71.7 minutes (4302 s, the spec
group of signoff/enacel.toml 4114 s) against 92.1 minutes for run E, the
last one before. Run F failed only on the planted fault of section 3.2
whose patch no longer applied; run G, on the commit that replaced it, is
the CI run of the datasheet. In run F the 12 modulator runs took 24.8 to
31.4 CPU minutes (29.7 to 36.3 in run E), the start-up runs 12.8 to 16.9
(17.0 to 21.5), the offset samples 1.6 to 1.7 each (about 3 to 5), and
the benches' wall times added up to 534 minutes against 697. The whole-circuit
runs fell although each segment costs 3.7 % more with the two new cells;
their segments stopped about as often as in run E (0 to 14 reruns a run),
so the rest of that fall is the machine's spread between runs, which
section 5.4 put at a tenth, and was not analysed further. Run G, the same
circuit, took 73.3 minutes (4400 s, spec 4137 s, faults 197 s) with the
modulator runs at 26.5 to 34.0 CPU minutes and the start-up runs at 12.5
to 15.9, and every figure of its values.csv equals run F's. The new short runs cost
little: the ``network`` bench 1 to 2 s a corner, and the network ramps and
the OTA2 input deck that the model's block runs and the noise bench now
take about as long; the model's block runs took 1.16 to 1.42 CPU minutes a
modulator run in run G against 1.89 to 3.74 in run E, the shorter
retention run more than paying for them.

4 Model and decimator
=====================

4.1 Real-number model
---------------------

The model (rtl/model/) runs the loop once a clock in Icarus. In p2 of cycle
n the first integrator takes
x1[n] = r1 x1[n-1] + g1 (Vexc / Cint1) (dC - 2 Cref1 v[n-1])
+ (Cx / Cint1) vos1 + q[n] / Cint1, and in the following p1 the second takes
x2[n] = r2 x2[n-1] + g2 ((Cs2 / Ci2) x1[n] - (2 Cref2 Vexc / Ci2) v[n]),
before the comparator gives v[n+1] = sgn(x2[n]). The charge-transfer factor
g1 is 1 / (1 + 1 / (A1 beta1)) times 1 - exp(-2 pi UGF1 beta1 t), with
beta1 = Cint1 / (Cint1 + Cx), and r2 and g2 follow from the OTA2 gain and
UGF in the same way. q[n] is a seeded Gaussian draw of the whole per-cycle
charge noise.

The modulator and model_sndr benches take every parameter from block runs
at the corner of the bench, on its own netlist (``enacel.characterise``),
as the table shows.

=======================  ==================================================
Parameter                Block run
=======================  ==================================================
Cref1, Cint1, Cx,        ``benches/integ1_sc_caps.sp`` on the drawn network:
ofs step                 1 V ramps on the DAC1 plates, on x1 through the
                         Cint1 switches, on each sense node and on the
                         offset DAC's plates; Cx adds the sensor's rest
                         capacitances, its 1 pF parasitic and the OTA1
                         input (0.1 pF) to the network's sense node
Cs2, Cref2, Ci2          ``benches/caps.sp``: a 1 V ramp across a copy of
                         each cap_cmim at its drawn size, read from integ2
A1, UGF1, vos1           ``benches/ota1_ac.sp`` on the extracted OTA1: gain
                         and UGF with the p2 load, and the input difference
                         held in the auto-zero configuration over the gain
A2, UGF2                 ``benches/ota2_ac.sp`` on the extracted OTA2
Cin2                     ``benches/ota2_cin.sp`` on the extracted OTA2
r1                       ``benches/integ1.sp`` in segments, x1 held for 4
                         clocks
q                        ``benches/noise.sp``: the noise of both phases
                         referred to charge
t, vos_comp              design values (190 ns of p2, an ideal comparator)
=======================  ==================================================

The comparator of the model has no offset, because the nominal runs carry
no mismatch and any comparator offset is divided by the gain of both
integrators in band.

Cause: with a rectangular window the model's SNDR on a coherent sine moved
between 53 and 70 dB from seed to seed with noise on, because the shaped
noise above the band is not periodic in the record and leaks into it.
Fix: the SNDR is taken with a Hann window and the sine's power summed over
its five bins (``enacel.model.sndr``).

Cause: the first model bench took the capacitors from their design values,
so that a slip in a drawn size would not reach the model.
Fix: the capacitors are read from the levels and measured at the corner.
The drawn sizes give b2/a1 = 1.989 against the plan's 2.0, which moves
nothing measurable.

Cause: the SNDR took the record's mean out before a symmetric Hann window
and counted bin 1 as noise. Taking the mean out undoes the window's
suppression at bin 1, so a clean out-of-band tone between bins read 66 dB
against 95 dB, and the symmetric window floors a clean sine near 111 dB.
Fix: a periodic Hann window on the raw record, with bins 0 and 1 left out
of the noise (``measure.sndr_hann_db``), also in the spectrum plot and in
the budget's loop SQNR (now 98.3 dB). On the sign-off record, whose +1 and
-1 counts are equal, the change moves the SNDR by 0.05 dB; the known
answers in tests/test_measure.py fail on the old code.

4.2 Decimator
-------------

The sinc3 decimator (rtl/sinc3_decimator.sv) has three 24-bit integrators at
the bit rate, a count to 250, and three combs at the word rate. The
integrators wrap and the combs undo the wrap, so 24 bits hold the gain of
250^3 exactly. Its Icarus bench runs the model's bitstream into it and
compares every word exactly with a sinc3 of the same bits built in the bench
by convolving three boxcars, and every settled word with the sinc3-weighted
model input, within 1.28e-4 of density (the second-order modulator's error
bound of 4 e / 250^2 with e at most 2). The bench runs the model on its
design values with retention 1 and no noise, because leak and noise would
each move a word by more than the decimator's own error.

Cause: the first floorplan (160 um core) placed at 93 %, detailed routing
started from 463 violations and the flow took 9.7 minutes.
Fix: a 220 um core at 49 %, which routes clean in 7.1 minutes on 2 cores.

Cause: STA reported 15 drivers without parasitics. They are the clock
tree's dummy loads, whose outputs float.
Fix: the flow runner accepts exactly those cells unannotated and refuses any
other.

Cause: the flow's antenna log is empty when the design is clean, so a clean
design could not be told from a report that was never written.
Fix: the runner checks antennas itself on the final database.

Cause: after reset the first three words were flagged valid though the
pipeline held fewer than 748 bits (all ones read 2,542,124, 12,957,877 and
15,624,999 before 15,625,000).
Fix: a two-bit count of output words holds valid low until the fourth word,
on the 1000th clock after reset. The bench checks that the first valid word
is the first whose window lies wholly after reset, and the reset test runs
all ones after a third reset and expects every valid word to read
15,625,000.

Cause: with a second clocked checker in the reset test, Icarus 13 reported
``$isunknown({word, valid})`` as unknown on fully known values.
Fix: each output is tested on its own; a real unknown is still caught.

5 Modes
=======

5.1 Power-down
--------------

PD gates CLK once at the clock generator's input, holds reset through the
clock generator's reset gate (so the bit register, both integrators and both
CMFB loops are cleared), holds the excitation and DAC1 drivers low through
the enable of their data gates, and turns the bias block off: gm is pulled to
VSS, which turns every sink off and returns IREF to VSS through Rcas, ib1 and
ib2 are pulled to VDD, which leaves both OTAs without gate drive, the VCM
divider is opened by a series PMOS and the NMOS follower's gate is pulled to
VSS.

Cause: the first gate held ck low in power-down, which leaves the circuit in
p2 with lat high. The StrongARM then sat with equal inputs, and the whole
circuit's operating point in power-down put both of its outputs at 1.48 V,
with 442 uA drawn from VDD at typ. In the transient the comparator resolved
with v high, and with p1 low the bit register's master pass device stayed
on, so v drove 49.9 uA into the master keeper's pull-down, which the clear
turns on (63.6 uA in all at typ, read from the device currents of the
settled power-down state).
Fix: ckn = nor(clk, pd), so ck is high in power-down, the circuit rests in
p1, the master pass device is off and lat is low, which precharges the
comparator with its tail off. The gaps stay at 2.86 to 4.44 ns over typ,
fast and slow_cold (``signoff sim signoff/enacel.toml clockgen``). The same
keeper current still flows in a normal reset with CLK running, for the half
clock in which p1 is low and v is high; it ends with reset.

Cause: the gate's inverter drove ck with a minimum-length pair, so the core
saw an edge of about 0.1 ns at fast where the pin had given it 1 ns through
50 Ohm. At fast the whole-circuit transient then stopped 0.3 ns after almost
every CLK fall on the 10 ns, 2 ns and 1 ns rungs, with KLU and with the
sparse solver alike, and the front end did the same (10 of 12 segments of an
``offset`` run rerun).
Fix: the ck inverter is 2 um long. A segment that had stopped on its 2 ns
rung then finished on it, the gaps stay at 2.86 to 4.69 ns over the four
corners, and the ``offset`` bench at fast with the cancelling code reran one
of 6 segments and took 3.85 CPU minutes (``signoff sim`` at fast, imb = 1),
with the same residual as before (0.130 step).

Cause: the PMOS follower's gate gb was first pulled to VDD in power-down.
The level-shift PMOS XMpa has its well on mid, so its drain junction at gb
was forward-biased and held mid at 2.44 V, with the lower divider resistor
drawing current.
Fix: gb is left to XMpa, which takes it to mid, at VSS once the divider is
open. The PMOS follower then pulls vcm down to 0.51 to 0.83 V over the
corners, and nothing flows from VDD.

The ``powerdown`` bench runs the whole circuit from reset, raises PD at 6.25
clocks and reads the supply current less IREF over clocks 12 to 16: 0.055 uA
at typ, 0.071 uA at slow, 0.043 uA at fast and 0.046 uA at slow_cold
(``signoff sim signoff/enacel.toml powerdown`` at the four corners, 1.6 to
4.2 CPU minutes a corner). The current was still falling slowly at clock 16,
so these figures are a little high. IREF rests at 0.44 to 0.56 V, and EXP,
EXN, BS, p1 and lat do not move.

Cause: in the first CI run with the modes, the operating points of the
``dac2_timing`` and ``integ2_step`` decks failed at typ (gmin stepping,
source stepping and the transient operating point), which left four rows
unmeasured. Both decks hold the clock generator, comparator and bit register
together, whose latches give the solver several states to choose from. The
old clock generator with only the power-down inverter added failed as well,
and the old drivers with the new clock generator passed, so no one block is
at fault: the new devices moved the solver's path.
Fix: both decks use KLU, as the checkpointed runs do. Their rows then held
at the four corners (``integ2_gain`` 0.49912 to 0.49944).

Cause: in the same run the offset DAC's transfer, which the ``offset`` bench
reads for its trim, stopped at an edge under two of the 20 mismatch samples,
so the offset rows lost two samples.
Fix: the DAC's transient runs up a ladder of largest steps (5, 2, 1 and
0.5 ns), as the checkpointed runs do. The failing sample finished on 2 ns
with a step of 2.130 fF.

5.2 Loop-gain deck operating point
----------------------------------

Cause: with the offset DAC and the power-down gates in place, the settled
CMFB levels that the ``ota1_ac`` deck holds moved by 5 mV (p2 target
1.6399 V against 1.6447 V). At the new level the deck's operating point
failed gmin and source stepping, and the transient operating point it fell
back on put the open-loop gain at 61.9 dB instead of 75.5 dB. In p2 and in
the gap only 1 Gohm resistors set the sense nodes at DC, so nothing fixed
the differential output, and the solver could land it anywhere.
Fix: the sense nodes' 1 Gohm returns go to a differential servo on the
outputs through a 1 Gohm and 1 F low-pass, which sets the operating point and
is out of every AC run (a pole at 0.16 nHz). On the same netlist and levels
the deck then gave 75.50 dB and 68.54 deg, and with the old levels 75.54 dB
and 68.53 deg (68.53 deg before the servo), so the servo moves no margin.

Cause: with the drawn network in the deck, the p2 operating point found a
second solution after gmin and source stepping failed, both outputs near
0.25 to 0.4 V and cmc at -0.38 V: at typ with the feed-forward path held,
and at fast with it driven. Those runs printed no figures.
Fix: nodesets of vdd/2 on both outputs and both sense nodes and of 0.9 V on
the cmc gate, near its settled 0.85 to 0.9 V. The held run at typ then sits
at 1.631 V in p2 and gives 59.2 deg, the driven run at fast 68.98 deg, and
the driven run at typ is unchanged (68.60 deg).

5.3 Sensor-offset DAC
---------------------

The selection is one pass device for each bit, side and rail. Four rail
gates switch on p2: on SNSP a nor and a nand between VDD and VCM, on SNSN a
nor and a nand between VCM and VSS, with the sign bit as one input. The rail
ra swings in the positive sense when OFS5 is low and rb in the negative
sense when it is high, and each group takes ra when its bit is set and rb
otherwise, which gives two's complement with 32 units a side and no
decoder. A plate whose rail does not swing rests at a constant level and
moves no charge.

Cause: the first ``ofsdac`` bench summed the 0 V sources' currents point by
point over each edge, and the integration error alone spread the steps from
1.0 to 2.7 fF.
Fix: each sense-node source feeds a unity current-controlled source into
100 fF, whose voltage holds the charge; the rising and falling edges then
read the same steps (2.1318 fF at typ, 1.9364 to 2.3275 fF over the
corners), and the plates settle to 0.1 % within 3 to 7 ns at slow_cold.

Cause: a write of OFS at a rising CLK edge, from 0 to +8, added a one-off
0.67 step to x1 in that cycle (``modes`` bench at typ). With OFS5 low the
unused SNSN plates rest at VCM while the active ones sit at VSS in p2, so
the write moves them about 1 ns before p2e opens and part of that charge
lands on Cint1. The same write a quarter clock later left 0.02 step.
Fix: none in the circuit, because OFS is static while the converter runs.
The datasheet asks for OFS to be written in reset or power-down. Parking the
unused SNSN plates at their p2 level (rails from the inverted sign bit) would
remove the error at the cost of one more static inverter.

The offset bench's front end had never run at fast before, because its
locked rows sit at typ. At fast most of its segments stop on the first rung
and finish on the next, with code 0 as with the cancelling code, so the
cost comes from the front end and not from the DAC (7.4 to 7.5 CPU minutes
against 3.4 to 3.9 at the other corners).

5.4 Cost of the modes
---------------------

The modes add 69 transistors to the modulator (319 to 388 in the
schematic, 373 to 442 PSP instances with the extracted OTA1): 46 in the
offset DAC and 23 in the power-down gates of the clock generator (10), the
bias block (5) and both drivers (8). One 10-clock segment of the typ run at dcfs 0 (clocks 165 to 175),
run alone with ``ngspice -b`` against a segment of the last CI's typ run of
the same length (clocks 163 to 173), side by side on the same machine, took
100.5 CPU s against 81.7 s: 18459 Newton iterations against 16906 and 4.35
against 3.96 ms of device load an iteration. Without the offset DAC the same
segment took 17874 iterations at 4.00 ms, so the DAC costs about 9 % a
segment in device load and the power-down gates about 6 % in iterations,
from their extra edges.

The same segment with KLU and a 10 ns largest step took 81.9 CPU s (15602
iterations, 2895 accepted points against 4287), 18.5 % less, which is what
the modes added. Both are now the first rung of every checkpointed run, as
the plan for the modes foresaw. Section 2.10 had set the same bits and x1
within 10 uV as the rule for a solver change and kept the old ladder. That
rule cannot hold for any change of solver or step, because the bits of the
loop move with rounding at the decision edges while the densities agree to
0.0001 (sections 2.6 and 2.10); the rows judge densities, power and
agreement, and those are compared below.

In the CI runs with the modes (run E), every density differs from the last
CI before them (sections 2.8 and 2.10) by 0.0001 at most (typ -0.5 0.37545
against 0.37535, fast +-0.5 0.36168 and 0.63822 against 0.36178 and
0.63832, slow_cold +-0.5 0.38644 and 0.61356 against 0.38653 and 0.61347,
the rest equal), and the worst agreement stays 0.085 % FS. The 12
modulator runs took 25.7 to 34.7 CPU minutes in run D and 29.7 to 36.3 in
run E on the same work (27.3 to 32.7 before), the four start-up runs 14.2 to
18.1 and 17.0 to 21.5 (16.2 to 19.4), the 20 offset samples about
3 to 5 each, and the new benches about 30 CPU minutes in all (power-down
4.3, offset DAC 0.7, cancellation 13.2, mid-run 2.9, and the power-down
fault at typ). CI took 82.7 minutes (run D) and 92.1 minutes (run E) on 8 cores against
81.5 before, so the same work spreads by a tenth between runs and run E
went over the 90-minute ceiling.

=================
Enacel datasheet
=================

1 Description
=============

Enacel is a fully differential, second-order switched-capacitor sigma-delta
capacitance-to-digital converter on IHP SG13G2, built from sg13_hv devices
and run from one 3.3 V supply. It reads a capacitive MEMS accelerometer
bridge open loop at 2.5 MHz (OSR 250, 5 kHz band) and gives a 1-bit stream
whose density is D = 0.5 + dC / (4 Cref1), ratiometric to the supply.

The first integrator is a correlated-double-sampling C/V stage around a
recycling folded-cascode OTA (ota_rfc), whose
feed-forward pair drives the outputs through cascodes of its own and holds
the loop margins with the zero it adds. Its integrating capacitor (1.5 pF)
is switched on both plates, the input side opening first on p2e. The second integrator is a bottom-plate integrator
around a plain folded cascode (ota_fc). Three cells are drawn and
extracted: ota_rfc, the first integrator's capacitors and switches
(integ1_sc) and ota_fc. A StrongARM comparator with an SR
latch decides at the end of p1, a bit register gives the previous bit to the
first DAC, rail-to-rail drivers switch the excitation and the first DAC with
matched 3 ns edges, and a plate multiplexer drives the second DAC.

A real-number SystemVerilog model of the loop (rtl/model/) carries the long
records, with its parameters taken from block simulations at the same
corner, and a synthesisable sinc3 decimator by 250 (rtl/sinc3_decimator.sv)
turns the bitstream into 24-bit words in the 1.2 V hub.

2 Ports
=======

The top cell ``enacel`` (spice/enacel.sp) has the ports below.

==========  =========  =====================================================
Port        Direction  Function
==========  =========  =====================================================
VDD, VSS    supply     3.3 V (3.0 to 3.6 V) and ground
CLK         input      2.5 MHz clock, 50 % duty, VDD levels
RST_N       input      active low, clears both integrators and the bit register
PD          input      power-down, active high, VDD levels (section 7.1)
IREF        input      10 uA reference current into the IP
EXP, EXN    output     excitation, rail to rail, in antiphase
SNSP, SNSN  input      sense nodes, held at the OTA1 inputs
OFS[5:0]    input      sensor-offset DAC code, two's complement (section 7.2)
BS          output     bitstream, VDD levels, 1 means the DAC subtracts
==========  =========  =====================================================

The decimator ``sinc3_decimator`` runs from the bit clock in the hub after
BS is level-shifted to 1.2 V, and has the ports below.

==========  =========  =====================================================
Port        Direction  Function
==========  =========  =====================================================
clk         input      2.5 MHz bit clock
rst_n       input      active low, asserted asynchronously, clears every register
bs          input      bitstream, sampled on the rising edge
word[23:0]  output     sinc3 sum of the last 748 bits, 0 to 15,625,000
valid       output     high for one clock with each settled word, every 250 clocks
==========  =========  =====================================================

A steady density D reads D x 250^3, so all ones read 15,625,000 and no
register overflows at either end of the range. After reset the first three
words hold fewer than 748 bits and are not flagged. valid first rises on the
1000th rising clock edge after rst_n is released (the first edge with rst_n
high counts as 1), with the sinc3 of the bits sampled on edges 250 to 997,
about 400 us after release.

3 Operating conditions
======================

The IP is specified over the conditions below. The corners of section 5 are
their extremes.

=============================  ==========================================
Condition                      Value
=============================  ==========================================
Supply VDD                     3.0 to 3.6 V, 3.3 V typical
Temperature                    -40 to 105 C
Clock                          2.5 MHz, OSR 250, 5 kHz signal band
Reference current IREF         10 uA
Sensor                         four capacitors of 0.67 pF rest value,
                               1 pF to ground on each sense and excitation
                               node, full scale dC = +-39 fF
Density                        D = 0.5 + dC / (4 Cref1), Cref1 = 39.05 fF
                               (typical kit terms), ratiometric to VDD
Decimator supply and clock     1.2 V standard cells, 2.5 MHz
=============================  ==========================================

4 Summary
=========

The table gives every figure of the specification and of the project's own
rows with its limit, its worst value over the corners, the corner of that
value (for the decimator, the Liberty corner), its source and the run that
made it. Extracted means the capacitance-only extraction of the drawn cells
(ota_rfc, integ1_sc and ota_fc, as section 6.7 lists for each bench) inside
otherwise schematic benches. The noise figure is an estimate from
.noise and kT/C.

=====================================  ==============  ========  =========  =========
Figure                                 Limit           Worst     Corner     Source
=====================================  ==============  ========  =========  =========
OTA1 DC gain                           >= 66 dB        74.7 dB   slow       extracted
OTA1 UGF, p2 load                      >= 25 MHz       28.7 MHz  slow       extracted
OTA1 phase margin, every loop          >= 60 (65) deg  67.7 deg  slow       extracted
OTA1 common-mode margin                >= 45 deg       88.8 deg  fast       extracted
OTA1 margin bought by the FF path      >= 3 deg        7.9 deg   slow       extracted
OTA1 p1 network pole                   >= 300 MHz      397 MHz   slow       extracted
OTA1 supply current                    <= 243 uA       155.9 uA  slow       extracted
OTA1 and noise CM levels, real CMFB    <= 5 mV         2.78 mV   fast       extracted
OTA1 FF path's share of p2 loop gain   >= 8 %          40.2 %    slow_cold  extracted
OTA1 gain, drawn cell alone            >= 66 dB        74.4 dB   slow       extracted
OTA2 phase margin                      >= 60 deg       66.2 deg  fast       extracted
OTA2 common-mode margin                >= 45 deg       76.7 deg  fast       extracted
OTA2 gain, drawn cell alone            >= 50 dB        80.1 dB   slow       extracted
Cref1 mismatch, drawn network alone    <= 0.1 % FS     0.0002 %  typ        extracted
Density error, three inputs            <= 0.03         0.0152    fast       extracted
Density error at typ                   <= 0.03         0.0010    typ        extracted
Supply power at typ                    <= 4.5 mW       1.324 mW  typ        extracted
Start-up density error                 <= 0.03         0.0152    fast       extracted
Offset, mean -+ 3 sigma, 20 samples    +-5 (+-1) % FS  -0.294 %  typ        extracted
Noise in band (estimate)               <= 10 aF        5.18 aF   slow       extracted
Model agreement on density             <= 2 % FS       0.200 %   typ        model
SNDR, 0.7 FS sine                      >= 64 (69) dB   73.0 dB   slow       model
SNDR, noise off                        >= 85 dB        96.2 dB   slow       model
Power-down current less IREF, typ      <= 1 uA         0.059 uA  typ        extracted
Power-down current less IREF           <= 10 uA        0.077 uA  slow       extracted
Power-down EXP, EXN, BS; p1 and lat    <= 0.1 V        0 V       every      extracted
Offset DAC range                       >= 1.5 FS       1.77 FS   fast       extracted
Offset DAC steps                       0.1 to 2.44 fF  3.00 fF   slow       extracted, not met
Offset DAC share of C_x                <= 5 %          3.51 %    slow       extracted
Residual after cancelling +1 FS        +-0.5 step      -0.47     fast       extracted
Mid-run OFS write, ramp gain           0.95 to 1.05    0.988     typ        extracted
Decimator bench failures               0               0         none       Icarus
Decimator words compared               >= 100          232       none       Icarus
Decimator unknown outputs after reset  0               0         none       Icarus
Decimator routing violations           0               0         none       OpenROAD
Decimator setup slack, slow and fast   >= 0 ns         316.5 ns  slow       OpenSTA
Decimator hold slack, slow and fast    >= 0 ns         0.176 ns  fast       OpenSTA
=====================================  ==============  ========  =========  =========

Limits in parentheses are the specification's stretch rows, apart from the
65 deg on the OTA1 margin, which is the project's own design target. Every
figure of the table comes from run G, one run of the project's CI,
``.ci/run`` on a clean clone (empty HOME, CI=true, a copy of the locked
limits beside it) of the commit that drew the first integrator's network
and ota_fc. It ran ``make test``: pytest, ``signoff run`` of each drawn
cell alone (signoff/ota_rfc.toml, signoff/integ1_sc.toml and
signoff/ota_fc.toml, each SIGNOFF PASS) and ``signoff run
signoff/enacel.toml``, which ended SIGNOFF OPEN: every row is met but the
largest offset DAC step, which signoff/pending lists (section 9). Run F,
the same on the commit before, gave the same figures and failed only on a
planted fault whose patch no longer applied (design notes, section 3.2).
Run E, named in some paragraphs, is the same CI on the circuit before the
network and ota_fc were drawn, which ended SIGNOFF PASS in 92.1 minutes.
The rows of the project's own that guard the design review's faults
(retention, step overshoot, non-overlap, comparator, driver edges, DAC2
toggles, bias) are in section 6.4, each with its worst corner, from the
same run.

5 Blocks
========

The table below lists the blocks, one hand-written SPICE subcircuit each.

===========  ==========================================================  ===========
Cell         Function                                                    Transistors
===========  ==========================================================  ===========
ota_rfc      recycling folded cascode, quadruplet, K = 3, FF path        29
cmfb_sc      switched-capacitor CMFB with a reset state                  22
integ1       CDS integrator, Cint1 1.5 pF, Cref1 39.06 fF, 2 pF loads    76
ota_fc       folded cascode, 120 uA                                      18
integ2       bottom-plate integrator, Cs2 200 fF, Ci2 400 fF             52
comparator   StrongARM latch and NAND SR latch                           27
bitreg       rising-edge register, cleared by RST_N                      15
clockgen     non-overlapping phases, p2e, lat, reset buffers             58
drivers      q = d XOR ph between the rails, excitation and DAC1         20
platemux     q = ph ? a : b between the rails, DAC2                      28
bias         IREF mirrors (20 and 10 uA), VCM divider with decoupling    16
tgate        sg13_hv transmission gate                                   2
===========  ==========================================================  ===========

The decimator is 851 generic cells after synthesis, placed at 49 % in a
220 um square core by the kit's stock OpenROAD flow.

6 Characteristics
=================

The figures below come from the schematic, with the kit's junction areas and
cparasitic wire loads and the three drawn cells extracted, at the four corners of
the specification: typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 105 C, wcs),
fast (ff, 3.6 V, -40 C, bcs) and slow_cold (ss, 3.0 V, -40 C, wcs). Every
figure of sections 6.1 to 6.7 comes from the CI run of section 4 (run G)
unless a paragraph names another run.

6.1 First-integrator OTA
------------------------

ota_rfc is a recycling folded cascode with an NMOS input quadruplet at
12.5 uA a device and K = 3 PMOS mirrors of 10u/2.5u. A feed-forward pair
(XM17, XM18, 48u/0.5u in weak inversion) drives the outputs through NMOS
cascodes of its own, bypassing the mirror and folding nodes, and its tail is
the CMFB device. The long mirrors put the mirror pole near the loop
crossovers, and the zero that the path adds holds the margin that this
costs. The path's gates are the ports fip and fin, tied to inp and inn in
integ1.

The ``ota1_ac`` bench reads the drawn and extracted ota_rfc in the integ1
network (p2, p1 and gap configurations), once with the path's gates on the
inputs and once with them held at the input common mode, on the same
netlist. The margin is the lowest of the open loop with the p2 load and the
p2, p1 and gap loops. The path's share is the part of the p2 loop gain at
its crossover that the held run lacks. The p1 network pole is the auto-zero
switch resistance against the series of the output load and the sense
node.

==============================  ======  ======  ======  =========  ======
Figure                          typ     slow    fast    slow_cold  Limit
==============================  ======  ======  ======  =========  ======
DC gain (dB)                    76.7    74.7    76.8    77.9       >= 66
UGF, p2 load (MHz)              34.4    28.7    41.2    34.1       >= 25
Lowest margin (deg)             68.6    67.7    69.0    67.8       >= 60
Open-loop margin (deg)          73.6    76.2    71.8    74.0
p2 loop margin (deg)            70.7    67.7    72.2    69.7
p1 loop margin (deg)            68.6    67.8    69.0    67.8
CM margin (deg)                 88.9    89.0    88.8    89.0       >= 45
p2 loop crossover (MHz)         15.2    12.7    17.6    15.5
p1 loop crossover (MHz)         26.8    22.3    31.4    27.2
p1 network pole (MHz)           757     397     1351    562        >= 300
Path held: lowest margin (deg)  59.2    59.7    56.8    59.6
Path held: UGF (MHz)            21.9    17.9    26.3    21.9
Margin bought by the path       9.4     7.9     12.2    8.1        >= 3
Path's share at p2 (%)          41.0    41.3    40.8    40.2       >= 8
Path's share at p1 (%)          46.0    46.0    46.1    44.5
Supply current (uA)             150.2   155.9   143.5   137.3      <= 243
==============================  ======  ======  ======  =========  ======

The limits of 3 deg bought, 8 % share, 300 MHz, 243 uA and the 65 deg design
target on the lowest margin are rows of the project's own. The figures come
from run G, with the drawn network in the loop. With the path held the OTA would miss the
locked 60 deg at every corner, so the path is part of its stability. The
first drawn OTA drew 243.1 uA at typ. Both runs hold the output common mode
at the levels of a 24-clock transient of integ1 under its real CMFB, and
the deck's levels lie within 0.33 mV (output) and 2.78 mV (cmc) of that
transient's at every corner.

6.2 Second-integrator OTA
-------------------------

The OTA2 figures are read on the drawn and extracted ota_fc in the integ2
network by the ``ota2_ac`` bench.

=====================  ======  ======  ======  =========  =======
Figure                 typ     slow    fast    slow_cold  Limit
=====================  ======  ======  ======  =========  =======
DC gain (dB)           81.4    80.3    81.7    80.6
UGF (MHz)              103.2   82.3    127.5   103.5
Phase margin (deg)     67.8    69.8    66.2    69.6       >= 60
CM margin (deg)        77.2    77.6    76.7    76.9       >= 45
=====================  ======  ======  ======  =========  =======

6.3 Noise
---------

The in-band capacitance noise is an estimate. ngspice has no periodic noise
analysis, so the ``noise`` bench runs ``.noise`` on integ1 held in p1 and in
p2, integrates the noise at the sense nodes and at x1 from 100 kHz to 10 GHz,
refers each to charge (C_x for p1, Cint1 (1 - beta) for p2, both read at
the corner from ramps on the drawn network), and takes 1/OSR of the total
per-cycle power.

=====================  ======  ======  ======  =========  ======
Figure                 typ     slow    fast    slow_cold  Limit
=====================  ======  ======  ======  =========  ======
Noise, estimate (aF)   4.02    5.18    3.15    3.97       <= 10
=====================  ======  ======  ======  =========  ======

The figures of this section and of section 6.4 come from the CI run of
section 4. The noise and integ1 benches hold the extracted OTA1 and
network, integ2_step the extracted OTA2, and the other benches of section
6.4 are schematic. The noise bench holds the offset DAC's 32 units a side
with OFS at 0. With the schematic network and the design value of C_x it
gave 3.16 to 4.92 aF (run E); the extracted network raises C_x to 2.63 pF at
typ. The first drawn OTA gave 4.21 to 6.63 aF. The share of each change (the OTA, the
wider auto-zero switches) in the lower figure was not separated.

6.4 First integrator, clocks and comparator
-------------------------------------------

The ``integ1`` bench runs two integ1 copies from the real clockgen in
checkpointed segments, puts x1 = +-0.25 V on them and measures the leak over
10 cycles and the step in each phase. The ``clockgen`` bench drives CLK
through 50 Ohm with 1 ns edges. The ``drivers`` bench loads EXP and EXN with
2.34 pF and each DAC1 plate with Cref1 and 20 fF, and ``dac2_timing`` runs
the clock generator, comparator, bit register and plate multiplexer on a bit
pattern. ``integ2_step`` runs integ2 from the same clock generator and its
DAC2 plates from the plate multiplexer, and reads a2 from the step per cycle.

=================================  ======  ======  ======  =========  ============
Figure                             typ     slow    fast    slow_cold  Limit
=================================  ======  ======  ======  =========  ============
integ1 retention per cycle         0.9994  0.9994  0.9993  0.9995     >= 0.999
integ1 step overshoot, p1 (%)      3.28    3.46    3.13    3.55       <= 10
integ1 step overshoot, p2 (%)      3.59    4.57    3.17    3.75       <= 10
p1 fall to p2e rise (ns)           3.69    4.78    2.86    4.44       >= 1
gap p1 to p2 (ns)                  3.66    4.68    2.86    4.40       2 to 10
gap p2 to p1 (ns)                  3.67    4.69    2.88    4.41       2 to 10
comparator, 1 mV decision (ns)     0.57    0.89    0.38    0.64       <= 10
EXP/EXN crossing skew (ns)         0.03    0.16    0.16    0.11       <= 0.5
DAC1 to excitation crossing (ns)   0.04    0.35    0.28    0.21       <= 0.5
DAC1 to excitation edge time (ns)  0.09    0.81    0.38    0.33       <= 1
DAC2 plate changes in a gap        1       1       1       1          <= 1
ota_rfc bias current (uA)          20.03   20.03   20.04   20.03      19 to 21
ota_fc bias current (uA)           10.02   10.02   10.02   10.01      9.5 to 10.5
bias mirror Vds - Vdsat (V)        0.128   0.116   0.129   0.194      >= 0.1
bias cascode Vds - Vdsat (V)       0.232   0.168   0.272   0.126      >= 0.1
integ2 gain a2                     0.4994  0.4992  0.4995  0.4992     0.49 to 0.51
=================================  ======  ======  ======  =========  ============

With the feed-forward path the integ1 step overshoots by 3.1 to 4.6 % in both
phases (7.5 % at slow in p1 with the earlier pair), and the retention is
0.9993 to 0.9995 (0.9996 to 0.9997 before the feed-forward OTA, from its
lower gain). The first drawing of the network gave 0.9959 at typ, from
couplings between the output and input sides of each half, which the
drawing now screens (design notes, section 3.2). The DAC2
row counts the plate changes around each non-overlap gap over a bit pattern
with changes and repeats, against two for the drive of the first circuit.

6.5 Whole modulator
-------------------

The ``modulator`` bench starts the top cell in power-down at full supply,
releases PD at 1.75 clocks and RST_N at 3.75 clocks, and runs it with the
bench sensor for 20 + 200 clocks after reset, in checkpointed segments of 10
clocks (KLU, with a 10 ns largest step on the first rung), and prints the
triangular weighted and plain densities, the density error (the larger of
the two errors) and the supply power over the 200 counted clocks. The
capacitor ratio sets the ideal density D = 0.5 + dC / (4 Cref1), with
Cref1 = 39.05 fF from the kit's typical cap_cmim terms (two 3.555 um
units), so the ideal is 0.37517, 0.5 and 0.62483 at -0.5, 0 and +0.5 of
full scale. The same bench
runs the block benches for the model's parameters and the model on the same
input and clocks, and prints the model's weighted density and its agreement
with the transistors in % of full scale. The figures come from the CI run
of section 4, which ran alone on 8 cores.

=========  =====  ========  ======  =======  ========  =========  =====
Corner     dcfs   Weighted  Error   Power    Model     Agreement  CPU
                                    (mW)               (% FS)     (min)
=========  =====  ========  ======  =======  ========  =========  =====
typ        -0.5   0.37614   0.0010  1.324    0.37653   0.160      27.7
typ        0      0.50000   0.0000  1.322    0.50000   0.000      28.2
typ        +0.5   0.62396   0.0009  1.324    0.62347   0.200      28.8
slow       -0.5   0.38713   0.0120  1.192    0.38743   0.131      26.7
slow       0      0.50000   0.0000  1.191    0.50000   0.000      26.5
slow       +0.5   0.61297   0.0119  1.192    0.61267   0.132      26.9
fast       -0.5   0.36287   0.0152  1.460    0.36327   0.145      34.0
fast       0      0.50000   0.0000  1.458    0.50000   0.000      30.5
fast       +0.5   0.63713   0.0152  1.459    0.63683   0.109      29.7
slow_cold  -0.5   0.38703   0.0148  1.127    0.38723   0.088      28.6
slow_cold  0      0.50000   0.0000  1.126    0.50000   0.000      29.0
slow_cold  +0.5   0.61297   0.0148  1.127    0.61277   0.088      28.0
=========  =====  ========  ======  =======  ========  =========  =====

The density error limit is 0.03 at every corner, the power limit 4.5 mW at
typ and the agreement limit 2 % of full scale. The offsets at slow, fast and
slow_cold are the cap_cmim corner term of Cref1 against the fixed bench
sensor (0.011 at slow and 0.014 at fast in the plan's budget), which the
model follows because it measures the capacitors at the corner. The CPU
column is the transistor run alone. The drawn network's Cref1 (39.41 fF at
typ against 39.05 fF) moves the densities at +-0.5 by about 0.0007 from
the typical ideal, which takes the schematic Cref1 (0.37545 and 0.62465
with the schematic network, run E). The power fell from 1.636 mW with the
first drawn OTA, mostly by the 92 uA that the feed-forward OTA saves, and
rose by 3 uW with the modes and 5 uW with the drawn network.
doc/plots/density_typ.png shows the densities at typ against dC, with the
model over -0.9 to +0.9 of full scale, from ``make plots`` on the circuit
before the modes (its densities then were 0.37535, 0.50000 and 0.62465).

The ``startup`` bench ramps the supply and IREF from zero over 10 clocks,
from an operating point solved at VDD = 0 with PD low, releases reset at 11.75 clocks
and counts 100 clocks from clock 32, at +0.5 of full scale. In the same run
it gave the errors below, against the limit of 0.03.

=========  ========  =======  ======
Corner     Weighted  Error    CPU
                              (min)
=========  ========  =======  ======
typ        0.62353   0.0052   13.7
slow       0.61255   0.0148   12.5
fast       0.63725   0.0152   15.9
slow_cold  0.61294   0.0148   15.6
=========  ========  =======  ======

6.6 Offset
----------

The ``offset`` bench runs the front end alone (bench sensor at dC = 0,
excitation drivers, clock generator, bias, integ1, and DAC1 fed an
alternating bit through the bit register) open loop for 24 clocks, and fits
the x1 ramp a cycle at the end of p2 of clocks 8 to 22, apart from the
alternating DAC1 step. The ramp is referred to the sensor through the
corner's Cint1 and the excitation swing, both read in the run, as
dC = ramp x Cint1 / Vexc, in % of the 39 fF full scale. The row takes the
mean and 3 sigma of 20 fixed-seed mismatch samples at typ, and the spread
shows that the kit's mismatch is drawn (the K mirror devices are separate
instances for that reason).

=====================================  ==========  ============
Figure, 20 samples at typ              Value       Limit
=====================================  ==========  ============
Offset, mean (% FS)                    -0.002
Offset, sigma (% FS)                   0.098
Offset, mean - 3 sigma (% FS)          -0.294      >= -5 (-1)
Offset, mean + 3 sigma (% FS)          +0.291      <= +5 (+1)
=====================================  ==========  ============

The figures come from the CI run of section 4; the limits in parentheses
are the stretch row. With the schematic network the spread was 0.121 % FS
(run E), and with the first drawn OTA 0.036 % FS. The four times wider
auto-zero switches are the likely cause of the rise from the first OTA,
because switch charge-injection mismatch is the largest term of the offset
budget, but the split between them, the new OTA and the drawn network was
not measured.
The referral was checked once with a known input, on the circuit before the
review's repairs: a dC of +2 % of full scale read +1.93 % and dC = 0 read
-0.05 %, so the known step came out as 1.98 % (``signoff sim
signoff/enacel.toml offset --corner typ --samples 0 --at dcfs=0.02``, and
the same at dcfs=0).

6.7 Layout
----------

Three cells are drawn, each by a short gdstk script in layout/ with the
kit's PCells, and each is judged alone by a configuration of its own:
KLayout DRC with zero errors, LVS against its schematic, capacitance-only
extraction, one row on the extracted cell at every corner, and a planted
layout slip that LVS must catch. The table gives their figures from run G.

=========  ========  =========  ===============  ==================================
Cell       Area      Wiring     PSP instances,   Row on the extracted cell
           (um2)     (fF)       extracted        (typ, slow, fast, slow_cold)
                                (schematic)
=========  ========  =========  ===============  ==================================
ota_rfc    6105.5    460        83 (29)          gain 75.7, 74.4, 75.9, 77.2 dB
                                                 (>= 66)
integ1_sc  23073     674        28 (28)          Cref1 mismatch 0.0002 % FS or
                                                 less (<= 0.1)
ota_fc     5594.9    254        38 (19)          gain 81.2, 80.1, 81.5, 80.4 dB
                                                 (>= 50)
=========  ========  =========  ===============  ==================================

In ota_rfc the quadruplet and the feed-forward pair share one row in common
centroid with a dummy at each end, and the K mirrors another. integ1_sc, the
first integrator's network, holds Cint1 as a 2 x 4 common-centroid array and
Cref1 as a 2 x 2 one, each inside a ring of dummy units on vss, the offset
DAC's units in two mirrored halves beside Cref1, and the 28 switches, each
beside its half-size dummy, with every bottom plate on the driven side. ota_fc
holds its input pair in common centroid (A B B A in halves) with a dummy at
each end, and its folding sources, cascodes and sinks mirrored about the
centre line. Magic extracts every finger as one PSP instance, so the
auto-zero switches of integ1_sc are single-finger devices. The pictures are
doc/plots/ota_rfc_layout.png, integ1_sc_layout.png and ota_fc_layout.png.

Every bench that holds a drawn cell simulates its extraction, and the rest
of the circuit is the schematic with the kit's junction areas and
cparasitic wire loads (the sense-node wire loads went with the drawn
network). The table lists the drawn cells that each bench holds.

===============================================  ================================
Bench                                            Extracted cells
===============================================  ================================
modulator, startup, powerdown, model_sndr        ota_rfc, integ1_sc, ota_fc
ota1_ac, noise, integ1, offset, modes            ota_rfc, integ1_sc
ofsdac, network                                  integ1_sc
ota2_ac, integ2_step                             ota_fc
clockgen, comparator, drivers, bias,             none
dac2_timing
===============================================  ================================

The ``network`` bench runs 1 V ramps on the drawn and extracted network
alone, one node at a time with the others held: the DAC1 plates with the
sense nodes held (Cref1 and the plate's own load), each sense node (the
network's whole load on it), the offset DAC's plates (its units as the
sense node sees them) and x1 through the closed Cint1 switches (Cint1 and
the load on x1). The table gives its figures from run G, in fF, with the n
side where it differs.

==============================  =======  =======  =======  =========
Figure (fF)                     typ      slow     fast     slow_cold
==============================  =======  =======  =======  =========
Cref1 (p and n)                 39.41    43.22    35.61    43.20
Cref1 bottom plate, dacp/dacn   12.66    12.66    12.66    12.66
                                /12.70   /12.70   /12.70   /12.70
Sense node, snsp/snsn           191.9    204.2    179.9    203.3
                                /194.1   /206.4   /182.2   /205.6
Offset DAC, 32 units a side     77.4     83.7     71.1     83.7
Cint1, p/n                      1518.2   1679.2   1367.1   1676.4
                                /1518.6  /1679.6  /1367.6  /1676.8
x1 load, x1n/x1p                166.3    169.0    165.4    167.4
                                /168.0   /171.1   /166.8   /169.1
==============================  =======  =======  =======  =========

The sense node holds Cref1, the DAC, the switches' junctions and the
wiring, and the x1 load the Cint1 bottom plates, the switches and the
wiring. The model and the noise bench take C_x as this load of the more
loaded side plus the sensor's two rest capacitances (0.67 pF each), its
1 pF parasitic and 0.1 pF for the OTA1 input: 2.634 pF at typ.

6.8 Real-number model
---------------------

The model (rtl/model/, one module a block) runs the loop once a clock in
Icarus on parameters that block benches measure at the same corner on the
same netlist: Cref1, Cint1, the sense-node capacitance and the offset DAC's
step from ramps on the drawn network, the integ2 capacitors from their
drawn sizes, the gain and UGF of both extracted OTAs and the OTA2 input
capacitance, the offset that the auto-zero leaves, the
integ1 retention and the per-cycle charge noise of both phases (design
notes, section 4.1). The ``modulator`` bench runs these block benches, the
transistor modulator and the model on the same input and clocks, and prints
the model's weighted density over the same 200 clocks beside the
transistors'. The ``model_sndr`` bench runs the block benches at slow and the
model on a coherent 0.7 full-scale sine of 65536 clocks, with noise on and
off, and takes the SNDR in 5 kHz with a periodic Hann window on the raw
record, bins 0 and 1 left out of the noise.

============================================  ========  ========  =====
Figure                                        Value     Limit     Run
============================================  ========  ========  =====
Agreement, worst of 12 runs (% FS, typ)       0.200     <= 2      G
SNDR at slow, 0.7 FS (dB)                     73.0      >= 64     G
SNDR at slow, noise off (dB)                  96.2      >= 85     G
In-band noise of the model's input (aF)       5.18                G
Peak SNDR at slow (dB)                        75.5                H
Dynamic range at slow (dB)                    75.6                H
============================================  ========  ========  =====

Run G is the CI run of section 4, and run H is ``make model_sweep`` on the
circuit before the modes, whose table of SNDR against amplitude and overload
case is doc/model_sweep.rst; it was not rerun since. The model takes
the offset DAC's code and its step, the mean unit of the drawn array as the
sense node sees it (2.62 fF at slow), and adds code x step to dC; the
density and SNDR runs hold the code at 0. With the schematic network (run
E) the SNDR read 73.2 dB and 98.7 dB with noise off. The SNDR rose from 70.6 dB with the first drawn OTA,
with the lower noise of the feed-forward OTA; the window alone moves it by
0.05 dB on this record.
The model has no OTA output limit, so its overload case shows the loop's
own range only. The model's spectrum at slow is doc/plots/model_spectrum_slow.png.
SNDR on the model varies by about 2 dB with the noise seed (71.8 to 73.8 dB
over three seeds on design values at slow, with the first drawn OTA); the
rows use seed 1. The spectrum plot comes from ``make plots`` on the circuit
before the modes (73.44 dB then).

6.9 Decimator
-------------

The sinc3 decimator's Icarus bench runs the model's bitstream into it and
compares every word exactly with a sinc3 of the same bits computed in the
bench, and every settled word with the model's input within 1.28e-4 of
density. Its reset test asserts reset with unknown history in the pipeline
and fails on any unknown output after it. ``python3 -m enacel.logic flow``
runs the kit's stock OpenROAD flow with its slow and fast Liberty corners
and then OpenSTA at each corner alone on the routed netlist and its
parasitics, with a 5 % derate.

=======================================  ============  =========  ===
Figure                                   Value         Limit      Run
=======================================  ============  =========  ===
Words compared, failures                 232, 0        >= 100, 0  E
Unknown outputs after reset              0             0          E
Routing and antenna violations           0             0          E
Setup slack, slow and fast Liberty (ns)  316.5, 318.6  >= 0       E
Hold slack, slow and fast Liberty (ns)   0.416, 0.176  >= 0       E
=======================================  ============  =========  ===

7 Modes
=======

7.1 Power-down
--------------

PD high turns the bias, both OTAs, the VCM buffer and its divider, and the
clock generator off. CLK is gated once at the clock generator's input, which
holds the circuit in p1 with the comparator clock low, so CLK may keep
running. PD also holds reset, so both integrators, both CMFB loops and the
bit register are cleared, and EXP, EXN and BS are held low. IREF returns to
VSS through the reference branch and rests at 0.44 to 0.56 V, and VCM is not
held. The table gives the supply current in power-down, less IREF, from the
``powerdown`` bench in run G, which runs the whole circuit from reset, raises PD at
6.25 clocks and averages the current over clocks 12 to 16 of the transient.

==========  ================  ===========  ==============
Corner      Current (uA)      IREF (V)     Limit (uA)
==========  ================  ===========  ==============
typ         0.059             0.497        1
slow        0.077             0.556        10
fast        0.047             0.443        10
slow_cold   0.050             0.538        10
==========  ================  ===========  ==============

After PD falls, RST_N must be held low for two clocks or more while the bias
and VCM settle, and the first 20 clocks after reset are not counted. Every
density run of section 6.5 starts this way: from an operating point with PD
high at full supply, PD falls at 1.75 clocks and RST_N rises at 3.75 clocks,
so the density, power and agreement figures there include wake-up at every
corner and input. PD rising in mid-run clears x1 within the clock (the
``modes`` bench reads 0.03 mV at most while PD is high), and after the
release x1 ramps at 0.9995 of its rate before power-down. The start-up run
keeps PD low through its supply ramp.

7.2 Sensor-offset DAC
---------------------

OFS[5:0] adds code x step to the sensor's dC, with the code in two's
complement (-32 to 31). Each sense node holds 32 units of 1.145 um square,
the smallest cap_cmim that the kit's MIM area rule allows, drawn with the
first integrator's network. A unit on SNSP swings between VCM and VDD and
its twin on SNSN between VCM and VSS at the p2 edges, so one pair moves dC
by one unit and any VCM error cancels between the sides. Binary groups of
1 to 16 units and one sign unit take one of two rails through one pass
device for each bit, side and rail, and four rail gates switch on p2. The
table gives the DAC's transfer from the ``ofsdac`` bench in run G, which
counts the plate drivers and the extracted network through the 64 codes on
ideal phases and reads the charge of every p2 edge into sense nodes held at
VCM, and the DAC's share of C_x from the ``network`` bench.

==========  ===========  ==============  ==========  =============  ==========
Corner      Mean step    Steps min/max   Range (FS)  Array (fF)     Added C_x
            (fF)         (fF)
==========  ===========  ==============  ==========  =============  ==========
typ         2.419        2.248/2.803     1.92        77.4           3.25 %
slow        2.616        2.445/3.000     2.08        83.7           3.51 %
fast        2.221        2.051/2.606     1.77        71.1           2.99 %
slow_cold   2.615        2.444/2.999     2.08        83.7           3.51 %
==========  ===========  ==============  ==========  =============  ==========

The limits are a range of 1.5 full scale or more, every step above zero and
2.44 fF or less, and 5 % or less added to C_x (taken without the OTA input).
The largest step is not met at any corner, and the smallest at slow only
just: each unit is 2.15 fF at typ from the kit's model, and its own
TopMetal1 contact and the array's wiring add about 0.27 fF a unit to its
plate, unevenly between the groups. Section 9 and the design notes
(section 3.2) give the analysis and the repair. The transfer is monotonic
at every corner. The ``offset`` bench of run G cancels an imbalance of +1
full scale with the code that a trim at the corner finds, and leaves the
residual given below, against half a step.

==========  ======  =================
Corner      Code    Residual (steps)
==========  ======  =================
typ         -16     0.114
slow        -15     -0.104
fast        -18     -0.467
slow_cold   -15     -0.095
==========  ======  =================

OFS must be static while the converter runs, and should be written while
RST_N is low or PD is high. To the loop a write in mid-run is a step of dC
from the next p2 on: the ``modes`` bench writes +8 at a rising CLK edge and
x1's ramp changes by 42.24 mV a cycle against 42.74 mV expected (run G),
with a one-off error of 1.09 step in that cycle, because the unused SNSN
plates move as p2e opens. A write a quarter clock after the edge left 0.02
step (a run outside CI, before the clock gate's inverter was lengthened).
The decimated words settle on the third word after a write, as after any
step of the input. The plot doc/plots/ofs_dac_transfer.png shows dC against
the code at the four corners.

8 Plots
=======

Each plot below is made by a committed generator (``make plots`` for the
first four, the layout scripts' ``--png`` for the pictures). The loop-gain
and offset DAC plots were made on the final code, with the drawn cells
extracted. The density and spectrum plots were made on the circuit before
the modes and not remade, because their four whole-circuit and model runs
did not fit beside CI; the densities they show differ from run G's by
0.0012 at most.

==================================  =========================================
Plot                                Content and generator
==================================  =========================================
doc/plots/ota1_loop_gain.png        OTA1 loop gain in p2 and p1, extracted,
                                    typ (``enacel.plot_loop``)
doc/plots/density_typ.png           density against dC at typ, transistors
                                    and model (``enacel.plot_model density``)
doc/plots/model_spectrum_slow.png   model output spectrum at slow, 0.7 FS
                                    (``enacel.plot_model spectrum``)
doc/plots/ofs_dac_transfer.png      offset DAC transfer at the four corners
                                    (``enacel.plot_dac``)
doc/plots/ota_rfc_layout.png        the drawn OTA1 core (``layout/ota_rfc.py``)
doc/plots/integ1_sc_layout.png      the drawn first-integrator network
                                    (``layout/integ1_sc.py``)
doc/plots/ota_fc_layout.png         the drawn OTA2 (``layout/ota_fc.py``)
doc/plots/gmid.png                  gm/ID tables of sg13_hv (``enacel.gmid``)
==================================  =========================================

9 Not met
=========

signoff/pending, which CI prints, lists what is not met, and three items
stand there. The largest offset DAC step is 2.61 to 3.00 fF over the
corners in run G against 2.44 fF. The kit's smallest legal unit is already
2.36 fF at slow, and its own TopMetal1 contact adds 0.14 to 0.18 fF to its
plate in any drawing, so three drawings of the top plates all missed
(design notes, section 3.2). The repair is a smaller plate swing, about
0.92 of the VCM-to-rail swing, from ratiometric references, which changes
the DAC's circuit. A 225-clock whole-circuit run takes 26.5 to 34.0 CPU
minutes in run G against the aim of 10, so CI runs far over its 30-minute
aim, although run G took 73.3 minutes, under the 90-minute ceiling.
The bias mirror headroom falls to 0.042 and 0.052 V at two crossed corners
outside the locked ones, measured before the power-down switches were added
(design notes, sections 2.8 to 2.10, 3.4 and 5.4).

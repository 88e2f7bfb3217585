# Enacel

Enacel is a fully differential, second-order switched-capacitor sigma-delta
capacitance-to-digital converter on IHP SG13G2 (sg13_hv devices, 3.3 V). It
reads a capacitive MEMS accelerometer open loop, with charge feedback through
cap_cmim reference capacitors, and delivers a 1-bit stream at 2.5 MHz (OSR 250
in a 5 kHz band) to a sinc3 decimator in the sensor hub. The first integrator
is also the C/V stage. Its OTA is the recycling folded cascode with
no-capacitor feed-forward of 'Capacitive CMOS Readouts for High Performance
MEMS Accelerometers' (U. Sönmez, M.S. thesis, METU, 2011), section 4.1.1.

```
                sensor (bench)        integ1 (C/V)          integ2              comparator
  EXP ----------| Cs1..Cs4 |-- SNSP -->+----------+  x1   +----------+  x2   +------------+
  EXN ----------| (bridge) |-- SNSN -->| ota_rfc  |------>| ota_fc   |------>| StrongARM  |--> v --> BS
   ^  drivers                          | CDS, SC  |       | SC CMFB  |       | + SR latch |     |
   |  (rails)                          | CMFB     |       +----^-----+       +------------+     |
   |                                   +----^-----+            | DAC2 (platemux: v[n] in p2) <---+
   |                     OFS[5:0] -> ofsdac |  DAC1 (v[n-1]) <-- bitreg <------------------------+
   |                     (on SNSP, SNSN)
  clockgen: CLK, PD -> p1, p2, p2e, complements, lat, reset   bias: IREF, PD -> OTA bias currents, VCM
```

## Ports

The top cell `enacel` (spice/enacel.sp) has the following ports.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.3 V (3.0 to 3.6 V) and ground |
| CLK | input | 2.5 MHz clock, 50 % duty, VDD levels |
| RST_N | input | active low, clears both integrators and the bit register |
| PD | input | power-down, active high, VDD levels: bias, both OTAs, VCM and clocks off, integrators and bit register cleared, EXP, EXN and BS low |
| IREF | input | 10 uA reference current into the IP, returned to VSS in power-down |
| EXP, EXN | output | excitation, rail to rail, in antiphase |
| SNSP, SNSN | input | sense nodes, held at the OTA1 inputs |
| OFS[5:0] | input | sensor-offset DAC code, two's complement, static while the converter runs |
| BS | output | bitstream, VDD levels, 1 means the DAC subtracts |

After PD falls, RST_N must stay low for two clocks or more. OFS[5:0] adds
its code times one step (2.22 to 2.62 fF on average over the corners) to
the sensor's dC and should be written in reset or power-down (datasheet,
section 7).

## Results

The figures below come from one run of `.ci/run` (`make test`) on a clean
clone, at the four corners of the specification (typ, slow, fast,
slow_cold), in 73.3 minutes on 8 cores. The three drawn cells passed
their own configurations (SIGNOFF PASS) and signoff/enacel.toml ended
SIGNOFF OPEN: every row is met except the largest offset DAC step, which
signoff/pending lists. Three cells are drawn: the OTA1 core (ota_rfc), the
first integrator's capacitors and switches (integ1_sc) and the OTA2
(ota_fc). Every bench that holds one simulates its capacitance-only
extraction, and the rest of the circuit is the schematic with the kit's
junction areas and cparasitic wire loads; the Netlist column names the
drawn cells that a bench holds. The datasheet, doc/datasheet.rst, names the
run behind every figure. Rows not met, not yet measured or not yet built
are listed in signoff/pending, which CI prints.

| Figure | Bench | Netlist | Result | Limit |
|---|---|---|---|---|
| OTA1 DC gain | ota1_ac | extracted OTA1 and network | 74.7 to 77.9 dB | 66 dB or more |
| OTA1 UGF with the p2 load | ota1_ac | extracted OTA1 and network | 28.7 to 41.2 MHz | 25 MHz or more |
| OTA1 phase margin, lowest of open loop, p2, p1 and gap | ota1_ac | extracted OTA1 and network | 67.7 to 69.0 deg | 60 deg or more (own target 65) |
| OTA1 margin bought by the feed-forward path, same netlist held | ota1_ac | extracted OTA1 and network | 7.9 to 12.2 deg | 3 deg or more (own row) |
| OTA1 feed-forward path's share of the p2 loop gain | ota1_ac | extracted OTA1 and network | 40.2 to 41.3 % | 8 % or more (own row) |
| OTA1 supply current | ota1_ac | extracted OTA1 and network | 137.3 to 155.9 uA | 243 uA or less (own row) |
| OTA1 common-mode margin | ota1_ac | extracted OTA1 and network | 88.8 to 89.0 deg | 45 deg or more |
| OTA1 open-loop gain, drawn cell alone | ota_rfc_gain | extracted OTA1 | 74.4 to 77.2 dB | 66 dB or more |
| OTA2 phase margin | ota2_ac | extracted OTA2 | 66.2 to 69.8 deg | 60 deg or more |
| OTA2 common-mode margin | ota2_ac | extracted OTA2 | 76.7 to 77.6 deg | 45 deg or more |
| OTA2 open-loop gain, drawn cell alone | ota_fc_gain | extracted OTA2 | 80.1 to 81.5 dB | 50 dB or more (own row) |
| Cref1 mismatch, drawn network alone | integ1_sc_caps | extracted network | 0.0002 % FS or less | 0.1 % FS or less (own row) |
| Channel offset, mean and 3 sigma of 20 samples at typ | offset | extracted OTA1 and network | -0.294 to +0.291 % FS | +-5 % (stretch +-1 %) |
| Density error at -0.5, 0 and +0.5 of full scale, typ, from power-down | modulator | all three extracted | 0 to 0.0010 | 0.03 or less |
| Density error, slow, fast and slow_cold, from power-down | modulator | all three extracted | 0 to 0.0152 | 0.03 or less |
| Supply power at typ | modulator | all three extracted | 1.322 to 1.324 mW | 4.5 mW or less |
| Start-up density error, four corners | startup | all three extracted | 0.0052 to 0.0152 | 0.03 or less |
| In-band noise, estimate, with the offset DAC | noise | extracted OTA1 and network | 3.15 to 5.18 aF | 10 aF or less |
| Model agreement on density, every corner | modulator | model and all three extracted | 0 to 0.200 % FS | 2 % FS or less |
| SNDR, 0.7 full-scale sine, slow | model_sndr | model | 73.0 dB | 64 dB or more (stretch 69) |
| Power-down current less IREF | powerdown | all three extracted | 0.047 to 0.077 uA (0.059 at typ) | 1 uA at typ, 10 uA every corner (own rows) |
| Offset DAC range, monotonic | ofsdac | extracted network | 1.77 to 2.08 FS, monotonic | 1.5 FS or more (own rows) |
| Offset DAC steps, **not met** | ofsdac | extracted network | 2.05 to 3.00 fF | 0.1 to 2.44 fF (own rows) |
| Offset DAC share of the sense-node capacitance | network | extracted network | 2.99 to 3.51 % | 5 % or less (own row) |
| Residual after cancelling a +1 full-scale imbalance | offset | extracted OTA1 and network | -0.47 to +0.11 step | +-0.5 step (own row) |
| Decimator words compared, failures | decimator_bench | Icarus, model | 232, 0 | 100 or more, 0 |
| Decimator unknown outputs after reset | decimator_reset | Icarus | 0 | 0 |
| Decimator routing violations, setup and hold slack at slow and fast | decimator_flow | OpenROAD, OpenSTA | 0; 316.5 and 318.6 ns; 0.416 and 0.176 ns | 0; 0 ns or more |

The first integrator's OTA is a recycling folded cascode whose feed-forward
pair drives the outputs through cascodes of its own. Its long mirrors put
the mirror pole near the loop crossovers, and the path's zero holds the
margin: with the path's gates held at the input common mode on the same
extracted netlist, the lowest margin is 56.8 to 59.7 deg. The auto-zero
switches are sized so that the p1 loop's network pole lies at 397 MHz or
more. Every density run starts in power-down. At typ the weighted densities
are 0.37614, 0.50000 and 0.62396 against the capacitor-ratio ideals of
0.37517, 0.5 and 0.62483 (the drawn network's Cref1 is 0.9 % above the
schematic's), and the real-number model, run by the same bench on
parameters from block runs at the corner on the same extracted netlist,
reads 0.37653, 0.50000 and 0.62347. The errors at the other corners are
mostly the cap_cmim corner term of Cref1 against the fixed bench sensor, as
the plan predicts. The datasheet, section 4, gives every figure with its
worst corner, its source and its run.

Every whole-circuit run completes its clocks as checkpointed segments
(`enacel/checkpoint.py`), because ngspice stops unsegmented runs at random
switching events on a NaN from the kit's PSP devices. One 225-clock run
costs 25 to 34 CPU minutes on an otherwise idle machine, so a whole
`.ci/run` takes over an hour on 8 cores (Enacel design notes, sections
2.5 to 2.10, 3.4 and 5.4).

## Use

The project needs these tools on the machine: ngspice 45 with the IHP
SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with NumPy, matplotlib and
gdstk (requirements.txt), KLayout's Python module in `$PYTHON_EXE` (for the
kit's PCells), Magic and Netgen, and `signoff`, the sign-off tool that runs
the benches, DRC, LVS and extraction and judges every row. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending. `.ci/run` installs the Python
packages into a virtual environment in build/venv and puts it first on
PATH, because Debian's own Python refuses installs into the system.

The main job, the modulator at typical at -0.5, 0 and +0.5 of full scale
(every target that simulates draws the three drawn cells first):

    make sim

The tests, pytest on the measurement code followed by the whole sign-off
(the drawn cells alone in signoff/ota_rfc.toml, signoff/integ1_sc.toml and
signoff/ota_fc.toml, then the modulator in signoff/enacel.toml):

    make test

Other targets: `make layout` draws the OTA1 core (ota_rfc), the first
integrator's network (integ1_sc) and the OTA2 (ota_fc) into build/layout/
(`--png PATH` of each script in layout/ remakes its picture in doc/plots/),
`make budget` prints the error budget, `make gmid` rebuilds the gm/ID tables
in doc/gmid/ and their plot, `make bench BENCH=ota1_ac CORNER=slow` runs one
bench at one corner, and `make crossed` runs every block's short bench at
six crossed corners outside CI (benches/crossed.toml). `make logic` runs the
decimator's reset test and bench in Icarus, and `make flow` takes the
decimator through the kit's stock OpenROAD flow into build/flow/.
`make model_sweep` runs the model at slow on parameters from the block
benches (SNDR against amplitude, dynamic range, overload) and writes
doc/model_sweep.rst, and `make plots` remakes the datasheet plots in
doc/plots/ from fresh runs.

The logic and the model need Icarus Verilog 13 (`iverilog`, `vvp`), Yosys
with its built-in slang front end, OpenROAD with OpenSTA, and the
OpenROAD flow scripts under `$FLOW_HOME`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file |
| rtl/ | sinc3 decimator; rtl/model/ the real-number model, one module a file |
| tb/ | Icarus benches of the model and the decimator |
| flow/ | OpenROAD flow configuration and STA script of the decimator |
| layout/ | gdstk scripts of the drawn cells: OTA1 core, first integrator's network, OTA2 |
| benches/ | ngspice testbenches, fixtures of the segmented runs and the bench sensor |
| enacel/ | Python: budget, gm/ID tables, measurement code, checkpointed runs, the OTA1 run with the feed-forward path driven and held, the model's block runs and benches, the decimator runner, plots |
| signoff/ | sign-off configuration, the locked limits, pending items |
| tests/ | pytest cases and planted faults |
| doc/ | datasheet, design review, design notes, gm/ID tables and plots |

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
   |                                   +----^-----+            | DAC2 (v[n]) <-------------------+
   |                                        | DAC1 (v[n-1]) <-- bitreg <-------------------------+
  clockgen: CLK -> p1, p1e, p2, p2e, complements, lat        bias: IREF -> OTA bias currents, VCM
```

## Ports

The top cell `enacel` (spice/enacel.sp) has the following ports.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.3 V (3.0 to 3.6 V) and ground |
| CLK | input | 2.5 MHz clock, 50 % duty, VDD levels |
| RST_N | input | active low, clears both integrators and the bit register |
| IREF | input | 10 uA reference current into the IP |
| EXP, EXN | output | excitation, rail to rail, in antiphase |
| SNSP, SNSN | input | sense nodes, held at the OTA1 inputs |
| BS | output | bitstream, VDD levels, 1 means the DAC subtracts |

## Results

The figures below are from the schematic (transistors with the kit's
junction areas and cparasitic wire loads), each from the `signoff sim` run
named beside it in the datasheet, doc/datasheet.rst. Rows not met, not yet
measured or not yet built are listed in signoff/pending, which CI prints.

RESULTS_TABLE

## Use

The project needs these tools on the machine: ngspice 45 with the IHP
SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with NumPy, and `signoff`,
the sign-off command of this workplace. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending.

The main job, the modulator at typical at -0.5, 0 and +0.5 of full scale:

    make sim

The tests, pytest on the measurement code followed by the whole sign-off:

    make test

Other targets: `make budget` prints the error budget, `make gmid` rebuilds
the gm/ID tables in doc/gmid/ and their plot, and
`make bench BENCH=ota1_ac CORNER=slow` runs one bench at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file |
| benches/ | ngspice testbenches and the bench sensor |
| enacel/ | Python: budget, gm/ID tables, measurement code and bench post scripts |
| signoff/ | sign-off configuration, the locked limits, pending items |
| tests/ | pytest cases and planted faults |
| doc/ | datasheet, design review, design notes, gm/ID tables and plots |

=====================
Enacel design review
=====================

1 Result
========

The plan was reviewed before design work by reading the specification and
the plan only. Each fault below was found by working a concrete case through
the plan, and the plan was changed to remove it. No limit was eased. The
second group (S) was found by a later reading of the plan and was checked
against the first-cut transistors. The third group (L) came from a reading of
the first transistor circuit, with short simulations of the loop and the OTA.
The group D was found by the design team in its own circuit, and the group M
in the model, its benches and the decimator's sequences. The group N came
from a review of the finished first version, which met every locked row,
and the group P from a review of the plan for the feed-forward path and the
modes, by reading and arithmetic, before any design work on them.

The table gives each failing case, its severity, the fix, and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - cap_cmim moves by +-10 % at the wcs and bcs corners while the bench
       sensor does not. With Cref1 = 26 fF the density at +0.5 of full scale
       was 0.020 off the ideal at fast before any circuit error.
     - serious
     - Cref1 = 39 fF and Cint1 = 1.5 pF (a1 unchanged). Density is the
       triangular weighted mean, and the ideal stays the typical-value one.
     - modulator bench at every corner, printing ``density``,
       ``density_plain`` and ``cref1_ff``; pytest
       ``test_ideal_density_of_the_capacitor_ratio``
   * - R2
     - The phase margin was read in the open loop, a loop that never closes.
       The p2 loop (feedback factor 0.37) and the p1 auto-zero loop (factor 1,
       heavier load) can have far less margin with no-capacitor feed-forward.
     - serious
     - ``ota1_ac`` probes the loop gain in the p2, p1 and gap configurations
       and ``pm_deg`` is the lowest margin of all. Each phase shows its step.
     - ``ota1_ac`` at every corner; ``integ1`` bench rows
       ``step_overshoot_p1`` and ``step_overshoot_p2`` (10 % or less)
   * - R3
     - In the non-overlap gaps the OTA1 common-mode loop sees about 0.25 pF
       instead of 1.2 pF or 2.95 pF, and its margin can halve.
     - minor
     - ``cm_pm_deg`` is the lowest common-mode margin of the p1, p2 and gap
       configurations.
     - ``ota1_ac`` at every corner
   * - R4
     - A Cint1 switched on its output plate only leaks 0.7 to 1.8 % a cycle
       through x1-dependent channel charge.
     - serious
     - Cint1 is switched on both plates, the input side opening first on
       p2e, with half-size dummies on both switches.
     - ``integ1`` bench row ``retention`` (0.999 or better) at every corner
   * - R5
     - Early phases that lead on both edges overlap their late partners at
       fast and short Cint1 or the integ2 summing node.
     - minor
     - Early phases lead on their falling edge only, and every late and early
       pair keeps 1 ns or more.
     - ``clockgen`` bench rows ``late_early_p1_p2e``, ``gap_p1_p2`` and
       ``gap_p2_p1`` at every corner (``late_early_p2_p1e`` went with p1e,
       see N7)
   * - R6
     - b2/a1 was 1.92 rather than 2.
     - minor
     - Cref2 = 10.4 fF with the new Cref1 and Cint1. The budget prints the
       ratio from the drawn sizes.
     - ``python3 -m enacel.budget``, section 6
   * - R7
     - SNDR is set by thermal noise, so the 69 dB stretch row is at risk.
     - minor
     - The model takes the whole per-cycle charge noise of both phases.
     - not built yet (model_sndr), listed in signoff/pending
   * - R8
     - At power-up the OTA1 input pair can sit near cut-off, because its
       input common mode equals its output common mode in p1.
     - open
     - cmfb_sc sets its capacitors and the OTA outputs to their operating
       point while reset is asserted, and integ1 holds the OTA inputs at vcm.
     - ``startup`` bench at every corner
   * - S1
     - The start-up row passed with a dead first integrator, because zero
       input also gives density 0.5.
     - serious
     - The startup bench runs at +0.5 of full scale. Reset precharges the
       OTA1 inputs to vcm.
     - ``startup`` bench at every corner
   * - S2
     - The extracted OTA1 need not be judged for UGF and phase margin by any
       row once it is drawn.
     - serious
     - ``ota1_ac`` runs the extracted netlist for every figure at every
       corner, because signoff/enacel.toml carries the drawn ota_rfc, and a
       missing layout fails it.
     - ``ota1_ac`` rows at every corner; ``signoff run
       signoff/ota_rfc.toml`` (DRC, LVS, extracted gain, planted layout
       fault)
   * - S3
     - The triangular weighting hides a modulator that settles late. Twenty
       stuck ones after reset give 0.05 of plain error and 0.01 weighted.
     - serious
     - ``density_error`` is the larger magnitude of the plain and weighted
       errors in the modulator and startup benches. The weighted mean stays
       for offset and model agreement.
     - pytest ``test_density_error_takes_the_worse_of_plain_and_weighted``
   * - L1
     - The feed-forward pair of ota_rfc sits in parallel with the NMOS
       cascodes, so the sinks below take its current back. Gm is 567.00 uS
       with it and 566.88 uS without, and the margin moves by 0.07 deg.
     - serious
     - The pair has its own 20 uA tail and feeds the folding nodes, so its
       signal reaches the outputs without passing the K mirrors and the
       sinks take none of it back. It carries 12 to 13 % of the UGF and
       lowers the noise, at the same supply current, for 2 deg of margin
       (design notes, section 1.1). This pair was replaced by the path of N1.
     - ``ota1_ac`` prints the figures of the OTA with the path driven and
       held at every corner, and the row ``ota_ff_share`` (8 % or more)
   * - L2
     - The bias mirrors sit at the edge of triode at slow (Vds - Vdsat of
       -0.024 to -0.040 V).
     - minor
     - The cascode resistor is an rppd of 185 um, whose drop follows the
       cascode Vgs over the corners, and the PMOS level shift of the VCM
       follower is three times wider (design notes, section 1.4).
     - ``bias`` bench rows ``bias_headroom`` and ``bias_cascode_headroom``
       (0.1 V or more) at every corner
   * - L3
     - The whole-circuit transient stops on a NaN from the kit's PSP devices
       at a switching event, on a different clock from run to run.
     - serious
     - The modulator, startup, offset and integ1 benches run as checkpointed
       segments with a fixed ladder of largest steps (design notes, section
       2.6).
     - ``modulator``, ``startup``, ``offset`` and ``integ1`` benches at every
       corner, each run printing its segments and the highest rung used
   * - L4
     - A 222-clock run costs far more than the plan's 3 CPU minutes, and the
       first bench structure needed 48 such runs in CI.
     - serious
     - Offset moves to a short front-end bench and the model's agreement to
       the modulator bench, so CI makes 16 whole-circuit runs. Their CPU
       time and the CI time are recorded in the design notes, section 2.5.
     - CI, and the ``offset`` bench (24 clocks of the front end, about 2 to
       3 CPU minutes a sample)
   * - L5
     - The DAC1 plates switch in 0.2 ns while EXP and EXN take 3 to 5 ns.
     - minor
     - The DAC1 instance of the driver has narrow long output devices, so
       its plates switch with the excitation's 3 ns edge (design notes,
       section 1.4). The offset bench ran with both edges over 20 samples.
     - ``drivers`` bench rows ``dac1_edge_match`` (crossings within 0.5 ns)
       and ``dac1_edge_time`` (edges within 1 ns), and the ``offset`` bench
       rows
   * - D1
     - The comparator output changes in the p1-to-p2 gap and the DAC2 plates
       were driven as v XOR p2, so a changed bit toggled them twice in that
       gap.
     - minor
     - A plate multiplexer takes the p2 level from v and the other level
       from the registered bit, so a plate moves once at most, at the phase
       edge (design notes, section 1.4).
     - ``dac2_timing`` bench rows ``dac2_toggles`` and ``dac2_levels`` at
       every corner
   * - M1
     - The model's SNDR on a coherent sine with a rectangular window moved
       between 53 and 70 dB from seed to seed with noise on, because the
       shaped noise above the band is not periodic in the record and leaks
       into the band.
     - serious
     - The SNDR is taken with a Hann window, the sine's power summed over
       its five bins.
     - ``model_sndr`` rows ``sndr`` and ``sndr_noiseless`` at slow; pytest
       ``tests/test_model.py``
   * - M2
     - The model's capacitors were design values, so a slip in a drawn size
       would leave the model's figures untouched.
     - serious
     - The model bench reads each loop capacitor's drawn size from integ1
       and integ2 and measures a copy of it at the corner.
     - planted fault ``tests/faults/integ1_cint1_decimal.patch``, caught by
       the ``sndr`` row
   * - M3
     - The model has no OTA output limit, so an input of 1.2 of full scale
       does not overload it the way it would overload the transistors.
     - minor
     - None. The sweep says so, and the transistor benches keep the inputs
       within full scale.
     - ``make model_sweep`` (doc/model_sweep.rst)
   * - M4
     - After reset was released, the decimator's reset test saw the bit
       input unknown for one clock, so an unknown could enter the integrators.
     - minor
     - The test drives a known bit from the moment reset is asserted, and
       every decimator register is cleared asynchronously.
     - ``decimator_reset`` row ``logic_reset``
   * - N1
     - The feed-forward pair of ota_rfc landed on the folding nodes beside
       XM3 and XM6, so it was a third input pair. It added no zero and cost
       3.2 to 4.1 deg of margin at every corner.
     - serious
     - The path drives the outputs through NMOS cascodes of its own and its
       tail is the CMFB device. Long K mirrors bring the mirror pole near
       the crossovers and the path's zero holds the margin, at 150.9 uA
       against 243.1 uA of supply at typ (design notes, section 1.1).
     - ``ota1_ac`` on the extracted OTA at every corner, rows
       ``ota_ff_pm_gain`` (3 deg or more, 7.8 to 12.8 deg), ``ota_pm_all_loops``
       (65 deg or more, 67.1 to 68.9 deg) and ``ota1_supply_current``
   * - N2
     - The share row compared the extracted OTA with the schematic core, so
       extraction counted as the pair's.
     - minor
     - The path's gates are ports of ota_rfc (fip, fin), tied to the inputs
       in integ1. ``ota1_ac`` runs one netlist twice, with the gates driven
       and held at the input common mode through a 1 GOhm and 1 F low-pass,
       and reads the share as the loop gain that the held run lacks at the
       p2 and p1 crossovers.
     - ``ota1_ac`` rows ``ota_ff_share`` (8 % or more, 40.3 to 41.8 %) and
       ``ota_ff_pm_gain``; pytest ``tests/test_feedforward.py``
   * - P1
     - A path with alpha of 0.3 and its zero kept below the p1 crossover
       cannot reach a 65 deg lowest margin with margin bought.
     - serious
     - Alpha of about 0.5 (the path takes the whole output-branch current
       in weak inversion) with the mirror pole near the crossovers, and no
       rule on the zero's place.
     - ``ota1_ac`` with the path driven and held at every corner, and the
       ``integ1`` step rows (3.0 to 4.2 % overshoot, extracted)
   * - P2
     - A unit on each sense node swung by the whole supply moves dC by twice
       its value, so a 2.44 fF step needs 1.22 fF units, below the kit's
       smallest cap_cmim (2.13 fF with its perimeter).
     - serious
     - The units on SNSP swing between VCM and VDD and their twins on SNSN
       between VCM and VSS, so one pair moves dC by one unit (1.94 to
       2.33 fF over the corners) and a VCM error cancels.
     - ``ofsdac`` rows ``ofs_range``, ``ofs_step_min``, ``ofs_step_max``,
       ``ofs_monotonic`` and ``ofs_added_cap`` at every corner, and the
       ``offset`` row ``ofs_cancel`` at +1 full scale
   * - P3
     - Power-down left 9.7 uA in the VCM divider, and the comparator clock,
       taken from the CLK pin, kept switching with the phases held.
     - serious
     - A series PMOS opens the divider, and CLK is gated once at the clock
       generator's input, so lat rests low with the phases.
     - ``powerdown`` rows ``pd_current_typ`` (1 uA), ``pd_current``
       (10 uA), ``pd_outputs_low`` and ``pd_clock_still`` at every corner,
       from the settled transient; the planted fault
       ``tests/faults/bias_divider_on.patch``
   * - P4
     - Holding PD through the supply ramp would remove the only test of
       the CMFB and input pair starting with the excitation running, and
       would show no wake-up.
     - serious
     - PD stays low through the start-up ramp. Every density run starts in
       power-down at full supply, releases PD and then RST_N two clocks
       later, and counts 20 + 200 clocks from there.
     - ``startup`` row at every corner, and the ``modulator`` density,
       power and agreement rows from power-down
   * - P5
     - The feed-forward path, the offset DAC's selection and power-down
       add devices that would take CI past 90 minutes.
     - minor
     - The DAC's selection is one pass device for each bit, side and rail
       (20 devices) behind four rail gates, and the whole-circuit runs take
       KLU with a 10 ns first rung, which cut a 10-clock segment from 100.5
       to 81.9 CPU s, back to its cost before the modes.
     - one segment timed before and after, and CI's time, in the design
       notes (section 5.3)
   * - P6
     - The auto-zero switch resistance against the series of the 2 pF load
       and the sense node put a pole of about 103 MHz at slow into the
       unity-gain p1 loop, which set the lowest margin at every size.
     - serious
     - 16u/32u auto-zero switches put that pole at 381 MHz at slow. Their
       charge injection and capacitance are in the offset, noise and step
       benches.
     - ``ota1_ac`` figure ``f_net_mhz`` with row ``p1_network_pole`` (300 MHz
       or more), and the ``offset``, ``noise`` and ``integ1`` rows
   * - N4
     - ``ota1_ac`` and ``noise`` set cmc through 1 GOhm from a copy of the CM
       loop, so the operating point of the margins and the noise was the
       bench's, not the switched-capacitor CMFB's. The settled transient's
       output common mode differs between p1 and p2 by 11.5 mV, and the AC
       bench lay 9.1 mV from it in p1 (typ).
     - minor
     - Both benches first run 24 clocks of integ1 under its real CMFB in
       checkpointed segments, and their CM copy then holds the output common
       mode at the settled level of each phase (loop gain 20).
     - rows ``ota1_ac_cm_level``, ``ota1_ac_cmc_level``, ``noise_cm_level``
       and ``noise_cmc_level`` (5 mV or less) at every corner, with the drift
       over the last four clocks printed
   * - N5
     - The model's SNDR took out the record's mean before a symmetric Hann
       window and counted bin 1 as noise. An out-of-band tone between bins
       read 66 dB against 95 dB.
     - minor
     - A periodic Hann window on the raw record, with bins 0 and 1 left out
       of the noise (``measure.sndr_hann_db``). The spectrum plot and the
       budget's loop SQNR use it too.
     - pytest ``tests/test_measure.py`` (off-bin tone, DC offset, ideal loop
       record, clean sine), and the ``model_sndr`` rows at slow
   * - N6
     - After reset the decimator flagged its first three words valid though
       they held fewer than 748 bits (all ones read 2,542,124, 12,957,877
       and 15,624,999).
     - minor
     - A two-bit count of output words holds valid low until the fourth
       word, on the 1000th clock after reset.
     - ``decimator_bench`` (first valid word against the exact sinc3) and
       ``decimator_reset`` (all ones after a third reset, first valid word on
       clock 1000); pytest ``tests/test_logic.py`` runs both on the old
       valid and expects them to fail
   * - N3
     - ``integ2_step`` drove integ2's switch gates and DAC2 plates from
       ideal sources with no source impedance and no real edge.
     - minor
     - The bench drives integ2 from the real clockgen (CLK and reset through
       50 Ohm, 1 ns edges) and its DAC2 plates from the real platemux, fed
       by the comparator and bit register as in the modulator.
     - ``integ2_step`` row ``integ2_gain`` at every corner (0.4991 to 0.4994)
   * - N7
     - The clock generator made p1e and p1eb, loaded with 40 fF each, and no
       block used them.
     - minor
     - Their output stages, ports and wire loads are removed (8 devices, 60
       equations of 2885). The row ``late_early_p2_p1e`` went with them,
       since the pair it guarded no longer exists.
     - ``clockgen`` and ``dac2_timing`` rows at every corner, and one
       whole-circuit segment before and after (design notes, section 2.10)

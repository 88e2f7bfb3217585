# ============================================================================
# budget.py: error budget of the modulator
# ============================================================================
"""Prints the noise, settling, offset, density and power budgets of Enacel
and runs the ideal difference-equation loop."""
import argparse
import math
import sys

import numpy as np

from enacel import kit, measure

BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------------
# design values
# ----------------------------------------------------------------------------
CS2 = kit.cmim(11.49, 11.49)
CI2 = kit.cmim(16.28, 16.28)
CREF2 = kit.cmim(2.58, 2.58)
PHASE_TIME = 1 / kit.F_CLK / 2 - 8e-9
P2_OUTPUT_LOAD = 0.45e-12
OTA1_UGF = 35e6
OTA1_GAIN_DB = 72
OTA1_GM = 2e-3
SWITCH_RON = 1.5e3


def sense_node_cap():
    return kit.SENSE_NODE_CAP


def loop_coefficients(vdd=kit.VDD, cref1=kit.CREF1, cint1=kit.CINT1):
    a1 = 2 * cref1 * vdd / cint1
    a2 = CS2 / CI2
    b2 = 2 * CREF2 * vdd / CI2 / a2
    return a1, a2, b2


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------
def noise_budget(temp_c, vdd, ota_excess=1.0):
    """In-band capacitance noise from the sampled charge of both phases.

    Auto-zero leaves kT C_x on each sense node. The p2 transfer adds the
    OTA and switch noise sampled on the same node, taken as ota_excess times
    as much again (1.0 with the plan's OTA, about 2 at a hot, low supply).
    """
    kt = BOLTZMANN * (temp_c + 273.15)
    cx = sense_node_cap()
    rows = []
    p1 = 2 * kt * cx
    p2 = 2 * p1 * ota_excess
    for name, variance in (("p1 auto-zero, kT C_x per side", p1),
                           ("p2 transfer, OTA and switches", p2)):
        rows.append((name, math.sqrt(variance),
                     measure.inband_capacitance_noise(math.sqrt(variance), vdd, kit.OSR)))
    total = math.sqrt(p1 + p2)
    rows.append(("total per cycle, differential", total,
                 measure.inband_capacitance_noise(total, vdd, kit.OSR)))
    return rows


# ----------------------------------------------------------------------------
# settling and gain
# ----------------------------------------------------------------------------
def settling_budget(ugf=OTA1_UGF, gain_db=OTA1_GAIN_DB):
    cx = sense_node_cap()
    beta_p2 = kit.CINT1 / (kit.CINT1 + cx)
    tau_p2 = 1 / (2 * math.pi * ugf * beta_p2)
    # p1: unity gain, the switch in series with the sense node
    tau_p1 = max(1 / (2 * math.pi * ugf * (P2_OUTPUT_LOAD + cx) / P2_OUTPUT_LOAD),
                 SWITCH_RON * cx)
    gain = 10 ** (gain_db / 20)
    retention = 1 - (1 / beta_p2) / gain
    return {
        "sense node C_x (pF)": cx * 1e12,
        "p2 feedback factor": beta_p2,
        "p2 time constant (ns)": tau_p2 * 1e9,
        "p2 time constants in a phase": PHASE_TIME / tau_p2,
        "p1 time constant (ns)": tau_p1 * 1e9,
        "p1 time constants in a phase": PHASE_TIME / tau_p1,
        "retention per cycle from gain": retention,
        "gain for retention 0.999 (dB)": 20 * math.log10(1 / beta_p2 / 1e-3),
    }


# ----------------------------------------------------------------------------
# offset, density and power
# ----------------------------------------------------------------------------
OFFSET_PCT_FS = (
    ("switch charge-injection mismatch at the sense nodes", 1.0),
    ("edge skew between EXP, EXN and the DAC1 plates", 0.5),
    ("Cref1 mismatch, integ2 and comparator offsets", 0.1),
)

POWER_MW = (
    ("ota_rfc with CMFB", 1.00),
    ("ota_fc with CMFB", 0.40),
    ("bias and VCM divider", 0.20),
    ("excitation drivers, 2 x 2.34 pF at 2.5 MHz", 0.13),
    ("clocks, switches, comparator and DACs", 0.15),
)


def cmim_corner_density_error(dcfs=0.5):
    ideal = measure.ideal_density(dcfs)
    rows = []
    for corner in ("fast", "slow"):
        cref1 = kit.cref1(corner)
        rows.append((corner, measure.ideal_density(dcfs, cref1) - ideal))
    return rows


def density_budget():
    corner = max(abs(error) for _, error in cmim_corner_density_error())
    rows = (("cmim corner against the typical-value ideal", corner),
            ("weighted window", 0.001),
            ("integrator leak and charge injection", 0.003),
            ("settling", 0.002))
    return rows, sum(value for _, value in rows)


def excitation_power_mw(vdd=kit.VDD):
    load = 2 * kit.CS_REST + kit.SENSE_PARASITIC
    return 2 * load * vdd ** 2 * kit.F_CLK * 1e3


# ----------------------------------------------------------------------------
# ideal loop
# ----------------------------------------------------------------------------
def run_loop(u, a1, a2, b2):
    """x1[n] = x1[n-1] + a1 (u[n] - v[n-1]), x2[n] = x2[n-1] + a2 (x1[n] - b2 v[n]),
    v[n+1] = sgn(x2[n]). Returns v, x1 and x2."""
    count = len(u)
    x1 = np.zeros(count)
    x2 = np.zeros(count)
    v = np.ones(count + 1)
    previous1 = previous2 = 0.0
    for n in range(count):
        dac1 = v[n - 1] if n > 0 else 1.0
        previous1 = previous1 + a1 * (u[n] - dac1)
        previous2 = previous2 + a2 * (previous1 - b2 * v[n])
        x1[n], x2[n] = previous1, previous2
        v[n + 1] = 1.0 if previous2 >= 0 else -1.0
    return v[1:], x1, x2


def loop_sweep(a1, a2, b2, levels=np.linspace(-0.9, 0.9, 19), count=4000):
    rows = []
    for level in levels:
        v, x1, x2 = run_loop(np.full(count, level), a1, a2, b2)
        settled = slice(count // 4, None)
        rows.append((level, v[settled].mean(), np.abs(x1[settled]).max(),
                     np.abs(x2[settled]).max()))
    return rows


def loop_sqnr(a1, a2, b2, amplitude_fs=0.7, count=16384, cycles=13):
    # u = 1 is the full DAC range, and full scale is half of it
    u = amplitude_fs * 0.5 * np.sin(2 * math.pi * cycles * np.arange(count) / count)
    v, _, _ = run_loop(u, a1, a2, b2)
    return measure.sndr_hann_db(v, kit.F_CLK, cycles, kit.BAND)


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------
def table(title, rows, header):
    print(f"\n{title}")
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    for line in (header, *rows):
        print("  " + "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    a1, a2, b2 = loop_coefficients()
    print("Enacel error budget (analytic; OTA figures are the first-cut targets)")

    for temp, vdd, excess in ((27, 3.3, 1.0), (105, 3.0, 1.5)):
        rows = [(name, f"{charge * 1e18:.1f}", f"{capacitance * 1e18:.2f}")
                for name, charge, capacitance in noise_budget(temp, vdd, excess)]
        table(f"1 Noise at {temp} C and {vdd} V (limit 10 aF in band)", rows,
              ("sampling event", "charge rms (aC)", "in band (aF)"))

    rows = [(name, f"{value:.4g}") for name, value in settling_budget().items()]
    table("2 OTA1 gain and settling (72 dB, 35 MHz)", rows, ("item", "value"))

    rows = [(name, f"{value:.1f}") for name, value in OFFSET_PCT_FS]
    rows.append(("total, linear sum", f"{sum(v for _, v in OFFSET_PCT_FS):.1f}"))
    table("3 Offset (% FS, mean + 3 sigma; limit 5, stretch 1)", rows, ("source", "% FS"))

    rows = [(corner, f"{error:+.4f}") for corner, error in cmim_corner_density_error()]
    table("4a cmim corner at +0.5 FS against the typical ideal", rows, ("corner", "D error"))
    rows, total = density_budget()
    rows = [(name, f"{value:.3f}") for name, value in rows] + [("total", f"{total:.3f}")]
    table("4b Density error at +-0.5 FS (limit 0.03)", rows, ("item", "D error"))

    rows = [(name, f"{value:.2f}") for name, value in POWER_MW]
    rows.append(("excitation, computed", f"{excitation_power_mw():.2f}"))
    rows.append(("total, against 4.5", f"{sum(v for _, v in POWER_MW):.2f}"))
    table("5 Power at typical (mW)", rows, ("item", "mW"))

    rows = [(f"{level:+.2f}", f"{density:+.4f}", f"{x1:.3f}", f"{x2:.3f}")
            for level, density, x1, x2 in loop_sweep(a1, a2, b2)]
    table(f"6 Ideal loop, a1 = {a1:.4f} V, a2 = {a2:.3f}, b2/a1 = {b2 / a1:.3f}", rows,
          ("u", "mean v", "max |x1| (V)", "max |x2| (V)"))
    print(f"\n  SQNR in {kit.BAND / 1e3:.0f} kHz, 0.7 FS sine: {loop_sqnr(a1, a2, b2):.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# measure.py: density, offset, SNDR and noise referral
# ============================================================================
import math
import re

import numpy as np

from enacel import kit


class MeasurementError(ValueError):
    """A waveform or figure that can't be measured."""


# ----------------------------------------------------------------------------
# waveforms
# ----------------------------------------------------------------------------
def read_waveform(path):
    """Read an ngspice wrdata file of one vector: columns time and value."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"no waveform: {error}") from error

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise MeasurementError(f"{path}:{number}: not a number row: {line!r}")
        if len(values) != 2:
            raise MeasurementError(f"{path}:{number}: expected 2 columns, got {len(values)}")
        rows.append(values)

    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1]


def sample_bits(time, value, period, first_cycle, cycles, phase, vdd):
    """Logic level of a rail-to-rail signal at one point of each cycle.

    A sample between 30 % and 70 % of vdd is not a logic level, and a
    sample outside the waveform's time span does not exist: both fail.
    """
    instants = (first_cycle + np.arange(cycles) + phase) * period
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError(
            f"samples from {instants[0]:.4g} s to {instants[-1]:.4g} s lie outside "
            f"the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)")
    levels = np.interp(instants, time, value) / vdd
    undecided = np.flatnonzero((levels > 0.3) & (levels < 0.7))
    if undecided.size:
        cycle = first_cycle + undecided[0]
        raise MeasurementError(f"cycle {cycle}: level {levels[undecided[0]]:.2f} of vdd")
    return (levels >= 0.5).astype(int)


# ----------------------------------------------------------------------------
# density
# ----------------------------------------------------------------------------
def triangular_weights(count):
    """Sinc2 (triangular) window of count taps, summing to one."""
    if count < 2:
        raise MeasurementError("a window needs two samples or more")
    index = np.arange(count) + 1
    weights = np.minimum(index, count + 1 - index).astype(float)
    return weights / weights.sum()


def density_plain(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasurementError("no bits")
    return float(bits.mean())


def density_weighted(bits):
    bits = np.asarray(bits, dtype=float)
    return float(np.dot(triangular_weights(bits.size), bits))


def ideal_density(dcfs, cref1=kit.CREF1, full_scale=kit.FULL_SCALE):
    """D = 0.5 + dC / (4 Cref1), with dC = dcfs of full scale."""
    return 0.5 + dcfs * full_scale / (4 * cref1)


def density_error(bits, ideal):
    """Worse of the plain and weighted density errors, as a magnitude."""
    return max(abs(density_plain(bits) - ideal), abs(density_weighted(bits) - ideal))


def agreement_pct_fs(model, transistors, cref1, full_scale=kit.FULL_SCALE):
    """Density difference of model and transistors as sensor dC, in % of
    full scale. A density step dD reads as dC = 4 Cref1 dD."""
    if cref1 <= 0:
        raise MeasurementError("Cref1 must be positive")
    for density in (model, transistors):
        if not 0 <= density <= 1:
            raise MeasurementError(f"density {density} lies outside 0 to 1")
    return 100 * 4 * cref1 * abs(model - transistors) / full_scale


def offset_pct_fs(step, cint1, vexc, full_scale=kit.FULL_SCALE):
    """Residual x1 step a cycle referred to sensor dC, in % of full scale.

    A dC moves the differential x1 by vexc dC / Cint1 each cycle, upward for
    a positive dC, so a step s reads as s Cint1 / vexc.
    """
    if cint1 <= 0 or vexc <= 0:
        raise MeasurementError("Cint1 and the excitation swing must be positive")
    return 100 * step * cint1 / vexc / full_scale


def alternating_slope(cycles, values):
    """Slope of samples that ramp while alternating from cycle to cycle.

    Fits a + b k + c (-1)^k by least squares and returns (b, c), so an
    alternating DAC bit leaves the ramp b untouched.
    """
    cycles = np.asarray(cycles, dtype=float)
    values = np.asarray(values, dtype=float)
    if cycles.size < 4 or cycles.size != values.size:
        raise MeasurementError("an alternating fit needs four or more samples")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite sample in the fit")
    sign = np.where(np.round(cycles) % 2 == 0, 1.0, -1.0)
    basis = np.column_stack((np.ones_like(cycles), cycles, sign))
    (_, slope, swing), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(slope), float(swing)


# ----------------------------------------------------------------------------
# figures printed by a run
# ----------------------------------------------------------------------------
PRINTED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


def printed_figures(output, names):
    """Each named figure as a finite number. A deck may print a figure twice
    (its measure and a print line), but never two different values."""
    found = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"unreadable figure line {line!r}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"figure is not finite: {line!r}")
        if name in found and not math.isclose(found[name], value, rel_tol=1e-6):
            raise MeasurementError(f"{name} printed as {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the output")
    return found


# ----------------------------------------------------------------------------
# SNDR from a coherent FFT
# ----------------------------------------------------------------------------
def hann_window(count):
    """Periodic Hann window of count taps.

    The periodic form keeps a coherent tone, DC included, in its own bin and
    the next bin either side. The symmetric form (numpy.hanning) floors a
    clean sine at about 111 dB in a record of 65536.
    """
    return 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(count) / count)


def sndr_db(samples, sample_rate, signal_bin, band, window_bins=0, dc_bins=1):
    """SNDR in band of a coherently sampled sine, in dB.

    The sine must sit exactly on signal_bin. Signal power is that bin and
    window_bins either side, and everything else from bin dc_bins to the
    band edge is noise and distortion. The bins below dc_bins hold DC.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16:
        raise MeasurementError("too few samples for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("non-finite sample in the record")
    spectrum = np.abs(np.fft.rfft(samples)) ** 2
    edge = int(math.floor(band * count / sample_rate))
    low, high = signal_bin - window_bins, signal_bin + window_bins + 1
    if low < dc_bins or high > edge + 1:
        raise MeasurementError(f"signal bins {low} to {high - 1} are outside the band "
                               f"({dc_bins} to {edge})")
    signal = spectrum[low:high].sum()
    noise = spectrum[dc_bins:low].sum() + spectrum[high:edge + 1].sum()
    if signal <= 0:
        raise MeasurementError("no signal power")
    if noise <= 0:
        raise MeasurementError("no noise power in band")
    return float(10 * math.log10(signal / noise))


def sndr_hann_db(samples, sample_rate, signal_bin, band):
    """SNDR in band of a coherent sine in a raw record, under a Hann window.

    The record's mean is left in. Taking it out before the window would
    turn the mean of every tone off the bin grid, however far out of band,
    into a Hann lobe at bin 1. DC lies in bins 0 and 1 and is not noise.
    """
    samples = np.asarray(samples, dtype=float)
    return sndr_db(samples * hann_window(samples.size), sample_rate, signal_bin, band,
                   window_bins=2, dc_bins=2)


# ----------------------------------------------------------------------------
# noise referral
# ----------------------------------------------------------------------------
def charge_to_capacitance(charge_rms, vdd):
    """Differential noise charge per conversion referred to sensor dC.

    A sensor change dC puts a differential charge dC x vdd on the sense
    nodes each cycle, so a noise charge q reads as q / vdd.
    """
    if vdd <= 0:
        raise MeasurementError("supply must be positive")
    return charge_rms / vdd


def inband_capacitance_noise(charge_rms_per_cycle, vdd, osr):
    """In-band rms capacitance noise of white per-cycle charge noise.

    White per-cycle noise spreads evenly to half the clock rate, so the
    signal band keeps 1/osr of its power.
    """
    if osr <= 0:
        raise MeasurementError("OSR must be positive")
    return charge_to_capacitance(charge_rms_per_cycle, vdd) / math.sqrt(osr)

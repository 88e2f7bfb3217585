# ============================================================================
# kit.py: capacitor and sensor constants of the design
# ============================================================================
"""Nominal values shared by the budget, the measurements and the model."""

# ----------------------------------------------------------------------------
# cap_cmim, typical corner
# ----------------------------------------------------------------------------
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIMETER_F_PER_UM = 40e-18
CMIM_CORNER_FACTOR = {"typ": 1.0, "slow": 1.1, "slow_cold": 1.1, "fast": 0.9}


def cmim(width_um, length_um, corner="typ"):
    """Capacitance of a cap_cmim of the given drawn size, in farads."""
    area = CMIM_AREA_F_PER_UM2 * CMIM_CORNER_FACTOR[corner] * width_um * length_um
    perimeter = CMIM_PERIMETER_F_PER_UM * 2 * (width_um + length_um)
    return area + perimeter


# ----------------------------------------------------------------------------
# drawn capacitors
# ----------------------------------------------------------------------------
# Cref1 and Cint1 are drawn as arrays of square units in common centroid
CREF1_UM = 3.555
CREF1_UNITS = 2
CINT1_UM = 15.725
CINT1_UNITS = 4


def cref1(corner="typ"):
    return CREF1_UNITS * cmim(CREF1_UM, CREF1_UM, corner)


def cint1(corner="typ"):
    return CINT1_UNITS * cmim(CINT1_UM, CINT1_UM, corner)


CREF1 = cref1()
CINT1 = cint1()

# sensor-offset DAC, 32 units of the smallest cap_cmim on each sense node
OFS_UNIT_UM = 1.145
OFS_UNITS = 32
OFS_ARRAY = OFS_UNITS * cmim(OFS_UNIT_UM, OFS_UNIT_UM)

# ----------------------------------------------------------------------------
# sensor and timing
# ----------------------------------------------------------------------------
CS_REST = 0.67e-12
FULL_SCALE = 39e-15
SENSE_PARASITIC = 1e-12
OTA1_INPUT_CAP = 0.10e-12
SENSE_NODE_CAP = 2 * CS_REST + SENSE_PARASITIC + CREF1 + OFS_ARRAY + OTA1_INPUT_CAP
F_CLK = 2.5e6
OSR = 250
BAND = 5e3
VDD = 3.3

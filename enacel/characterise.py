# ============================================================================
# characterise.py: block runs that set the model's parameters
# ============================================================================
"""Runs the block benches that the real-number model takes its parameters
from, at the corner and on the netlist of the calling bench: the loop
capacitors, both OTAs, the integ1 retention and the per-cycle noise."""
import math
import re
import subprocess
from pathlib import Path

from enacel import checkpoint, kit, measure, model

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = re.compile(r"^\.param\s+vdd\s*=.*$", re.M | re.I)
INCLUDE = re.compile(r"^\.include\s+(?!/)\"?([^\"\s]+)\"?\s*$", re.M | re.I)

# integ1 fixture held for 4 clocks, enough for a retention near 0.9994
LEAK_PLAN = checkpoint.Plan(
    fixture="benches/integ1.sp",
    ends=(4, 8),
    first_counted=3,
    first=checkpoint.PLANS["integ1"].first,
    later=checkpoint.PLANS["integ1"].later,
    cycles=4,
    power=False,
    dcfs=0.0)


# ----------------------------------------------------------------------------
# plain decks
# ----------------------------------------------------------------------------
def deck_text(path, header, netlist):
    """A bench deck with the corner's header and netlist in front, its own
    supply value dropped and its relative includes made absolute."""
    title, _, body = Path(path).read_text().partition("\n")
    body = SUPPLY.sub("", body)
    body = INCLUDE.sub(lambda found: f'.include "{ROOT / found.group(1)}"', body)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def run_deck(folder, name, text, names):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasurementError(f"ngspice exited with {done.returncode} on {name}.sp")
    return measure.printed_figures(done.stdout, names)


# ----------------------------------------------------------------------------
# block runs
# ----------------------------------------------------------------------------
# capacitors of the second integrator as its level draws them: (file, instance)
DRAWN = {"cs2":   ("spice/integ2.sp", "XCsa"),
         "cref2": ("spice/integ2.sp", "XCra"),
         "ci2":   ("spice/integ2.sp", "XCia")}
CMIM = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u\b", re.M | re.I)

# the first integrator's network, read on its drawn (or schematic) netlist
NETWORK = ("cref1p_ff", "cref1n_ff", "cint1p_ff", "cint1n_ff", "csnsp_ff", "csnsn_ff",
           "carrp_ff", "carrn_ff")


def drawn_sizes():
    """Width and length in um of each capacitor of DRAWN, read from its level."""
    sizes = {}
    for name, (path, instance) in DRAWN.items():
        found = {match.group(1).lower(): (match.group(2), match.group(3))
                 for match in CMIM.finditer((ROOT / path).read_text())}
        if instance.lower() not in found:
            raise measure.MeasurementError(f"{path} has no cap_cmim {instance}")
        sizes[name] = found[instance.lower()]
    return sizes


def capacitors(folder, header, netlist):
    """Each capacitor of DRAWN at the corner, from a 1 V ramp across a copy
    of its drawn cap_cmim."""
    text = deck_text(ROOT / "benches/caps.sp", header, netlist)
    cells = [f"X{name} t{name} 0 cap_cmim w={width}u l={length}u"
             for name, (width, length) in drawn_sizes().items()]
    marker = "* drawn capacitors\n"
    if text.count(marker) != 1:
        raise measure.MeasurementError("caps.sp lacks its one drawn-capacitor marker")
    text = text.replace(marker, marker + "\n".join(cells) + "\n")
    names = tuple(f"{name}_ff" for name in DRAWN)
    found = run_deck(folder, "caps", text, names)
    return {name: found[f"{name}_ff"] * 1e-15 for name in DRAWN}


def network(folder, header, netlist):
    """Cref1 and Cint1 as the sense nodes see them, the sense-node
    capacitance C_x and the offset DAC's step, from ramps on the first
    integrator's network. C_x adds the sensor's rest capacitances and
    parasitic and the OTA1 input to the network's own load, and takes the
    more loaded side. A unit pair moves dC by one unit, so the step is the
    mean array over its units."""
    found = run_deck(folder, "integ1_sc_caps",
                     deck_text(ROOT / "benches/integ1_sc_caps.sp", header, netlist), NETWORK)
    rest = 2 * kit.CS_REST + kit.SENSE_PARASITIC + kit.OTA1_INPUT_CAP
    return {"cref1": (found["cref1p_ff"] + found["cref1n_ff"]) / 2 * 1e-15,
            "cint1": (found["cint1p_ff"] + found["cint1n_ff"]) / 2 * 1e-15,
            "cx":    rest + max(found["csnsp_ff"], found["csnsn_ff"]) * 1e-15,
            "ofs_step": (found["carrp_ff"] + found["carrn_ff"]) / 2 / kit.OFS_UNITS * 1e-15}


def ota1(folder, header, netlist):
    """Open-loop gain and UGF with the p2 load, and the offset that the
    auto-zero leaves, which is the stored input difference over the gain."""
    found = run_deck(folder, "ota1_ac", deck_text(ROOT / "benches/ota1_ac.sp", header, netlist),
                     ("gain_db", "ugf_mhz", "vaz_p1_uv"))
    gain = 10 ** (found["gain_db"] / 20)
    return {"a1_gain_db": found["gain_db"], "a1_ugf_hz": found["ugf_mhz"] * 1e6,
            "vos1": found["vaz_p1_uv"] * 1e-6 / gain}


def ota2(folder, header, netlist):
    found = run_deck(folder, "ota2_ac", deck_text(ROOT / "benches/ota2_ac.sp", header, netlist),
                     ("gain_db", "ugf_mhz"))
    return {"a2_gain_db": found["gain_db"], "a2_ugf_hz": found["ugf_mhz"] * 1e6}


def ota2_input(folder, header, netlist):
    """Input capacitance of one OTA2 input, outputs held at AC ground."""
    found = run_deck(folder, "ota2_cin", deck_text(ROOT / "benches/ota2_cin.sp", header, netlist),
                     ("cin_ff",))
    return {"cin2": found["cin_ff"] * 1e-15}


def noise(folder, header, netlist, cint1, cx):
    """Whole differential charge noise a cycle, both phases, as post_noise
    refers it, with the corner's Cint1."""
    found = run_deck(folder, "noise", deck_text(ROOT / "benches/noise.sp", header, netlist),
                     ("vn_p1_uv", "vn_p2_uv"))
    beta = cint1 / (cint1 + cx)
    charge_p1 = cx * found["vn_p1_uv"] * 1e-6
    charge_p2 = cint1 * (1 - beta) * found["vn_p2_uv"] * 1e-6
    return {"qnoise": math.hypot(charge_p1, charge_p2)}


def retention(folder, header, netlist):
    leak = Path(folder) / "integ1"
    leak.mkdir(exist_ok=True)
    chain = checkpoint.run_chain(leak, LEAK_PLAN, header, netlist, 0.0, "integ1 retention",
                                 checkpoint.WATCHED["integ1"])
    if chain is None:
        raise measure.MeasurementError("the integ1 run stopped on every rung")
    found = checkpoint.integ1_figures(LEAK_PLAN, chain)
    return {"retention1": float(found["retention"])}


def characterise(folder, header, netlist, vdd):
    """Every model parameter at the corner of the header."""
    folder = Path(folder) / "blocks"
    folder.mkdir(parents=True, exist_ok=True)
    # design values that no block run gives: the p2 settling time and an
    # ideal comparator
    params = {"vdd": vdd, "t_settle": model.T_SETTLE, "vos_comp": 0.0}
    params.update(capacitors(folder, header, netlist))
    params.update(network(folder, header, netlist))
    params.update(ota2_input(folder, header, netlist))
    params.update(ota1(folder, header, netlist))
    params.update(ota2(folder, header, netlist))
    params.update(noise(folder, header, netlist, params["cint1"], params["cx"]))
    params.update(retention(folder, header, netlist))
    return params


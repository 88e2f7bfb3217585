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

from enacel import checkpoint, measure, model

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = re.compile(r"^\.param\s+vdd\s*=.*$", re.M | re.I)
INCLUDE = re.compile(r"^\.include\s+(?!/)\"?([^\"\s]+)\"?\s*$", re.M | re.I)

# integ1 fixture held for 6 clocks, enough for a retention of 0.9997
LEAK_PLAN = checkpoint.Plan(
    fixture="benches/integ1.sp",
    ends=(4, 10),
    first_counted=3,
    first=checkpoint.PLANS["integ1"].first,
    later=checkpoint.PLANS["integ1"].later,
    cycles=6,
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
# capacitors of the loop as the levels draw them, and one unit of the offset
# DAC, whose pair moves dC by one unit: (file, instance)
DRAWN = {"cref1": ("spice/integ1.sp", "XCrp"),
         "cint1": ("spice/integ1.sp", "XCip"),
         "cs2":   ("spice/integ2.sp", "XCsa"),
         "cref2": ("spice/integ2.sp", "XCra"),
         "ci2":   ("spice/integ2.sp", "XCia"),
         "ofs_step": ("spice/ofsdac.sp", "XCp0")}
CMIM = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u\b", re.M | re.I)


def drawn_sizes():
    """Width and length in um of each loop capacitor, read from its level."""
    sizes = {}
    for name, (path, instance) in DRAWN.items():
        found = {match.group(1).lower(): (match.group(2), match.group(3))
                 for match in CMIM.finditer((ROOT / path).read_text())}
        if instance.lower() not in found:
            raise measure.MeasurementError(f"{path} has no cap_cmim {instance}")
        sizes[name] = found[instance.lower()]
    return sizes


def capacitors(folder, header, netlist):
    """Each loop capacitor at the corner, from a 1 V ramp across a copy of
    its drawn cap_cmim."""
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
    # design values that no block run gives: the p2 settling time, the OTA2
    # input, an ideal comparator and the sense node less Cref1
    params = {"vdd": vdd, "t_settle": model.T_SETTLE, "cin2": model.OTA2_INPUT_CAP,
              "vos_comp": 0.0}
    params.update(capacitors(folder, header, netlist))
    params["cx"] = model.sense_node_cap(params["cref1"])
    params.update(ota1(folder, header, netlist))
    params.update(ota2(folder, header, netlist))
    params.update(noise(folder, header, netlist, params["cint1"], params["cx"]))
    params.update(retention(folder, header, netlist))
    return params


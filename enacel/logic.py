# ============================================================================
# logic.py: decimator benches and OpenROAD flow runner
# ============================================================================
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from enacel import model

ROOT = Path(__file__).resolve().parent.parent
DECIMATOR = ROOT / "rtl" / "sinc3_decimator.sv"
MODEL = ROOT / "rtl" / "model"
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sinc3_decimator"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class LogicError(RuntimeError):
    """A run or a report that can't be trusted."""


# ----------------------------------------------------------------------------
# report parsing
# ----------------------------------------------------------------------------
def read_figures(text, names):
    """Return {name: float} for every name printed exactly once as a finite
    `name = number` line."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} printed twice")
        if not NUMBER.match(value):
            raise LogicError(f"{name} is not a number: {value!r}")
        number = float(value)
        if not math.isfinite(number):
            raise LogicError(f"{name} is not finite: {value!r}")
        found[name] = number

    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"not printed: {', '.join(missing)}")
    return found


def count_route_drc(text):
    """Violations in a detailed-route DRC report, one `violation type:` a
    violation."""
    return sum(1 for line in text.splitlines()
               if line.strip().lower().startswith("violation type:"))


def count_antenna(text):
    """Violating nets from an antenna.tcl log."""
    if "antenna_complete" not in text:
        raise LogicError("antenna check did not reach its end")
    counts = re.findall(r"Found\s+(\d+)\s+net violations", text)
    if len(counts) != 1:
        raise LogicError("antenna log holds no single net-violation count")
    return int(counts[0])


def unannotated(text):
    """Drivers that STA found without parasitics, less the dummy loads that
    the clock tree builder leaves with a floating output."""
    match = re.search(r"Found\s+(\d+)\s+unannotated drivers\.\n((?:[ \t]+\S+\n)*)", text)
    if not match:
        raise LogicError("STA log holds no parasitic annotation report")
    names = match.group(2).split()
    if len(names) != int(match.group(1)):
        raise LogicError("unannotated drivers are not listed")
    return [name for name in names if not re.fullmatch(r"clkload\d+/\w+", name)]


def read_sta(text):
    """Setup and hold slack (ns) from one sta.tcl log."""
    if "sta_complete" not in text:
        raise LogicError("STA did not reach its end")
    missing = unannotated(text)
    if missing:
        raise LogicError(f"drivers without parasitics: {', '.join(missing[:5])}")
    return read_figures(text, ("setup_slack", "hold_slack"))


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
def work_folder(default):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / default)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, folder, log, env=None, minutes=10):
    """Run a command in folder, keep its output in log, and return it."""
    try:
        result = subprocess.run(command, cwd=folder, env=env, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                timeout=60 * minutes)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"{command[0]} failed: {error}") from error
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited {result.returncode}, see {folder / log}")
    return result.stdout


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LogicError(f"no report: {error}") from error


# ----------------------------------------------------------------------------
# Icarus benches
# ----------------------------------------------------------------------------
def icarus(sources, top, folder, names, plusargs=()):
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"missing source {source}")
    run(["iverilog", "-g2012", "-s", top, "-o", "sim.vvp", *map(str, sources)],
        folder, "iverilog.log")
    output = run(["vvp", "-n", "sim.vvp", *plusargs], folder, "vvp.log")
    return read_figures(output, names)


def reset_test():
    folder = work_folder("build/logic_reset")
    figures = icarus([DECIMATOR, ROOT / "tb" / "decimator_reset.sv"], "decimator_reset",
                     folder, ("unknown_outputs", "words_after_reset", "wrong_words"))
    if figures["words_after_reset"] < 6:
        raise LogicError(f"only {figures['words_after_reset']:.0f} words after reset")
    if figures["wrong_words"] > 0:
        raise LogicError(f"{figures['wrong_words']:.0f} words early, missing or wrong after "
                         f"reset, see {folder / 'vvp.log'}")
    return {"unknown_outputs": figures["unknown_outputs"]}


def model_bench():
    folder = work_folder("build/logic_bench")
    models = sorted(MODEL.glob("*.sv"))
    if not (MODEL / "enacel_model.sv").is_file():
        raise LogicError("rtl/model/enacel_model.sv is missing")
    # typical design values, with neither leak nor noise in the first integrator
    params = {**model.nominal("typ"), "retention1": 1.0, "qnoise": 0.0}
    plusargs = [f"+{name}={value!r}" for name, value in params.items()]
    return icarus([*models, DECIMATOR, ROOT / "tb" / "decimator_tb.sv"], "decimator_tb",
                  folder, ("failures", "compared"), plusargs)


# ----------------------------------------------------------------------------
# OpenROAD flow and STA
# ----------------------------------------------------------------------------
def flow():
    folder = work_folder("build/flow")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise LogicError("FLOW_HOME is not set")

    # yosys-abc hangs on a long TMPDIR, so the flow gets /tmp
    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(folder))
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}"],
        folder, "flow.log", env=env, minutes=20)

    results = folder / "results" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.v", "6_final.spef", "6_final.sdc"):
        if not (results / name).is_file():
            raise LogicError(f"flow left no {name}")

    # The router writes its DRC report only at the end, empty when clean, so
    # its count must agree with the last iteration in the route log.
    drc = count_route_drc(read_text(reports / "5_route_drc.rpt"))
    iterations = re.findall(r"Number of violations = (\d+)",
                            read_text(logs / "5_2_route.log"))
    if not iterations or int(iterations[-1]) != drc:
        raise LogicError("route log and DRC report disagree")

    output = run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "antenna.tcl")],
                 folder, "antenna.log",
                 env=dict(os.environ, ANTENNA_ODB=str(results / "6_final.odb")))
    figures = {"route_violations": drc + count_antenna(output)}

    # one Liberty corner a session
    platform = Path(flow_home) / "platforms" / PLATFORM / "lib"
    for corner, liberty in LIBERTY.items():
        sta_env = dict(os.environ,
                       STA_LIBERTY=str(platform / liberty),
                       STA_NETLIST=str(results / "6_final.v"),
                       STA_SPEF=str(results / "6_final.spef"),
                       STA_SDC=str(results / "6_final.sdc"))
        output = run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
                     folder, f"sta_{corner}.log", env=sta_env)
        slack = read_sta(output)
        figures[f"setup_slack_{corner}_ns"] = slack["setup_slack"]
        figures[f"hold_slack_{corner}_ns"] = slack["hold_slack"]
    return figures


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m enacel.logic")
    parser.add_argument("job", choices=("reset", "bench", "flow"))
    job = parser.parse_args(argv).job

    try:
        figures = {"reset": reset_test, "bench": model_bench, "flow": flow}[job]()
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = f"{value:.0f}" if name in ("route_violations", "unknown_outputs",
                                           "failures", "compared") else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

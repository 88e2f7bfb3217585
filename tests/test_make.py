# ============================================================================
# test_make.py: simulating targets build the drawn cells first
# ============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TARGETS = ["sim", "bench", "crossed", "model_sweep", "plots", "signoff"]
DRAWN = ["ota_rfc", "integ1_sc", "ota_fc"]


@pytest.mark.parametrize("cell", DRAWN)
@pytest.mark.parametrize("target", TARGETS)
def test_layout_is_built_before_any_simulation(target, cell):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    done = subprocess.run(["make", "-n", "-B", target, "BENCH=ota1_ac"], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    layout = [k for k, line in enumerate(lines) if f"layout/{cell}.py" in line]
    simulations = [k for k, line in enumerate(lines)
                   if line.split()[:2] in (["signoff", "sim"], ["signoff", "run"])]
    assert layout, f"make {target} does not build the layout of {cell}"
    assert simulations, f"make {target} runs no simulation"
    assert layout[0] < simulations[0]

import os
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import stagesim  # noqa: E402


def simulate(deck):
    """Runs a deck without models as the benches run theirs, and returns its figures.
    An exit status, an error line or no analysis at all raises."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        Path(folder, "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                              env=os.environ | {"SPICE_USERINIT_DIR": folder})
    log = done.stdout + done.stderr
    if done.returncode != 0 or stagesim.failures(log) or "Compatibility modes selected: hs a" not in log:
        raise stagesim.SimulationError(f"ngspice failed (exit {done.returncode}):\n{log}")
    return stagesim.figures(log)

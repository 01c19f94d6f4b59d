"""ngspice runs of the studies"""

import os
import shutil
import subprocess

from . import kit

# Log lines that void a run even when ngspice exits 0
FAILURES = ("aborted", "Timestep too small", "doAnalyses", "no such vector")


class RunError(RuntimeError):
    """Failed or impossible ngspice run."""


def run(folder, text):
    """Run one deck on one thread in its own folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    init = kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.exists():
        raise RunError(f"kit file missing: {init}")
    shutil.copy(init, folder / ".spiceinit")

    # Clear the waves of an earlier run, so that none is read as this run's
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    output = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    failed = [line for line in output.splitlines()
              if line.lower().startswith("error") or any(marker in line for marker in FAILURES)]
    if result.returncode != 0 or failed:
        raise RunError(f"{folder}: ngspice failed: {(chr(10).join(failed) + result.stderr).strip()[-400:]}")
    return output

"""Held delay of the bias bench against a second simulation"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cunning import kit
from cunning.analysis import bias, delay

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias.sp"
CELLS = [ROOT / "design" / "uwb_tx" / "delay_line.spice", ROOT / "design" / "uwb_tx" / "bias_ref.spice"]
MODELS = kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice"
HELD = (85.0, 1.14)

# The second run starts at the held point, so no option temp or alter reaches it
SECOND_CONTROL = """.control
set num_threads=1
let half = {vdd} / 2
alter vk0 dc = {b0}
alter vk1 dc = {b1}
alter vk2 dc = {b2}
alter vk3 dc = {b3}
alter vk4 dc = {b4}
tran 1p 450p 0 8p
meas tran delay trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
echo "second $&delay"
.endc

.end
"""


def header(temp, vdd):
    lines = [f"* bias bench at mos_tt, {vdd} V, {temp} C",
             f".lib {MODELS}/models/cornerMOSlv.lib mos_tt",
             f".lib {MODELS}/models/cornerRES.lib res_typ",
             f".temp {temp:g}", f".param vdd={vdd}"]
    lines += [f".include {path}" for path in CELLS]
    return "\n".join(lines) + "\n"


def body():
    text = BENCH.read_text().replace("$ROOT", str(ROOT))
    return text.split("\n", 1)[1]


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment, timeout=600)
    (folder / delay.LOG_FILE).write_text(result.stdout)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def test_held_delay_matches_a_run_started_there(tmp_path):
    # Bench at mos_tt, 27 C, 1.2 V on the schematic cells
    log = run(tmp_path / "bench", header(27, 1.2) + body())
    _, _, chosen, _, held = bias.read_log(log)
    print("chosen code", chosen, "held", held[HELD])

    # Second run at 85 C, 1.14 V from the start, on the chosen code
    bits = {f"b{k}": (chosen >> k) & 1 for k in range(5)}
    text = body()
    deck = header(*HELD) + text[:text.index(".control")] + SECOND_CONTROL.format(vdd=HELD[1], **bits)
    second = float(re.search(r"^second\s+(\S+)", run(tmp_path / "second", deck), re.M).group(1))
    print("second run", second)
    assert second == pytest.approx(held[HELD], rel=1e-3)

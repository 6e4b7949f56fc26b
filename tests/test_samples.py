"""The trim bench runs each transient in its own ngspice process (benches/trim_run.py: ngspice's
d_cosim runs Icarus once a process). This shows that processes on the same deck and seed draw the
same mismatch sample, with the code changed as the bench changes it (alterparam and reset of a
deck parameter, no device line edited), and that another seed draws another sample. It runs the
kit's mismatch models in ngspice on eight separate sg13_hv MOS instances."""

import os
import re
import shutil
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = PDK / "models"
OSDI = PDK / "osdi"

DECK = """* mismatch sample test
.lib {models}/cornerMOShv.lib mos_tt_mismatch
.option seed={seed}
.param code=16
.param vg='0.9 + 0*code'
Vd d 0 1.5
Vg g 0 {{vg}}
{devices}
.end
"""


def devices() -> str:
    lines = []
    for k in range(8):
        lines.append(f"Va{k} d d{k} 0")
        lines.append(f"XM{k} d{k} g 0 0 sg13_hv_nmos w=1u l=0.5u")
        lines.append(f"XP{k} 0 g d{k}p d{k}p sg13_hv_pmos w=1u l=0.5u")
        lines.append(f"Vp{k} d{k}p d 0")
    return "\n".join(lines)


def currents(folder: Path, seed: int, commands: list[str]) -> list[float]:
    deck = folder / f"s{seed}.sp"
    deck.write_text(DECK.format(models=MODELS, seed=seed, devices=devices()))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {OSDI / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    script = "\n".join(commands + ["op"] + [f"print i(va{k}) i(vp{k})" for k in range(8)] + ["quit"]) + "\n"
    done = subprocess.run(["ngspice", "-p", deck.name], input=script, capture_output=True, text=True,
                          cwd=folder, timeout=120)
    values = [float(v) for v in re.findall(r"^i\(v[ap]\d\)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout, re.M)]
    if len(values) != 16:
        raise AssertionError(f"ngspice printed {len(values)} of 16 currents:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return values


def test_processes_draw_the_same_sample(tmp_path):
    assert shutil.which("ngspice"), "ngspice is missing"
    assert (MODELS / "cornerMOShv.lib").is_file(), f"the kit's models are missing under {MODELS}"
    first = currents(tmp_path, 3, [])
    again = currents(tmp_path, 3, ["alterparam code=17", "reset"])
    other = currents(tmp_path, 4, [])
    assert all(i > 1e-7 for i in first[0::2]), first
    # same seed, same netlist, code changed by alterparam and reset: the same draw to the digit
    assert again == first
    # another seed: another draw (each device moves by far more than ngspice's print resolution)
    assert all(abs(a / b - 1) > 1e-5 for a, b in zip(first, other))

# ---------------------------------------------------------------------------
# spice.py    ngspice runs on the IHP SG13G2 kit
# ---------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SpiceError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models can't be found")
    kit = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not kit.is_dir():
        raise SpiceError(f"no ihp-sg13g2 kit under {root}")
    return kit


def model_lines(process="tt", mismatch=False):
    folder = kit_root() / "models"
    end = "_mismatch" if mismatch else ""
    return [
        f".lib {folder}/cornerMOShv.lib mos_{process}{end}",
        f".lib {folder}/cornerMOSlv.lib mos_{process}{end}",
    ]


def run(deck_text, folder):
    """Run one deck in batch mode in its own folder; return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = [f"osdi {kit_root() / 'osdi' / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "\n".join(init) + "\n")
    deck = folder / "deck.sp"
    deck.write_text(deck_text)

    # Start-up file is read from the deck's folder
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or "Error" in log and "error(s)" not in log.lower():
        raise SpiceError(f"ngspice failed in {folder}; see run.log")
    return log

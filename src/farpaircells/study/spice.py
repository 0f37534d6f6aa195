# ----------------------------------------------------------------------
# spice.py   One ngspice run of a study deck
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

from farpaircells import kit

TIMEOUT = 120               # s; a hung run fails


def run(text, folder, label, error, outputs=()):
    """Run the deck text in folder with the kit's .spiceinit, and return
    the log lines. Every failure raises error: no ngspice, an unknown
    kit, a time-out, a non-zero exit, an Error line from the control
    block (ngspice -b exits with 0 after one), or an output file that
    the run did not write. Outputs of an earlier run are removed first."""
    if shutil.which("ngspice") is None:
        raise error("ngspice is not on the PATH")
    try:
        spiceinit = kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    except kit.KitError as problem:
        raise error(str(problem)) from None

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)

    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                env=dict(os.environ, PDK=kit.KIT),
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise error(f"ngspice at {label} ran past {TIMEOUT} s") from None
    except OSError as problem:
        raise error(f"ngspice at {label} did not start: {problem}") from None
    log = (result.stdout + result.stderr).strip().splitlines()
    (folder / "ngspice.log").write_text("\n".join(log) + "\n")
    if result.returncode != 0:
        raise error(f"ngspice at {label} exited with {result.returncode}: " + " | ".join(log[-5:]))
    errors = [line.strip() for line in log if line.lstrip().startswith("Error")]
    if errors:
        raise error(f"ngspice at {label}: " + " | ".join(errors[:3]))
    for name in outputs:
        if not (folder / name).is_file():
            raise error(f"ngspice at {label} wrote no {name}")
    return log


def header(corner, includes, title):
    """Title, the kit's model sections of a corner, the includes, the
    temperature and vdd; corner is a cgd.Corner."""
    models = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
    return [
        f"* {title}",
        f".lib {models / 'cornerMOSlv.lib'} {corner.mos}",
        f".lib {models / 'cornerRES.lib'} {corner.res}",
        f".lib {models / 'cornerCAP.lib'} {corner.cap}",
        *(f".include {path}" for path in includes),
        f".temp {corner.temperature}",
        f".param vdd={corner.supply}",
    ]


def block_lines(z0):
    """Supply, reference and block, port 1 floating on the inputs and
    port 2 on the outputs, both of z0, as on the sp bench."""
    return [
        "VDD   vdd 0 {vdd}",
        "XBIAS ibn vcn vdd 0 cgm_bias",
        "XLNA  inp inn outp outn ibn vcn vdd 0 lna",
        f"VP1   inp inn dc 0 ac 1 portnum 1 z0 {z0:g}",
        f"VP2   outp outn dc 0 ac 0 portnum 2 z0 {z0:g}",
    ]

# ============================================================================
# kit.py  --  kit paths and ngspice run folders for the sizing scripts
# ============================================================================

import os
import shutil
from pathlib import Path

KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

# name: (MOS section, resistor and capacitor section, supply, temperature)
CORNERS = {
    "typical":   ("mos_tt", "typ", 1.20,  25),
    "slow_cold": ("mos_ss", "wcs", 1.08, -40),
    "slow_hot":  ("mos_ss", "bcs", 1.08, 105),
    "fast_cold": ("mos_ff", "bcs", 1.32, -40),
}


def run_folder(folder):
    """A folder for ngspice runs with the kit's .spiceinit, on one thread."""
    # The kit's .spiceinit picks its OSDI models from PDK_ROOT and PDK, so both name this kit.
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["PDK_ROOT"] = str(KIT.parent)
    os.environ["PDK"] = KIT.name
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    return folder

"""Runs ngspice decks on the kit, the way the sign-off header loads it."""

import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

KIT = "sky130A/libs.tech/combined"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
RESCAP = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def header(process="tt", rescap="nom"):
    # the kit's pieces one by one, because the combined .lib call is several times slower
    base = f"{pdk_root()}/{KIT}"
    lines = [".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    parts = [f"continuous/parameters_fet_{process}", f"continuous/parameters_res_{rescap}",
             f"continuous/parameters_cap_{rescap}", "continuous/models_global", "continuous/models_fet",
             "continuous/models_resistors", "continuous/models_capacitors", f"corners/{process}"]
    lines += [f".include {base}/{part}.spice" for part in parts]
    return "\n".join(lines)


def run(deck, outputs):
    """Runs a deck in a scratch folder and returns the wrdata tables it wrote, by file name."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder)
        (path / ".spiceinit").write_text(SPICEINIT)
        (path / "deck.spice").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=path, capture_output=True, text=True)
        tables = {}
        for name in outputs:
            table = path / name
            if result.returncode != 0 or not table.exists():
                raise RuntimeError(f"ngspice failed:\n{result.stdout[-3000:]}{result.stderr[-2000:]}")
            tables[name] = np.loadtxt(table, skiprows=1, ndmin=2)
        return tables, result.stdout

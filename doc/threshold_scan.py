"""Draws doc/threshold_scan.png from the JSON of ``make model-scan``.

Run from the project's root as ``python3 doc/threshold_scan.py [SCAN_JSON] [PNG]``; needs matplotlib.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main(argv):
    source = Path(argv[0]) if argv else ROOT / "build" / "records" / "scan.json"
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "doc" / "threshold_scan.png"
    summary = json.loads(source.read_text())
    figure, axis = plt.subplots(figsize=(6.0, 3.2))
    for dly, points in sorted(summary["result"].items()):
        threshold = [point["thr_pe"] for point in points]
        # no firing at all is drawn on the floor of the axis
        rate = [max(point["rate_mhz"], 0.05) for point in points]
        axis.semilogy(threshold, rate, marker=".", label=f"delay code {dly}")
    axis.set_xlabel("threshold above the mean baseline (p.e.)")
    axis.set_ylabel("firing rate (MHz)")
    axis.set_xlim(-80, 120)
    axis.set_ylim(0.05, 100)
    axis.set_title(f"model, {summary['corner']}, dark only, {summary['date']}", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

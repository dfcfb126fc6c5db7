"""Draws the datasheet's plots from a finished `signoff run signoff/channel.toml` (typical corner).

Run from the project's root as ``python3 doc/plots.py [RUN_FOLDER]``; needs matplotlib.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ct import wrdata  # noqa: E402
from ct.model import printed  # noqa: E402

VO = "v(xchannel.vo)"
SIZE = (6.0, 3.2)


def delay_plot(spec, out):
    folder = spec / "delay" / "tt"
    direct = wrdata.read(folder / "direct.txt")
    time = direct[direct.scale]
    figure, axis = plt.subplots(figsize=SIZE)
    for code in range(4):
        run = wrdata.read(folder / f"code{code}.txt")
        axis.plot(run[run.scale] * 1e9, (run[VO] - run[VO][0]) * 1e3, label=f"delay code {code}")
    axis.plot(time * 1e9, (direct[VO] - direct[VO][0]) * 1e3, "k--", label="delay path disabled")
    axis.set_xlim(9, 25)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("vo (mV)")
    axis.set_title("one cell at 10 ns, typical corner")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "single_cell.png", dpi=100)


def cancel_plot(spec, out):
    folder = spec / "cancel" / "tt"
    figure, axis = plt.subplots(figsize=SIZE)
    for name, label in (("off.txt", "delay path disabled"), ("on.txt", "delay code 3")):
        run = wrdata.read(folder / name)
        axis.plot(run[run.scale] * 1e9, run[VO] * 1e3, linewidth=0.6, label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("vo (mV)")
    axis.set_title("55 GHz dark train, typical corner")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "dark_baseline.png", dpi=100)


def mip_plot(spec, out):
    run = wrdata.read(spec / "timing" / "tt" / "mip.txt")
    time = run[run.scale] * 1e9
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time, (run[VO] - run["v(xchannel.xcore.vbl)"]) * 1e3, linewidth=0.6, label="vo - vbl")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("vo - vbl (mV)")
    second = axis.twinx()
    second.plot(time, run["v(hit)"], "r", linewidth=0.8, label="hit")
    second.set_ylabel("hit (V)")
    axis.set_title("one MIP at 150 ns in 55 GHz dark, delay code 2, typical corner")
    figure.tight_layout()
    figure.savefig(out / "mip.png", dpi=100)


def delay_corners_plot(spec, out):
    corners = ("ff_cold", "tt", "ss_hot", "ss_cold")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in corners:
        names = [f"d{code}_ns" for code in range(4)]
        figures = printed((spec / "delay" / corner / "post.log").read_text(), names)
        delays = [figures[name] for name in names]
        axis.plot(range(4), delays, "o-", label=corner)
    axis.axhline(0.25, color="grey", linestyle=":", linewidth=0.8)
    axis.axhline(0.45, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xticks(range(4))
    axis.set_xlabel("delay code")
    axis.set_ylabel("delay (ns)")
    axis.set_title("delayed copy behind the direct one, extracted ct_dled")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "delay_corners.png", dpi=100)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "channel"
    spec = run / "spec"
    out = ROOT / "doc"
    delay_plot(spec, out)
    cancel_plot(spec, out)
    mip_plot(spec, out)
    delay_corners_plot(spec, out)


if __name__ == "__main__":
    main()

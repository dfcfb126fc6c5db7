"""A conveyor netlist in the noise deck at ss_hot and in the loop decks at ss_cold and ff_cold, two runs at a time."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import noise_budget

sys.path.insert(0, str(noise_budget.ROOT))

from ct import post  # noqa: E402

RUNS = (("noise", "ss_hot"), ("stability", "ss_cold"), ("stability", "ff_cold"), ("stability_mip", "ss_cold"))


def margins(folder):
    os.environ["SIGNOFF_DIR"] = str(folder)
    figures = post.stability()
    return figures["conveyor_pm_deg"], figures["conveyor_crossover_mhz"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conveyor", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--dled", type=Path, default=noise_budget.ROOT / "cells" / "ct_dled.spice")
    args = parser.parse_args(argv)

    cells = {name: noise_budget.ROOT / "cells" / f"{name}.spice" for name in noise_budget.CELLS}
    cells["ct_dled"] = args.dled
    cells["ct_conveyor"] = args.conveyor

    def one(run):
        bench, corner = run
        folder = args.out / f"{bench}_{corner}"
        noise_budget.write_deck(folder, corner, cells, bench)
        noise_budget.run(folder, bench)
        return folder

    with ThreadPoolExecutor(max_workers=2) as pool:
        folders = list(pool.map(one, RUNS))

    print(f"conveyor from {args.conveyor}, ct_dled from {args.dled}")
    noise_budget.report(*noise_budget.budget(folders[0], args.dled))
    for (bench, corner), folder in zip(RUNS[1:], folders[1:]):
        degrees, crossover = margins(folder)
        print(f"{bench} {corner}: conveyor {degrees:.1f} deg at {crossover:.1f} MHz")


if __name__ == "__main__":
    main()

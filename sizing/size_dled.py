"""Delay table of the DLED's switched capacitors, made with the real front end, and the tap sizes.

Each run plays one cell into the bench sensor and the front end (bias, conveyor, DLED, TIA). The
direct copy is the response with the delay path disabled; a code's delayed copy is that response
less the code's own. The delay is the gap between their 50 % points, each of its own peak.
"""

import re
import sys
from pathlib import Path

import numpy as np

import kit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ct import measure  # noqa: E402

CORNERS = {"tt": ("tt", 27, 1.8, "nom"), "ss_hot": ("ss", 85, 1.71, "high"), "ff_cold": ("ff", -30, 1.89, "low")}
SIDES = [0.0, 14.0, 18.0, 21.0, 24.0, 27.0, 30.0, 33.0, 36.0, 39.0]
# code 2 long, because the noise row divides by its peak; code 3 just above it, for the cancellation ratio
TARGETS = {1: 0.45, 2: 0.69, 3: 0.78}
TAP3 = re.compile(r"^(xc3 gdl nc3 sky130_fd_pr__cap_mim_m3_1 )w=\S+ l=\S+", re.M)
SENSOR = """.subckt sensor cathode anode cell
cd cathode cell 14.6f
rq cell anode 500k
cq cell anode 1f
cdl cathode rest {14.6f*39999}
rql rest anode {500k/39999}
cql rest anode {1f*39999}
cg cathode anode 36p
.ends
"""


def front_end(process, temp, vdd, rescap, side, enabled):
    cells = "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in ("ct_bias", "ct_conveyor", "ct_dled", "ct_tia"))
    if side:
        cells, count = TAP3.subn(rf"\g<1>w={side} l={side}", cells)
        if count != 1:
            raise SystemExit("size_dled: ct_dled has no single xc3 tap capacitor to resize")
    tap3 = vdd if (enabled and side) else 0
    return f"""front end, one cell
{kit.header(process, rescap)}
.temp {temp}
{cells}
{SENSOR}
vdd vdd 0 {vdd}
ib vdd ibias 20u
xb ibias vbn vbp vri vbl vdd 0 ct_bias
xs cathode in cell sensor
vc cathode 0 30
itrain cathode cell pwl(0 1.32m 10n 1.32m 10.001n 2.52m 10.02n 2.52m 10.021n 1.32m)
xc in in iout vri vbp vbn vdd 0 ct_conveyor
xd iout sum 0 0 t3 byp bypb vbp vbn vdd 0 ct_dled
vt3 t3 0 {tap3}
vbyp byp 0 {0 if enabled else vdd}
vbypb bypb 0 {vdd if enabled else 0}
xt sum vo vo vbl vbn vdd 0 ct_tia
cl vo 0 50f
.control
set wr_singlescale
tran 5p 30n 0 10p
wrdata out.txt v(vo)
.endc
.end
"""


def response(corner, side, enabled):
    process, temp, vdd, rescap = CORNERS[corner]
    tables, _ = kit.run(front_end(process, temp, vdd, rescap, side, enabled), ["out.txt"])
    return tables["out.txt"][:, 0], tables["out.txt"][:, 1]


def delay_table(corner):
    time, direct = response(corner, 0, False)
    reference = measure.half_peak_time(time, direct, 5e-9, 9.9e-9, 10e-9).time
    rows = []
    for side in SIDES:
        run_time, combined = response(corner, side, True)
        delayed = direct - np.interp(time, run_time, combined)
        rows.append((side, (measure.half_peak_time(time, delayed, 5e-9, 9.9e-9, 10e-9).time - reference) * 1e9))
    return rows


def main():
    tables = {corner: delay_table(corner) for corner in ("ss_hot", "tt", "ff_cold")}
    print("side_um  " + "  ".join(f"{corner:>8}" for corner in tables))
    for index, side in enumerate(SIDES):
        print(f"{side:7.1f}  " + "  ".join(f"{tables[corner][index][1]:8.3f}" for corner in tables))
    typical = np.array(tables["tt"])
    for code, target in TARGETS.items():
        side = float(np.interp(target, typical[:, 1], typical[:, 0]))
        print(f"code {code}: {target} ns at tt needs a {side:.1f} um square MIM")


if __name__ == "__main__":
    main()

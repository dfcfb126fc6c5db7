import subprocess
from pathlib import Path

import numpy as np
import pytest

from ct import trains, wrdata
from ct.measure import window_mean

SIPM = Path(__file__).resolve().parents[1] / "benches" / "sipm.spice"
CD, CQ, CGRID, RQ, OTHERS = 14.6e-15, 1e-15, 36e-12, 500e3, 39999
LOAD = 8.0


def run(ngspice, folder, deck):
    path = folder / "deck.cir"
    path.write_text(deck)
    try:
        done = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=300)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice did not finish within 300 s")
    log = done.stdout + done.stderr
    if done.returncode != 0 or "error" in log.lower():
        pytest.fail(f"ngspice failed:\n{log[-3000:]}")
    return log


def expected_response(freq):
    """Anode impedance with the cathode grounded, and anode current per cell current into 8 Ohm."""
    w = 2j * np.pi * freq
    cell_q = 1 / RQ + w * CQ
    rest = 1 / (1 / (w * OTHERS * CD) + 1 / (OTHERS / RQ + w * OTHERS * CQ))
    cell = 1 / (1 / (w * CD) + 1 / cell_q)
    impedance = 1 / (w * CGRID + cell + rest + 1 / 1e9)

    # node equations of cell and anode with the source current into cell
    anode_load = 1 / LOAD + w * CGRID + rest
    v_anode = cell_q / ((w * CD + cell_q) * (anode_load + cell_q) - cell_q ** 2)
    return impedance, v_anode / LOAD


def test_sipm_small_signal(ngspice, tmp_path):
    deck = f"""bench sipm small signal
.include {SIPM}
vbias cathode 0 40
xsipm cathode anode cell ct_sipm
iac cathode cell dc 0 ac 1
rload anode sense {LOAD}
vsense sense 0 0
vbiasz cathodez 0 40
xsipmz cathodez anodez cellz ct_sipm
iz 0 anodez dc 0 ac 1
rz anodez 0 1g
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1k 10g
wrdata ac.txt v(anodez) i(vsense)
.endc
.end
"""
    run(ngspice, tmp_path, deck)
    table = wrdata.read(tmp_path / "ac.txt")
    freq = table["frequency"]
    impedance, transfer = expected_response(freq)
    assert table["v(anodez)"] == pytest.approx(impedance, rel=1e-3)
    assert table["i(vsense)"] == pytest.approx(transfer, rel=1e-3)
    assert abs(table["i(vsense)"][0]) == pytest.approx(1.0, rel=1e-3)


def test_dark_train_through_sipm(ngspice, tmp_path):
    trains.write_all(tmp_path)
    deck = f"""dark train through the bench sipm
.include {SIPM}
.include dark.spice
vbias cathode 0 40
xsipm cathode anode cell ct_sipm
xtrain cathode cell ct_train_dark
rload anode sense {LOAD}
vsense sense 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense)
tran 20p 250n 0 20p
wrdata anode.txt i(vsense)
.endc
.end
"""
    run(ngspice, tmp_path, deck)
    table = wrdata.read(tmp_path / "anode.txt")
    t, anode = table["time"], table["i(vsense)"]
    times, source = trains.read_train(tmp_path / "dark.spice")

    # the operating point carries the start level, in the avalanche direction
    assert anode[0] == pytest.approx(source[0], rel=1e-4)
    assert source[0] > 0

    mean = window_mean(t, anode, 50e-9, 250e-9)
    assert mean == pytest.approx(1.32e-3, rel=0.02)
    assert mean == pytest.approx(window_mean(times, source, 50e-9, 249.99e-9), rel=0.01)


def test_filesource_delivers_one_cell_charge(ngspice, tmp_path):
    # filesource sets no breakpoints, so the step cap alone must keep the cell's 24 fC
    trains.write_all(tmp_path)
    deck = f"""one cell through the train source
.include {tmp_path / "single.spice"}
vcathode cathode 0 0
vsense cell 0 0
xtrain cathode cell ct_train_single
.control
set wr_singlescale
set wr_vecnames
save i(vsense)
tran 20p 40n 0 20p
wrdata cell.txt i(vsense)
.endc
.end
"""
    run(ngspice, tmp_path, deck)
    table = wrdata.read(tmp_path / "cell.txt")
    t, current = table["time"], table["i(vsense)"]
    level = window_mean(t, current, 2e-9, 9.9e-9)
    charge = (window_mean(t, current, 9.9e-9, 12e-9) - level) * 2.1e-9
    assert charge == pytest.approx(trains.CELL_CHARGE, rel=0.02)

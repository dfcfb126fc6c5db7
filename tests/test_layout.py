import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import core  # noqa: E402


def test_schematic_reader_takes_nets_and_sizes(cases):
    (name, ports), devices = core.read_schematic(cases / "dled_extra_device.spice")
    assert name == "ct_dled"
    assert ports == ["iin", "vss"]
    assert devices["xmd"]["nets"] == ["iin", "iin", "vss", "vss"]
    assert devices["xmd"]["model"] == core.NFET
    assert devices["xmd"]["params"]["m"] == "8"
    assert "m" not in devices["xmz"]["params"]


def test_fingers_split_into_islands():
    device = {"params": {"w": "10", "l": "0.5", "m": "8"}}
    assert core.mos_geometry(device, 4) == (2, 10000, 500)
    switch = {"params": {"w": "48", "l": "0.15", "nf": "12"}}
    assert core.mos_geometry(switch, 1) == (12, 4000, 150)


def test_fingers_that_do_not_split_stop_the_script():
    device = {"params": {"w": "10", "l": "0.5", "m": "8"}}
    with pytest.raises(SystemExit):
        core.mos_geometry(device, 3)


def test_wire_capacitor_stops_the_script(cases):
    with pytest.raises(SystemExit, match="cw0"):
        core.read_schematic(cases / "dled_wire_cap.spice")


def test_netlist_without_subckt_fails(cases):
    with pytest.raises(SystemExit, match="no .subckt"):
        core.read_schematic(cases / "dled_no_subckt.spice")


def test_unplaced_device_stops_the_script(cases, tmp_path):
    schematic = tmp_path / "ct_dled.spice"
    text = (ROOT / "cells/ct_dled.spice").read_text()
    extra = (cases / "dled_extra_device.spice").read_text().splitlines()[2]
    schematic.write_text(text.replace(".ends ct_dled", extra + "\n.ends ct_dled"))
    with pytest.raises(SystemExit, match="xmz"):
        core.build(schematic)


def test_every_port_is_labelled_on_met3():
    drawing = core.build(ROOT / "cells/ct_dled.spice")
    labels = {label.text for label in drawing.cell.labels if label.layer == 70}
    (_, ports), _ = core.read_schematic(ROOT / "cells/ct_dled.spice")
    assert labels == set(ports)


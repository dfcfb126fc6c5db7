import copy
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "sizing"))
import kit  # noqa: E402

spec = importlib.util.spec_from_file_location("netlist", ROOT / "rtl" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

TOY_PORTS = ["a", "b", "y", "yb"]
INPUTS = ["dly0", "dly1", "dly_en", "thr0", "thr1", "thr2", "thr3", "thr4", "thr5"]
OUTPUTS = [name for name in netlist.PORTS if name not in INPUTS]
CORNERS = {"tt": ("tt", 27, 1.8), "ss_hot": ("ss", 85, 1.71), "ff_cold": ("ff", -30, 1.89)}


def toy():
    return netlist.read_design(CASES / "ctrl_toy.json")


def toy_cells():
    return netlist.kit_ports((CASES / "ctrl_toy_cells.spice").read_text())


def expected(code):
    """Reference model of ct_ctrl; bit 0 of code is dly0, bit 2 dly_en, bits 3 to 8 thr0 to thr5."""
    bits = {name: (code >> index) & 1 for index, name in enumerate(INPUTS)}
    delay = bits["dly0"] + 2 * bits["dly1"]
    threshold = sum(bits[f"thr{n}"] << n for n in range(6))
    coarse = threshold >> 3
    values = {"byp": 1 - bits["dly_en"], "bypb": bits["dly_en"]}
    for n in range(1, 4):
        values[f"tap{n}"] = int(bits["dly_en"] == 1 and delay == n)
    for n in range(7):
        values[f"t{n}"] = int(coarse > n)
        values[f"tb{n}"] = 1 - values[f"t{n}"]
    for n in range(3):
        values[f"b{n}"] = (threshold >> n) & 1
        values[f"bb{n}"] = 1 - values[f"b{n}"]
    return values


# reference model

def test_reference_model_known_codes():
    # dly = 2, enabled, thr = 0b101011 = 43: coarse 5, fine 3
    values = expected(2 | 4 | (43 << 3))
    assert [values[f"tap{n}"] for n in range(1, 4)] == [0, 1, 0]
    assert [values[f"t{n}"] for n in range(7)] == [1, 1, 1, 1, 1, 0, 0]
    assert [values[f"b{n}"] for n in range(3)] == [1, 1, 0]
    assert values["byp"] == 0 and values["bypb"] == 1
    disabled = expected(3)
    assert [disabled[f"tap{n}"] for n in range(1, 4)] == [0, 0, 0]
    assert disabled["byp"] == 1


# the netlister on a hand-written design

def test_toy_netlist_matches_known_answer():
    text, count, transistors = netlist.netlist(toy(), toy_cells(), "toy", TOY_PORTS)
    assert text == (CASES / "ctrl_toy.spice").read_text()
    assert (count, transistors) == (3, 8)


def test_pins_follow_the_library_order():
    cells = toy_cells()
    assert cells["toy_nand2"]["pins"] == ["VGND", "VNB", "B", "A", "Y", "VPB", "VPWR"]
    assert cells["toy_inv"]["transistors"] == 2
    cells["toy_nand2"]["pins"] = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    text, _, _ = netlist.netlist(toy(), cells, "toy", TOY_PORTS)
    assert "x0 a n6 vss vss vdd vdd yb toy_nand2" in text


def test_port_order_is_the_given_one():
    text, _, _ = netlist.netlist(toy(), toy_cells(), "toy", ["yb", "y", "b", "a"])
    assert text.splitlines()[0] == ".subckt toy yb y b a vdd vss"


def test_output_tied_to_input_fails():
    design = toy()
    design["modules"]["toy"]["ports"]["y"]["bits"] = [2]
    with pytest.raises(netlist.NetlistError, match="port y is tied to port a"):
        netlist.netlist(design, toy_cells(), "toy", TOY_PORTS)


def test_constant_port_fails():
    design = toy()
    design["modules"]["toy"]["ports"]["yb"]["bits"] = ["1"]
    with pytest.raises(netlist.NetlistError, match="constant"):
        netlist.netlist(design, toy_cells(), "toy", TOY_PORTS)


def test_bus_port_fails():
    design = toy()
    design["modules"]["toy"]["ports"]["a"]["bits"] = [2, 7]
    with pytest.raises(netlist.NetlistError, match="scalar"):
        netlist.netlist(design, toy_cells(), "toy", TOY_PORTS)


def test_missing_and_extra_ports_fail():
    with pytest.raises(netlist.NetlistError, match=r"extra \['yb'\], missing \['z'\]"):
        netlist.netlist(toy(), toy_cells(), "toy", ["a", "b", "y", "z"])


def test_unknown_cell_fails():
    cells = toy_cells()
    del cells["toy_inv"]
    with pytest.raises(netlist.NetlistError, match="toy_inv"):
        netlist.netlist(toy(), cells, "toy", TOY_PORTS)


def test_pin_set_mismatch_fails():
    design = toy()
    del design["modules"]["toy"]["cells"]["$abc$10$auto$1"]["connections"]["B"]
    with pytest.raises(netlist.NetlistError, match="connects"):
        netlist.netlist(design, toy_cells(), "toy", TOY_PORTS)


def test_undriven_output_fails():
    design = toy()
    del design["modules"]["toy"]["cells"]["$abc$10$auto$2"]
    with pytest.raises(netlist.NetlistError, match="nothing drives y"):
        netlist.netlist(design, toy_cells(), "toy", TOY_PORTS)


def test_two_drivers_fail():
    design = toy()
    cells = design["modules"]["toy"]["cells"]
    cells["$abc$10$auto$4"] = copy.deepcopy(cells["$abc$10$auto$2"])
    with pytest.raises(netlist.NetlistError, match="driven by both"):
        netlist.netlist(design, toy_cells(), "toy", TOY_PORTS)


def test_missing_module_fails():
    with pytest.raises(netlist.NetlistError, match="no module nokit"):
        netlist.netlist(toy(), toy_cells(), "nokit", TOY_PORTS)


def test_truncated_json_fails():
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.read_design(CASES / "ctrl_truncated.json")


def test_missing_json_fails():
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.read_design(CASES / "ctrl_absent.json")


def test_empty_library_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.kit_ports("* nothing here\n")


def test_script_bans_every_other_cell():
    cells = [netlist.PREFIX + name for name in netlist.ALLOWED] + ["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__inv_4"]
    script = netlist.yosys_script(Path("top.sv"), Path("cells.lib"), cells, Path("out.json"))
    banned = re.findall(r"-dont_use (\S+)", script)
    assert banned == ["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__inv_4"]
    assert "insbuf -buf sky130_fd_sc_hd__buf_1 A X" in script


def test_script_needs_the_allowed_cells():
    with pytest.raises(netlist.NetlistError, match="lacks .*inv_1"):
        netlist.yosys_script(Path("top.sv"), Path("cells.lib"), ["sky130_fd_sc_hd__and2_1"], Path("out.json"))


def test_liberty_cells_are_read():
    text = 'library (x) {\n  cell ("sky130_fd_sc_hd__inv_1") {\n  }\n  cell (sky130_fd_sc_hd__buf_1) {\n  }\n}\n'
    assert netlist.liberty_cells(text) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"]
    with pytest.raises(netlist.NetlistError, match="no cells"):
        netlist.liberty_cells("library (x) { }")


# the synthesised block

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    for tool in ("yosys", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    folder = tmp_path_factory.mktemp("ctrl")
    output = folder / "ct_ctrl.spice"
    result = subprocess.run([sys.executable, str(ROOT / "rtl" / "netlist.py"), "--output", str(output),
                             "--work", str(folder / "synth")], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return output, result.stdout


def test_block_ports_and_size(built):
    output, report = built
    lines = output.read_text().splitlines()
    assert lines[0] == ".subckt ct_ctrl " + " ".join(netlist.PORTS) + " vdd vss"
    instances = [line.split() for line in lines if line.startswith("x")]
    assert 20 <= len(instances) <= 40
    assert f"{len(instances)} cells" in report
    kit_cells = netlist.kit_ports((netlist.pdk_root() / netlist.KIT_SPICE).read_text())
    for words in instances:
        kind, nodes = words[-1], words[1:-1]
        assert kind.startswith(netlist.PREFIX) and kind[len(netlist.PREFIX):] in netlist.ALLOWED
        for pin, node in zip(kit_cells[kind]["pins"], nodes, strict=True):
            if pin in netlist.SUPPLIES:
                assert node == netlist.SUPPLIES[pin]


def test_every_output_has_its_own_driver(built):
    output, _ = built
    drivers = [line.split()[-2] for line in output.read_text().splitlines() if line.startswith("x")]
    assert sorted(name for name in drivers if name in OUTPUTS) == sorted(OUTPUTS)


def truth_deck(spice, corner):
    process, temp, vdd = CORNERS[corner]
    decode = "\n".join(
        f"b{name} {name} 0 v = (v(code) + 0.5) / {2 ** (index + 1)} - floor((v(code) + 0.5) / {2 ** (index + 1)}) > 0.5 ? {vdd} : 0"
        for index, name in enumerate(INPUTS))
    return f"""ct_ctrl truth table
{kit.header(process)}
.include {netlist.pdk_root() / netlist.KIT_SPICE}
.include {spice}
.temp {temp}
vdd vdd 0 {vdd}
vcode code 0 0
{decode}
xctrl {" ".join(netlist.PORTS)} vdd 0 ct_ctrl
.control
dc vcode 0 511 1
set wr_singlescale
set wr_vecnames
wrdata table.txt {" ".join(f"v({name})" for name in OUTPUTS)}
.endc
.end
"""


@pytest.mark.parametrize("corner", list(CORNERS))
def test_block_truth_table_in_ngspice(built, corner):
    output, _ = built
    vdd = CORNERS[corner][2]
    tables, _ = kit.run(truth_deck(output, corner), ["table.txt"])
    table = tables["table.txt"]
    assert table.shape == (512, 1 + len(OUTPUTS))
    codes = np.rint(table[:, 0]).astype(int)
    assert list(codes) == list(range(512))
    failures = []
    for row, code in zip(table, codes):
        want = expected(code)
        for column, name in enumerate(OUTPUTS, start=1):
            level = row[column] / vdd
            if not (level > 0.95 if want[name] else level < 0.05):
                failures.append(f"code {code}: {name} at {row[column]:.3f} V, expected {want[name]}")
    assert not failures, "\n".join(failures[:20])

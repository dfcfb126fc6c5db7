import shutil

import pytest

from ct import ctrl_bench

TOY_INPUTS = ("a", "b")


def toy_pins(cases):
    return ctrl_bench.kit_pins((cases / "ctrl_toy_cells.spice").read_text())


def toy_verilog(cases, spice=None):
    text = spice if spice is not None else (cases / "ctrl_toy.spice").read_text()
    return ctrl_bench.gate_verilog(text, toy_pins(cases), top="toy", inputs=TOY_INPUTS)


@pytest.fixture
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the simulation check cannot run")


# result lines

def test_results_known_answer():
    log = "UNKNOWN reset code 000: tap1 is x\nvectors = 512\nfailures = 3\nunknowns = 7\n$finish called\n"
    assert ctrl_bench.results(log) == {"vectors": 512, "failures": 3, "unknowns": 7}


@pytest.mark.parametrize("log", [
    "vectors = 512\nunknowns = 0\n",
    "vectors = 512\nfailures = \nunknowns = 0\n",
    "vectors = 512\nfailures = 1x\nunknowns = 0\n",
    "vectors = 512\nfailures = 0\nfailures = 0\nunknowns = 0\n",
    "vectors = 511\nfailures = 0\nunknowns = 0\n",
    "",
])
def test_results_missing_or_garbled(log):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.results(log)


def test_summary_adds_both_views_in_either_order():
    rtl = {"vectors": 512, "failures": 2, "unknowns": 0}
    gates = {"vectors": 512, "failures": 5, "unknowns": 9}
    for views in ({"rtl": rtl, "gates": gates}, {"gates": gates, "rtl": rtl}):
        lines = ctrl_bench.summary(views)
        assert lines[-2:] == ["failures = 7", "unknowns = 9"]


# SPICE to Verilog

def test_toy_netlist_to_verilog(cases):
    text, count = toy_verilog(cases)
    assert count == 3
    assert "module toy (a, b, y, yb);" in text
    assert "  input a;\n  input b;\n  output y;\n  output yb;\n  wire n6;" in text
    assert "  toy_nand2 x0 (.B(n6), .A(a), .Y(yb));" in text
    assert "  toy_inv x1 (.Y(y), .A(yb));" in text
    assert "  toy_inv x2 (.Y(n6), .A(b));" in text


def test_rail_on_a_signal_pin_becomes_a_constant(cases):
    spice = (cases / "ctrl_toy.spice").read_text().replace("x2 n6 vdd b vss", "x2 n6 vdd vdd vss")
    text, _ = toy_verilog(cases, spice)
    assert "  toy_inv x2 (.Y(n6), .A(1'b1));" in text


@pytest.mark.parametrize("old, new", [
    (".ends toy", ""),
    (".subckt toy ", ".subckt other "),
    ("toy_inv\n", "toy_nor9\n"),
    ("x1 y vdd yb vss vdd vss toy_inv", "x1 y vdd yb vss vdd toy_inv"),
    ("x1 y vdd yb vss vdd vss toy_inv", "x1 y vdd yb vss vss vss toy_inv"),
    ("x1 y vdd yb", "x1 yb vdd yb"),
    ("x2 n6 vdd b", "x2 n7 vdd b"),
    ("x2 n6 vdd b", "x2 a vdd b"),
    ("cwn6 n6 vss 1f", "r1 n6 vss 1k"),
])
def test_broken_netlist_fails(cases, old, new):
    spice = (cases / "ctrl_toy.spice").read_text()
    assert old in spice
    with pytest.raises(ctrl_bench.BenchError):
        toy_verilog(cases, spice.replace(old, new))


def test_kit_pins_of_empty_text_fails():
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.kit_pins("* nothing here\n")


# whole bench on planted netlists

def test_wrong_gate_fails_two_outputs_at_every_check(cases, tmp_path, icarus):
    # the or2 inverts tb0 and with it t0 at the reset, default and 512 sweep checks
    views = ctrl_bench.bench(cases / "ctrl_slip.spice", tmp_path)
    rtl, gates = views.values()
    assert rtl == {"vectors": 512, "failures": 0, "unknowns": 0}
    assert gates == {"vectors": 512, "failures": 2 * 514, "unknowns": 0}


def test_latch_left_at_x_counts_one_unknown_at_every_check(cases, tmp_path, icarus):
    views = ctrl_bench.bench(cases / "ctrl_latch.spice", tmp_path)
    _, gates = views.values()
    assert gates == {"vectors": 512, "failures": 0, "unknowns": 514}


def test_missing_netlist_fails(tmp_path, icarus):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.bench(tmp_path / "ct_ctrl.spice", tmp_path)

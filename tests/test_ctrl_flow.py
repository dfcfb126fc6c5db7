import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("ctrl_flow", ROOT / "flow" / "ctrl_flow.py")
ctrl_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_flow)


def toy(cases):
    return (cases / "ctrl_flow" / "report_toy.log").read_text()


# timing

def test_toy_report_known_answer(cases):
    figures = ctrl_flow.timing(ctrl_flow.read_report(toy(cases)))
    assert figures["setup_ns"] == pytest.approx(1.5)
    assert figures["hold_ns"] == pytest.approx(6.0)
    assert (figures["endpoints"], figures["inputs"]) == (2, 2)


def test_worst_endpoint_in_either_order(cases):
    swapped = toy(cases).replace("max y 2.5e-9", "max y 1.5e-9").replace("max z 1.5e-9", "max z 2.5e-9")
    swapped = swapped.replace("min y 6.0e-9", "min y 7.0e-9").replace("min z 7.0e-9", "min z 6.0e-9")
    figures = ctrl_flow.timing(ctrl_flow.read_report(swapped))
    assert figures["setup_ns"] == pytest.approx(1.5)
    assert figures["hold_ns"] == pytest.approx(6.0)


def test_negative_slack_is_kept(cases):
    text = toy(cases).replace("max z 1.5e-9", "max z -0.2e-9").replace("worst max 1.5e-9", "worst max -0.2e-9")
    assert ctrl_flow.timing(ctrl_flow.read_report(text))["setup_ns"] == pytest.approx(-0.2)


def drop(text, *starts):
    return "\n".join(line for line in text.splitlines() if not line.startswith(starts)) + "\n"


@pytest.mark.parametrize("change", [
    # constraints removed: nothing timed and STA's 1e30
    lambda text: drop(text, "ctrl_flow endpoint", "ctrl_flow start", "ctrl_flow worst")
    + "ctrl_flow worst max 1e+30\nctrl_flow worst min 1e+30\n",
    lambda text: drop(text, "ctrl_flow endpoint min z"),
    lambda text: drop(text, "ctrl_flow start b"),
    lambda text: drop(text, "ctrl_flow worst min"),
    lambda text: drop(text, "ctrl_flow done"),
    lambda text: drop(text, "ctrl_flow port output"),
    lambda text: text.replace("worst max 1.5e-9", "worst max 1e+30"),
    lambda text: text.replace("max y 2.5e-9", "max y 1e+30"),
    lambda text: text.replace("worst max 1.5e-9", "worst max 1.6e-9"),
    lambda text: text.replace("max y 2.5e-9", "max y 2.5e-9x"),
    lambda text: text.replace("worst min 6.0e-9", "worst min nan"),
    lambda text: text.replace("ctrl_flow start a 1.5e-9", "ctrl_flow start a"),
    lambda text: text.replace("ctrl_flow unrouted 0", "ctrl_flow unrouted zero"),
    lambda text: "",
])
def test_bad_report_fails(cases, change):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.timing(ctrl_flow.read_report(change(toy(cases))))


# routing

def test_routing_counts(cases):
    report = ctrl_flow.read_report(toy(cases))
    drc = (cases / "ctrl_flow" / "drc_two.rpt").read_text()
    assert ctrl_flow.routing(report, drc) == {"drc": 2, "antenna": 1, "unrouted": 0}
    assert ctrl_flow.routing(report, "")["drc"] == 0


def test_routing_without_counts_fails(cases):
    report = ctrl_flow.read_report(drop(toy(cases), "ctrl_flow antenna"))
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.routing(report, "")


def test_garbled_drc_report_fails():
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.drc_count("Min Area on li1 at 41.5 19.5\n")


# figures

def test_summary_takes_the_worst_corner_in_either_order():
    slow = ("slow.lib", {"setup_ns": 1.5, "hold_ns": 6.8, "endpoints": 25, "inputs": 9})
    fast = ("fast.lib", {"setup_ns": 3.2, "hold_ns": 0.4, "endpoints": 25, "inputs": 9})
    counts = {"drc": 2, "antenna": 1, "unrouted": 3}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        lines = ctrl_flow.summary(corners, counts)
        assert lines[-2:] == ["slack_ns = 0.4000", "violations = 6"]


# number reading

@pytest.mark.parametrize("text, value", [("1.5e-9", 1.5e-9), ("-2e-10", -2e-10), ("0", 0.0)])
def test_number_known_answer(text, value):
    assert ctrl_flow.number(text) == value


@pytest.mark.parametrize("text", ["", "nan", "inf", "-inf", "1.5ns", "--"])
def test_number_refuses_a_missing_or_non_finite_slack(text):
    with pytest.raises(ValueError):
        ctrl_flow.number(text)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("max y 2.5e-9", "max y inf"),
    lambda text: text.replace("max y 2.5e-9", "max y -inf"),
    lambda text: text.replace("max y 2.5e-9", "max y"),
    lambda text: text.replace("worst max 1.5e-9", "worst max"),
])
def test_a_missing_or_non_finite_slack_is_never_zero(cases, change):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_report(change(toy(cases)))


@pytest.mark.parametrize("corners", [
    {},
    {"slow": ("slow.lib", {"setup_ns": float("nan"), "hold_ns": 1.0, "endpoints": 25, "inputs": 9})},
    {"slow": ("slow.lib", {"hold_ns": 1.0, "endpoints": 25, "inputs": 9})},
])
def test_summary_refuses_a_corner_without_slack(corners):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.summary(corners, {"drc": 0, "antenna": 0, "unrouted": 0})

#!/usr/bin/env python3
import argparse
import math
import os
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from ct.command import CommandError as FlowError, run  # noqa: E402

CONFIG = HERE / "config.mk"
SDC = HERE / "constraint.sdc"
REPORT = HERE / "report.tcl"
CORNERS = ("slow", "fast")
# OpenSTA gives 1e30 where nothing is timed
UNTIMED = 1e29
# the worst slack that STA reports and the worst endpoint must agree within 1 ps
AGREEMENT = 1e-12
FLOW_TIMEOUT = 3600
REPORT_TIMEOUT = 600


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_report(text):
    report = {"input": [], "output": [], "max": {}, "min": {}, "start": {}, "worst": {},
              "antenna": None, "unrouted": None, "done": False}
    for line in text.splitlines():
        if not line.startswith("ctrl_flow "):
            continue
        try:
            match line.split()[1:]:
                case ["port", ("input" | "output") as direction, name]:
                    report[direction].append(name)
                case ["endpoint", ("max" | "min") as delay, pin, slack]:
                    report[delay][pin] = number(slack)
                case ["worst", ("max" | "min") as delay, slack]:
                    report["worst"][delay] = number(slack)
                case ["start", port, slack]:
                    report["start"][port] = number(slack)
                case [("antenna" | "unrouted") as key, count]:
                    report[key] = int(count)
                case ["done"]:
                    report["done"] = True
                case _:
                    raise ValueError(line)
        except ValueError:
            raise FlowError(f"garbled report line: {line!r}") from None
    return report


def timing(report):
    """Worst setup and hold slack in ns, once every port is shown to be timed."""
    if not report["done"]:
        raise FlowError("the report stopped before its end")
    if not report["input"] or not report["output"]:
        raise FlowError("the report lists no input or no output port")
    if not report["max"] and not report["min"]:
        raise FlowError("no endpoint is timed")
    untimed = [f"{name} ({delay})" for name in report["output"] for delay in ("max", "min")
               if name not in report[delay]]
    untimed += [f"{name} (no path from it)" for name in report["input"] if name not in report["start"]]
    if untimed:
        raise FlowError(f"untimed: {', '.join(untimed)}")

    figures = {}
    for delay, name in (("max", "setup_ns"), ("min", "hold_ns")):
        slacks = report[delay].values()
        worst = min(slacks)
        if max(abs(slack) for slack in slacks) >= UNTIMED:
            raise FlowError(f"a {delay} slack reads 1e29 or more")
        if delay not in report["worst"]:
            raise FlowError(f"the report gives no worst {delay} slack")
        if report["worst"][delay] >= UNTIMED:
            raise FlowError(f"the worst {delay} slack reads {report['worst'][delay]:g}")
        if abs(report["worst"][delay] - worst) > AGREEMENT:
            raise FlowError(f"the worst {delay} slack {report['worst'][delay]:g} s is not that of the "
                            f"worst endpoint, {worst:g} s")
        figures[name] = worst * 1e9
    figures["endpoints"] = len(report["output"])
    figures["inputs"] = len(report["input"])
    return figures


def drc_count(text):
    count = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if count == 0 and text.strip():
        raise FlowError("the DRC report holds text but no violation line")
    return count


def routing(report, drc_text):
    for key in ("antenna", "unrouted"):
        if report[key] is None:
            raise FlowError(f"the report gives no {key} count")
    return {"drc": drc_count(drc_text), "antenna": report["antenna"], "unrouted": report["unrouted"]}


def summary(corners, counts):
    if not corners:
        raise FlowError("no corner was timed")
    for corner, (_, figures) in corners.items():
        for name in ("setup_ns", "hold_ns"):
            if not isinstance(figures.get(name), (int, float)) or not math.isfinite(figures[name]):
                raise FlowError(f"corner {corner} gives no finite {name}")
    lines = [f"{corner} ({liberty}): setup {figures['setup_ns']:.3f} ns, hold {figures['hold_ns']:.3f} ns, "
             f"{figures['endpoints']} outputs and {figures['inputs']} inputs timed"
             for corner, (liberty, figures) in corners.items()]
    lines.append(f"routing: {counts['drc']} DRC, {counts['antenna']} antenna, {counts['unrouted']} unrouted")
    slack = min(min(figures["setup_ns"], figures["hold_ns"]) for _, figures in corners.values())
    lines.append(f"slack_ns = {slack:.4f}")
    lines.append(f"violations = {sum(counts.values())}")
    return lines


def flow_variables(make, names, work, environment):
    text = run(make + [f"print-{name}" for name in names], work / "variables.log", 60,
               cwd=work, env=environment)
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(":")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def main():
    parser = argparse.ArgumentParser(description="ct_ctrl through the stock OpenROAD flow, timed at two corners")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", HERE.parent / "build" / "ctrl_flow")))
    args = parser.parse_args()
    work = args.work.resolve()
    cores = os.environ.get("NUM_CORES", "2")

    try:
        flow_home = Path(os.environ.get("FLOW_HOME", ""))
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"FLOW_HOME ({flow_home}) holds no Makefile")
        for path in (CONFIG, SDC, REPORT):
            if not path.exists():
                raise FlowError(f"{path} is missing")

        # the flow writes only below its own folder in the run folder
        orfs = work / "orfs"
        shutil.rmtree(orfs, ignore_errors=True)
        orfs.mkdir(parents=True)
        environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=cores)
        make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}"]
        run(make, orfs / "flow.log", FLOW_TIMEOUT, cwd=orfs, env=environment)

        names = ["RESULTS_DIR", "CORNERS"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        variables = flow_variables(make, names, orfs, environment)
        if variables["CORNERS"] != list(CORNERS):
            raise FlowError(f"the flow's CORNERS are {variables['CORNERS']}, not {list(CORNERS)}")
        results = Path(variables["RESULTS_DIR"][0])
        database, parasitics = results / "6_final.odb", results / "6_final.spef"
        for path in (database, parasitics):
            if not path.exists():
                raise FlowError(f"the flow left no {path}")

        corners, drc = {}, work / "drc.rpt"
        drc.unlink(missing_ok=True)
        for index, corner in enumerate(CORNERS):
            liberty = variables[f"{corner.upper()}_LIB_FILES"]
            if len(liberty) != 1:
                raise FlowError(f"the {corner} corner has {len(liberty)} Liberty files, not one")
            report_environment = dict(environment, CTRL_ODB=str(database), CTRL_SPEF=str(parasitics),
                                      CTRL_LIBERTY=liberty[0], CTRL_SDC=str(SDC), CTRL_DRC=str(drc),
                                      CTRL_ROUTING="1" if index == 0 else "0")
            text = run(["openroad", "-no_init", "-no_splash", "-exit", str(REPORT)],
                       work / f"report_{corner}.log", REPORT_TIMEOUT, cwd=work, env=report_environment)
            report = read_report(text)
            corners[corner] = (Path(liberty[0]).name, timing(report))
            if index == 0:
                if not drc.exists():
                    raise FlowError(f"check_drc wrote no {drc}")
                counts = routing(report, drc.read_text())
    except FlowError as error:
        sys.exit(f"ctrl_flow: {error}")

    print("\n".join(summary(corners, counts)))


if __name__ == "__main__":
    main()

import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE_LINE = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)$")


class ResultsError(Exception):
    pass


def load_config(path, seen=None):
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise ResultsError(f"{path}: included twice")
    seen.add(path.resolve())
    if not path.is_file():
        raise ResultsError(f"{path}: no such configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None

    rows = []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load_config(ROOT / include if not Path(include).is_absolute() else include, seen)
    for row in config.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise ResultsError(f"{path}: a [[spec]] row without a name or a figure")
        rows.append(row)
    return rows


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such values file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ResultsError(f"{path}: header is {reader.fieldnames}, not row,where,value,unit,netlist")
        values = {}
        for number, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise ResultsError(f"{path}:{number}: wrong number of fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise ResultsError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if value != value:
                raise ResultsError(f"{path}:{number}: value is not a number")
            values.setdefault(record["row"], []).append(
                (record["where"], value, record["unit"], record["netlist"]))
    if not values:
        raise ResultsError(f"{path}: no values")
    return values


def read_verdicts(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    header = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if not lines or split_row(lines[0]) != header:
        raise ResultsError(f"{path}: header is not {' | '.join(header)}")
    verdicts = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = split_row(line)
        if cells is None or len(cells) != len(header):
            raise ResultsError(f"{path}:{number}: not a row of {len(header)} cells")
        verdicts[cells[0]] = dict(zip(header, cells))
    return verdicts


def config_name(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text()).get("name", path.stem)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from None


def read_pending(path, name):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such pending list")
    rows = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            rows.add(parts[2])
    return rows


def split_row(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such log")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        bench, corner, items = match.groups()
        for item in items.split(", "):
            name, text = item.split("=", 1)
            try:
                value = float(text)
            except ValueError:
                raise ResultsError(f"{path}: {bench} at {corner} printed {item!r}") from None
            figures.setdefault(bench, {}).setdefault(corner, {})[name] = value
    if not figures:
        raise ResultsError(f"{path}: no bench printed a figure")
    return figures


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and low == high:
        return f"exactly {low:g}{unit}"
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}{unit}")
    if high is not None:
        parts.append(f"at most {high:g}{unit}")
    return ", ".join(parts) or "none"


def extracted_cells(run_dir):
    folder = Path(run_dir) / "netlists"
    if not folder.is_dir():
        return set()
    return {path.stem for path in folder.glob("*.spice") if not path.stem.endswith(".schematic")}


def bench_cells(run_dir, bench):
    # a mixed run is labelled schematic by the command, so read which cells each bench held
    names = set()
    for path in sorted((Path(run_dir) / "spec" / bench).glob("*/cells.spice")):
        for line in path.read_text().splitlines():
            parts = line.split()
            if len(parts) > 1 and parts[0].lower() == ".subckt":
                names.add(parts[1])
    return names


# figures of the project's commands that no transistor run makes
COMMAND_SOURCES = {
    "ctrl_bench": "RTL and synthesised netlist in Icarus",
    "ctrl_flow": "routed layout with extracted parasitics",
}
MODEL_ONLY = {"model.toa_rms_ps"}


def source(row, entries, run_dir=None):
    bench = row["figure"].split(".")[0]
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    kinds = sorted({entry[3] for entry in entries})
    transistors = ", ".join(kinds)
    if run_dir is not None and kinds == ["schematic"]:
        drawn = sorted(extracted_cells(run_dir) & bench_cells(run_dir, bench))
        if drawn:
            transistors = f"schematic, {', '.join(drawn)} extracted"
    if bench == "model":
        return "model" if row["figure"] in MODEL_ONLY else f"model against {transistors}"
    return transistors


def source_status(status, origin):
    """signoff says 'on the schematic' for any netlist run, which the source column states better."""
    if "extracted" in origin:
        return status.replace(" on the schematic", "", 1)
    return status


def typical(entries):
    for where, value, unit, _ in entries:
        if where == "tt" or where.startswith("tt,"):
            return f"{number(value)} {unit}".strip()
    samples = [(value, unit) for where, value, unit, _ in entries if where.startswith("tt sample ")]
    if samples:
        low, high = min(samples)[0], max(samples)[0]
        return f"{len(samples)} samples, {number(low)} to {number(high)} {samples[0][1]}".strip()
    return "not run at tt"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def git_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit"
    return f"{commit} with uncommitted changes" if changed else commit


def project_path(path):
    parts = Path(path).parts
    return str(Path(*parts[parts.index("build"):])) if "build" in parts else str(path)


def run_stamp(values_path):
    stamp = datetime.datetime.fromtimestamp(Path(values_path).stat().st_mtime, datetime.timezone.utc)
    return f"{stamp:%Y-%m-%d %H:%M} UTC"


def run_label(values_path, command, commit=None):
    if commit:
        return f"``{command}`` on commit {commit}, whose values were written {run_stamp(values_path)}"
    return (f"``{command}``, whose values were written {run_stamp(values_path)}, and the tree at commit "
            f"{git_state()} when this file was written")


def results_rows(config, run_dir, command, commit=None, pending=ROOT / "signoff" / "pending"):
    rows = load_config(config)
    spec = Path(run_dir) / "spec"
    values = read_values(spec / "values.csv")
    verdicts = read_verdicts(spec / "table.md")
    open_rows = read_pending(pending, config_name(config))
    known = {row["name"] for row in rows}
    unknown = sorted(set(values) - known)
    if unknown:
        raise ResultsError(f"{spec / 'values.csv'}: rows not in {config}: {', '.join(unknown)}")

    stamp = run_stamp(spec / "values.csv")
    body = []
    for row in rows:
        entries = values.get(row["name"], [])
        verdict = verdicts.get(row.get("about", row["name"]))
        status = verdict["Status"] if verdict else "no figure in this run"
        if row["name"] in open_rows:
            status += ", open in signoff/pending"
        if not entries or verdict is None:
            body.append([row["name"], limit_text(row), "not measured", "not measured", "", "not run", status])
            continue
        worst = f"{verdict['Worst']} {verdict['Unit']}".strip() + f" ({verdict['Where']})"
        origin = source(row, entries, run_dir)
        body.append([row["name"], limit_text(row), typical(entries), worst, origin, stamp,
                     source_status(status, origin)])
    return run_label(spec / "values.csv", command, commit), body


def results_table(config, run_dir, command, commit=None, pending=ROOT / "signoff" / "pending"):
    label, body = results_rows(config, run_dir, command, commit, pending)
    spec = project_path(Path(run_dir) / "spec")
    lines = [f".. generated by python3 -m ct.results from {spec}; edit the generator, not this file", "",
             f"Generated by ``python3 -m ct.results`` from the run {label}.", ""]
    lines += list_table(["Row", "Limit", "Typical", "Worst (where)", "Source", "Run", "Status"], body)
    return "\n".join(lines) + "\n"


README_START = "<!-- results: generated by python3 -m ct.results; edit the generator, not this block -->"
README_END = "<!-- end of results -->"


def readme_block(config, run_dir, command, commit=None, pending=ROOT / "signoff" / "pending"):
    label, body = results_rows(config, run_dir, command, commit, pending)
    lines = [README_START, "", f"From the run {label.replace('``', '`')}.", "",
             "| Row | Limit | Worst (where) | Source | Status |", "|---|---|---|---|---|"]
    lines += [f"| {cells[0]} | {cells[1]} | {cells[3]} | {cells[4]} | {cells[6]} |" for cells in body]
    return "\n".join(lines + ["", README_END])


def replace_block(text, block):
    start, end = text.find(README_START), text.find(README_END)
    if start < 0 or end < start:
        raise ResultsError("the README has no results block between its two markers")
    return text[:start] + block + text[end + len(README_END):]


def crossings_table(config, run_dir, log, command, corners, commit=None):
    rows = load_config(config)
    spec = Path(run_dir) / "spec"
    values = read_values(spec / "values.csv")
    verdicts = read_verdicts(spec / "table.md")
    figures = read_figures(log)
    label = run_label(spec / "values.csv", command, commit)

    body = []
    for row in rows:
        entries = {entry[0]: entry for entry in values.get(row["name"], [])}
        if not entries:
            continue
        verdict = verdicts.get(row.get("about", row["name"]))
        if verdict is None:
            raise ResultsError(f"{spec / 'table.md'}: no verdict for row {row['name']}")
        cells = [number(entries[corner][1]) if corner in entries else "no figure" for corner in corners]
        body.append([row["name"], limit_text(row)] + cells +
                    [f"{verdict['Status']}, worst at {verdict['Where']}"])
    if not body:
        raise ResultsError(f"{spec / 'values.csv'}: no row has a value at the crossings")

    lines = [f".. generated by python3 -m ct.results crossings from {project_path(spec)}; edit the generator, not this file",
             "", f"Generated by ``python3 -m ct.results crossings`` from the run {label}.", "",
             "Rows", "^^^^", ""]
    lines += list_table(["Row", "Limit"] + corners + ["Status over the crossings"], body)
    for bench in sorted(figures):
        printed = figures[bench]
        names = list(dict.fromkeys(name for corner in corners for name in printed.get(corner, {})))
        table = [[name] + [number(printed[corner][name]) if name in printed.get(corner, {}) else "no figure"
                           for corner in corners] for name in names]
        lines += ["", f"Bench {bench}", "^" * (len(bench) + 6), ""]
        lines += list_table(["Figure"] + corners, table)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ct.results")
    parser.add_argument("--config", default="signoff/channel.toml")
    parser.add_argument("--run", default="build/signoff/channel", help="the run's output folder")
    parser.add_argument("--command", default="signoff run signoff/channel.toml")
    parser.add_argument("--crossings", metavar="LOG", help="the signoff sim log of a crossings run")
    parser.add_argument("--corners", default="slow_cold,fast_hot,slow_low_rc,fast_high_rc")
    parser.add_argument("--commit", help="the commit that the run simulated, where it is known")
    parser.add_argument("--readme", help="also write the summary into this README's results block")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        if args.crossings:
            text = crossings_table(args.config, args.run, args.crossings, args.command, args.corners.split(","),
                                   args.commit)
        else:
            text = results_table(args.config, args.run, args.command, args.commit)
        if args.readme:
            readme = Path(args.readme)
            if not readme.is_file():
                raise ResultsError(f"{readme}: no such README")
            block = readme_block(args.config, args.run, args.command, args.commit)
            readme_text = replace_block(readme.read_text(), block)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    if args.readme:
        readme.write_text(readme_text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

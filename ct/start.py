"""The DLED diode's current at the start of each record against its settled value.

Decks write the file with ngspice's print redirection: a "settled" block from an op at the train's
mean, then a "record NAME" block after each tran with the same currents at t = 0. The diode's
current is the common gate's less what the mean sink, the shunt and its sense device take from iout, since the
drawn DLED core has no schematic device names.
"""
import math
from pathlib import Path

COMMON_GATE = "@m.xchannel.xcore.xconveyor.xmcg.msky130_fd_pr__pfet_01v8_lvt[id]"
SINK = "@m.xchannel.xcore.xmean.xms.msky130_fd_pr__nfet_01v8[id]"
SHUNT = "@m.xchannel.xcore.xmean.xmsh.msky130_fd_pr__nfet_01v8[id]"
SENSE = "@m.xchannel.xcore.xmean.xmsd.msky130_fd_pr__pfet_01v8_lvt[id]"
CURRENTS = (COMMON_GATE, SINK, SHUNT, SENSE)
SAVE = " ".join(CURRENTS)


class StartError(ValueError):
    pass


def control(name=None, path="start.txt"):
    """ngspice lines: the settled block (name None, before any tran) or a record's t = 0 block."""
    if name is None:
        return [f'echo "settled" > {path}', f"print {' '.join(CURRENTS)} >> {path}"]
    return [f'echo "record {name}" >> {path}', f"print {' '.join(c + '[0]' for c in CURRENTS)} >> {path}"]


def diode(values):
    return values[COMMON_GATE] - values[SINK] - values[SHUNT] - values[SENSE]


def read(path):
    """Settled diode current and each record's at t = 0, in A, in file order."""
    path = Path(path)
    if not path.is_file():
        raise StartError(f"{path}: no start file; the deck did not reach its op or its first record")
    blocks, current = [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words == ["settled"] or (len(words) == 2 and words[0] == "record"):
            current = (words[-1] if words[0] == "record" else None, {})
            blocks.append(current)
            continue
        if current is None or len(words) != 3 or words[1] != "=":
            raise StartError(f"{path}:{number}: garbled line {line.strip()!r}")
        name = words[0][:-3] if words[0].endswith("[0]") else words[0]
        if name not in CURRENTS or name in current[1]:
            raise StartError(f"{path}:{number}: unexpected or repeated current {words[0]}")
        try:
            value = float(words[2])
        except ValueError:
            raise StartError(f"{path}:{number}: garbled value {words[2]!r}") from None
        if not math.isfinite(value):
            raise StartError(f"{path}:{number}: value {words[2]} is not finite")
        current[1][name] = value

    if not blocks or blocks[0][0] is not None or any(name is None for name, _ in blocks[1:]):
        raise StartError(f"{path}: must hold one settled block first, then the records")
    if len(blocks) < 2:
        raise StartError(f"{path}: no record follows the settled block")
    for name, values in blocks:
        if len(values) != len(CURRENTS):
            raise StartError(f"{path}: block {name or 'settled'} lacks a current")
    settled = diode(blocks[0][1])
    if not settled > 0:
        raise StartError(f"{path}: the settled diode current is {settled:g} A, not positive")
    return settled, [(name, diode(values)) for name, values in blocks[1:]]


def worst_offset(settled, records):
    """Largest offset of a record's start from the settled current, in percent, with its sign."""
    if not records:
        raise StartError("no record to judge")
    offsets = [100 * (value / settled - 1) for _, value in records]
    return max(offsets, key=abs)


def figures(*paths):
    """start_ma, the settled current of the first file, and start_pct, the worst over every file."""
    worst, first = None, None
    for path in paths:
        settled, records = read(path)
        first = settled if first is None else first
        offset = worst_offset(settled, records)
        worst = offset if worst is None or abs(offset) > abs(worst) else worst
    if first is None:
        raise StartError("no start file named")
    return {"start_ma": first * 1e3, "start_pct": worst}

import numpy as np
import pytest

from ct import timing

VDD = 1.8


class Record(dict):
    scale = "time"


def record(levels, step=1e-9):
    time = np.arange(len(levels)) * step
    return Record({"time": time, timing.HIT: np.array(levels, dtype=float)})


def transfer_log(codes=range(64), skip=None):
    lines = ["Circuit: coast-tick timing bench, transfer"]
    for code in codes:
        lines.append(f"transfer {code}")
        if code != skip:
            lines.append(f"{timing.VO} = {0.7 - 0.0025 * code:.6e}")
        lines.append(f"{timing.VBL} = 6.857189e-01")
    return "\n".join(lines)


def test_hits_count_each_rising_edge():
    levels = [0, 0, VDD, VDD, 0, 0, VDD, 0]
    edges = timing.hits_of(record(levels), VDD)
    assert len(edges) == 2
    assert edges[0] == pytest.approx(1.7e-9, abs=1e-12)
    assert edges[1] == pytest.approx(5.7e-9, abs=1e-12)


def test_hit_high_from_the_start_counts_as_a_firing():
    levels = [VDD, VDD, 0, 0, VDD, 0]
    edges = timing.hits_of(record(levels), VDD)
    assert len(edges) == 2
    assert edges[0] == 0.0


def test_a_glitch_below_the_high_level_is_no_hit():
    levels = [0, 0, 0.6 * VDD, 0, 0]
    assert timing.hits_of(record(levels), VDD) == []


def test_transfer_is_read_in_code_order():
    vo, vbl = timing.parse_transfer(transfer_log())
    assert len(vo) == 64 and len(vbl) == 64
    assert vo[0] == pytest.approx(0.7)
    assert vo[63] == pytest.approx(0.7 - 0.0025 * 63)
    assert np.all(np.diff(vo) < 0)


def test_transfer_with_a_missing_code_fails():
    with pytest.raises(timing.BenchError):
        timing.parse_transfer(transfer_log(range(63)))


def test_transfer_with_a_missing_value_fails():
    with pytest.raises(timing.BenchError):
        timing.parse_transfer(transfer_log(skip=17))


def test_bench_without_the_signoff_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(timing.BenchError):
        timing.Bench()

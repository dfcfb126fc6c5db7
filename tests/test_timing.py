import shutil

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


def test_a_start_between_the_levels_is_no_firing():
    levels = [0.5 * VDD, 0, 0, VDD, 0]
    edges = timing.hits_of(record(levels), VDD)
    assert edges == [pytest.approx(2.7e-9, abs=1e-12)]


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


# the whole bench on written records

class CannedBench(timing.Bench):
    # the case folder's records stand in for each ngspice run

    def __init__(self, case):
        super().__init__()
        self.case = case
        self.codes = {}

    def simulate(self, path):
        if path.stem == "transfer":
            shutil.copy(self.case / "transfer.log", self.folder / "transfer.log")
            return
        self.codes[path.stem] = path.read_text()
        for source in (self.case / f"{path.stem}.txt", self.case / f"start_{path.stem}.txt"):
            if source.exists():
                shutil.copy(source, self.folder / source.name)


@pytest.fixture
def bench(monkeypatch, tmp_path, cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return CannedBench(cases / "timing")


def test_photoelectron_takes_the_positive_lobe(bench):
    assert bench.photoelectron(2) == pytest.approx(2.0, rel=1e-9)


def test_trip_is_the_first_rising_edge(bench):
    assert bench.trip() == pytest.approx(3.0, rel=1e-9)


def test_timing_figures(bench):
    result = timing.timing(bench, 2, "mip", 1)
    # the dark run is made at the code that the operating points alone give
    assert ".param dly=2 en=1 thr=54\n" in bench.codes["dark"]
    assert ".param dly=2 en=1 thr=51\n" in bench.codes["mip"]
    assert result["code"] == 51
    assert result["pe_mv"] == pytest.approx(2.0, rel=1e-9)
    assert result["thr_pe"] == pytest.approx(60.85, rel=1e-9)
    assert result["baseline_mv"] == pytest.approx(-121.7, rel=1e-9)
    assert result["trip_pe"] == pytest.approx(62.35, rel=1e-9)
    assert result["hits"] == 3
    assert result["toa_ns"] == pytest.approx(2.5, rel=1e-9)
    assert "toa1_ns" not in result
    # settled 0.6 mA; the dark record starts 12 uA under it, the others above
    assert result["start_ma"] == pytest.approx(0.6)
    assert result["start_pct"] == pytest.approx(-2.0)
    # 2 mV of dark spread over the MIP's 0.1 V/ns at vbl plus the 3 mV trip point
    assert result["jitter_ps"] == pytest.approx(20.0, rel=1e-6)


def test_timing_figures_of_two_mips(bench):
    result = timing.timing(bench, 0, "twomip", 2)
    assert "xtrain cathode cell ct_train_twomip\n" in bench.codes["mip"]
    assert result["toa1_ns"] == pytest.approx(3.0, rel=1e-9)
    assert result["toa2_ns"] == pytest.approx(2.5, rel=1e-9)
    assert "toa_ns" not in result


def test_offset_figures(bench):
    result = timing.offset(bench, 2)
    assert result == pytest.approx({"pe_mv": 2.0, "trip_mv": 3.0, "trip_pe": 1.5, "start_ma": 0.6,
                                    "start_pct": 1.0}, rel=1e-9)


def test_main_prints_the_figures(monkeypatch, bench, capsys):
    monkeypatch.setattr(timing, "Bench", lambda: bench)
    assert timing.main(["--offset"]) == 0
    assert capsys.readouterr().out == "pe_mv = 2\ntrip_mv = 3\ntrip_pe = 1.5\nstart_ma = 0.6\nstart_pct = 1\n"


def test_main_fails_on_a_garbled_transfer(monkeypatch, bench, tmp_path, capsys):
    case = tmp_path / "case"
    shutil.copytree(bench.case, case)
    log = (case / "transfer.log").read_text().replace("transfer 17\n", "transfer 1 7\n")
    (case / "transfer.log").write_text(log.replace(f"{timing.VO} = 6.625000e-01", f"{timing.VO} = 6.6250e-0l"))
    bench.case = case
    monkeypatch.setattr(timing, "Bench", lambda: bench)
    assert timing.main([]) == 1
    assert "garbled" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["mip.txt", "start_dark.txt"])
def test_main_fails_without_a_record_or_its_start(monkeypatch, bench, tmp_path, capsys, name):
    case = tmp_path / "case"
    shutil.copytree(bench.case, case)
    (case / name).unlink()
    bench.case = case
    monkeypatch.setattr(timing, "Bench", lambda: bench)
    assert timing.main([]) == 1
    assert name in capsys.readouterr().err


@pytest.mark.parametrize("line", ["transfer x", f"{timing.VO} = abc", f"{timing.VBL} = nan"])
def test_garbled_transfer_line_fails(line):
    log = transfer_log().replace("transfer 5", f"transfer 5\n{line}", 1)
    with pytest.raises(timing.BenchError):
        timing.parse_transfer(log)


def test_dark_jitter_is_spread_over_slope():
    assert timing.dark_jitter(2e-3, 1e8) == pytest.approx(20e-12, rel=1e-12)
    assert timing.dark_jitter(1e-3, 4e8) == pytest.approx(2.5e-12, rel=1e-12)


@pytest.mark.parametrize("spread, slope", [(2e-3, 0.0), (2e-3, -1e8), (float("nan"), 1e8),
                                           (2e-3, float("inf")), (-1e-3, 1e8)])
def test_dark_jitter_refuses_a_bad_slope_or_spread(spread, slope):
    with pytest.raises(timing.BenchError):
        timing.dark_jitter(spread, slope)


def test_slow_dark_plays_the_start_of_life_trains(monkeypatch, bench, capsys):
    monkeypatch.setattr(timing, "Bench", lambda: bench)
    assert timing.main(["--dark", "slow"]) == 0
    assert "xtrain cathode cell ct_train_dark_slow\n" in bench.codes["dark"]
    assert "xtrain cathode cell ct_train_mip_slow\n" in bench.codes["mip"]
    assert "xtrain cathode cell ct_train_single_slow\n" in bench.codes["single"]
    assert "hits = 3\n" in capsys.readouterr().out

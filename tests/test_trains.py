import json
import math
import subprocess
import sys

import numpy as np
import pytest

from ct import trains
from ct.trains import TrainError

MEAN_DARK = 1.32e-3
# gain 1.5e5 times the elementary charge
CELL_CHARGE_FC = 1.5e5 * 1.602176634e-4
FC = 1e15
NAMES = ["dark", "mip", "twomip", "single", "dark_short", "dark_slow", "mip_slow", "single_slow"]


@pytest.fixture(scope="module")
def built():
    return {train.name: train for train in trains.all_trains()}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("trains")
    trains.write_all(outdir)
    return outdir


def pwl_charge(times, values, level):
    return np.sum((values[1:] + values[:-1] - 2 * level) * np.diff(times)) / 2


# single cell

def test_bin_charges_of_one_cell_at_a_bin_edge():
    charge = trains.bin_cells([200e-12], 1e-9) * trains.BIN * FC
    k = np.arange(9)
    expected = CELL_CHARGE_FC * (np.exp(-k * 20 / 15.6) - np.exp(-(k + 1) * 20 / 15.6))
    assert np.all(charge[:10] == 0)
    assert charge[10:19] == pytest.approx(expected, rel=1e-3)
    assert charge.sum() == pytest.approx(trains.CELL_CHARGE * FC, rel=1e-12)


def test_bin_charges_of_one_cell_inside_a_bin():
    charge = trains.bin_cells([205e-12], 1e-9) * trains.BIN * FC
    assert np.all(charge[:10] == 0)
    assert charge[10] == pytest.approx(CELL_CHARGE_FC * (1 - math.exp(-15 / 15.6)), rel=1e-3)
    assert charge.sum() == pytest.approx(trains.CELL_CHARGE * FC, rel=1e-12)


def test_single_train_file(written, built):
    times, values = trains.read_train(written / "single.spice")
    level = built["dark"].start_current
    assert values[0] == pytest.approx(level, abs=0.05e-6)
    assert values[-1] == pytest.approx(level, abs=0.05e-6)
    assert times[-1] * 1e9 == pytest.approx(39.99)
    assert pwl_charge(times, values, values[0]) * FC == pytest.approx(24.0, rel=0.01)
    assert pwl_charge(times, values, values[0]) * FC == pytest.approx(CELL_CHARGE_FC, rel=1e-3)

    # nothing before the 10.00 ns bin, 72 % of the charge in it
    first = np.searchsorted(times, 10.005e-9)
    assert times[first] * 1e9 == pytest.approx(10.01)
    assert np.all(values[:first] == values[0])
    assert (values[first] - values[0]) * 20e-12 * FC == pytest.approx(
        CELL_CHARGE_FC * (1 - math.exp(-20 / 15.6)), rel=1e-3)


# dark stream

def test_dark_mean_current(built, written):
    dark = built["dark"]
    assert dark.mean_current == pytest.approx(MEAN_DARK, rel=0.02)
    times, values = trains.read_train(written / "dark.spice")
    mean = pwl_charge(times, values, 0.0) / (times[-1] - times[0])
    assert mean == pytest.approx(MEAN_DARK, rel=0.02)
    assert mean == pytest.approx(dark.mean_current, rel=2e-3)


def test_dark_charge_is_its_cells(built):
    dark = built["dark"]
    charge = dark.current.sum() * trains.BIN
    # the last cells lose the part of their exponential that falls past the end of the record
    left = 1 - np.exp(-(trains.DARK_DURATION - dark.arrivals) / (15.6e-12))
    assert charge * FC == pytest.approx(trains.CELL_CHARGE * FC * left.sum(), rel=1e-8)
    assert charge * FC == pytest.approx(dark.cells * CELL_CHARGE_FC, rel=2e-3)


def test_dark_rate(built):
    dark = built["dark"]
    expected = trains.DARK_RATE * trains.DARK_DURATION
    assert abs(dark.cells - expected) < 4 * math.sqrt(expected)
    assert len(dark.current) == 12500


def test_dark_short_is_the_start_of_dark(built):
    short = built["dark_short"]
    assert len(short.current) == 3000
    assert np.array_equal(short.current, built["dark"].current[:3000])
    assert short.start_current == built["dark"].start_current


def test_every_train_starts_at_its_dark_mean(written, built):
    for name in NAMES:
        level = built["dark_slow" if name.endswith("_slow") else "dark"].mean_current
        times, values = trains.read_train(written / f"{name}.spice")
        assert times[0] == 0.0
        assert values[0] == pytest.approx(level, abs=0.05e-6)
        if not name.startswith("single"):
            assert times[1] * 1e12 == pytest.approx(10.0)


# mips

def extra_cells(train, dark):
    return np.setdiff1d(train.arrivals, dark.arrivals)


def test_mip_has_6000_cells(built):
    dark, mip = built["dark"], built["mip"]
    cells = extra_cells(mip, dark)
    assert len(cells) == 6000
    assert cells.min() >= 150e-9
    assert np.mean(cells - 150e-9) * 1e9 == pytest.approx(40.0, abs=4 * 40.0 / math.sqrt(6000))

    inside = np.count_nonzero(cells < 250e-9)
    assert mip.mip_cells_in_record == inside
    assert mip.cells == dark.cells + inside
    expected = 6000 * (1 - math.exp(-100 / 40))
    assert abs(inside - expected) < 4 * math.sqrt(expected * math.exp(-100 / 40))


def test_mip_charge(built):
    dark, mip = built["dark"], built["mip"]
    added = (mip.current - dark.current).sum() * trains.BIN
    assert added * FC == pytest.approx(mip.mip_cells_in_record * CELL_CHARGE_FC, rel=2e-3)
    assert np.array_equal(mip.current[:7500], dark.current[:7500])


def test_twomip_has_two_independent_mips(built):
    dark, mip, twomip = built["dark"], built["mip"], built["twomip"]
    cells = extra_cells(twomip, dark)
    assert len(cells) == 12000
    assert cells.min() >= 50e-9
    assert twomip.mip_starts == (50e-9, 150e-9)
    assert np.array_equal(twomip.current[:2500], dark.current[:2500])
    assert not np.isin(extra_cells(mip, dark), cells).any()


# reproducibility

def test_same_seed_gives_same_trains(tmp_path, written):
    trains.write_all(tmp_path)
    for name in NAMES:
        assert (tmp_path / f"{name}.txt").read_bytes() == (written / f"{name}.txt").read_bytes()


def mip_cells_expected(starts):
    return sum(trains.MIP_CELLS * (1 - math.exp(-(trains.DARK_DURATION - start) / trains.MIP_DECAY))
               for start in starts)


@pytest.mark.parametrize("name, duration, mip_starts", [
    ("dark", trains.DARK_DURATION, ()),
    ("dark_short", trains.SHORT_DURATION, ()),
    ("mip", trains.DARK_DURATION, (trains.MIP_START,)),
    ("twomip", trains.DARK_DURATION, trains.TWOMIP_STARTS),
])
def test_trains_follow_the_constants(built, name, duration, mip_starts):
    train = built[name]
    dark_cells = trains.DARK_RATE * duration
    mip_cells = mip_cells_expected(mip_starts)
    sigma = math.sqrt(dark_cells + sum(trains.MIP_CELLS * math.exp(-(trains.DARK_DURATION - start) / trains.MIP_DECAY)
                                       for start in mip_starts))
    assert train.duration == pytest.approx(duration, rel=1e-12)
    assert abs(train.cells - dark_cells - mip_cells) < 4 * sigma
    assert train.mip_starts == tuple(mip_starts)
    assert train.mean_current == pytest.approx(train.cells * trains.CELL_CHARGE / duration, rel=2e-3)
    assert train.mean_current == pytest.approx((dark_cells + mip_cells) * trains.CELL_CHARGE / duration,
                                               rel=4 * sigma / (dark_cells + mip_cells))


def test_single_train_follows_the_constants(built):
    single = built["single"]
    assert single.cells == 1
    assert single.arrivals.tolist() == [trains.SINGLE_TIME]
    assert single.mean_current == pytest.approx(
        built["dark"].mean_current + trains.CELL_CHARGE / trains.SINGLE_DURATION, rel=1e-9)


def test_command_writes_files_and_table(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ct.trains", str(tmp_path)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    table = json.loads((tmp_path / "trains.json").read_text())
    rows = table["trains"]
    assert sorted(rows) == sorted(NAMES)
    assert rows["dark"]["seed"] == trains.DARK_SEED
    assert rows["mip"]["seed"] == trains.DARK_SEED
    assert rows["mip"]["mip_seed"] == trains.MIP_SEED
    assert rows["mip"]["mip_starts_ns"] == [150.0]
    assert rows["twomip"]["mip_starts_ns"] == [50.0, 150.0]
    assert rows["single"]["duration_ns"] == 40.0
    assert rows["dark_short"]["duration_ns"] == 60.0
    assert rows["dark"]["mean_current_ma"] == pytest.approx(1.32, rel=0.02)
    for name in NAMES:
        text = (tmp_path / f"{name}.spice").read_text()
        assert text.startswith(f".subckt ct_train_{name} cathode cell\n")
        assert text.rstrip().endswith(f".ends ct_train_{name}")


def test_command_without_outdir_fails():
    done = subprocess.run([sys.executable, "-m", "ct.trains"], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
    assert "usage" in done.stderr


# parse back

def test_train_parses_back(built, written):
    dark = built["dark"]
    times, values = trains.read_train(written / "dark.spice")
    assert len(times) == 12501
    assert times[1:] * 1e12 == pytest.approx(dark.times() * 1e12, abs=1e-3)
    assert values[1:] == pytest.approx(dark.current, abs=0.05e-6 + 1e-12)


def test_garbled_train_fails(cases):
    with pytest.raises(TrainError, match="not a SPICE number"):
        trains.read_train(cases / "train_garbled.spice")
    with pytest.raises(TrainError, match="time-value pair"):
        trains.read_train(cases / "train_odd.spice")
    with pytest.raises(TrainError, match="transconductor"):
        trains.read_train(cases / "train_no_gain.spice")
    with pytest.raises(TrainError, match="no such"):
        trains.read_train(cases / "train_absent.spice")


def test_bad_train_input_fails():
    with pytest.raises(TrainError):
        trains.bin_cells([1e-9], 1.01e-9)
    with pytest.raises(TrainError):
        trains.bin_cells([-1e-12], 1e-9)


def test_train_without_its_waveform_file_fails(tmp_path):
    (tmp_path / "lost.spice").write_text(
        '.subckt ct_train_lost cathode cell\n'
        'atrain %vd([drive 0]) ct_train_lost_wave\n'
        '.model ct_train_lost_wave filesource (file="lost.txt" amploffset=[0] amplscale=[1]\n'
        '+ timeoffset=0 timescale=1 timerelative=false amplstep=false)\n'
        'gtrain cathode cell drive 0 1m\n.ends ct_train_lost\n')
    with pytest.raises(TrainError, match="no such waveform file"):
        trains.read_train(tmp_path / "lost.spice")


def test_slow_trains_carry_the_mip_in_few_dark_counts():
    dark, mip, single = trains.slow_trains()
    # 10 MHz over 250 ns is 2.5 cells on average
    assert dark.cells < 10
    assert dark.start_current == pytest.approx(dark.mean_current)
    assert mip.start_current == dark.start_current == single.start_current
    assert mip.mip_starts == (trains.MIP_START,)
    assert mip.cells - dark.cells == mip.mip_cells_in_record

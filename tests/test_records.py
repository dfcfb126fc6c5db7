import numpy as np
import pytest

from ct import records

STARTS = [50e-9, 150e-9, 250e-9, 350e-9, 450e-9]
PARAMETERS = {"r_t": 2500.0, "i_lsb": 1e-6}
LEVEL = {"baseline_mv": -40.5, "pe_mv": 1.0}


def test_score_of_a_clean_record():
    edges = [start + 3e-9 for start in STARTS]
    detected, times, extra = records.score_train(edges, STARTS)
    assert (detected, extra) == (5, 0)
    assert times == pytest.approx([3e-9] * 5)


def test_score_counts_late_double_and_missed_firings():
    edges = [53e-9, 160e-9, 253e-9, 254e-9, 451e-9, 20e-9]
    detected, times, extra = records.score_train(edges, STARTS)
    assert detected == 3
    assert times == pytest.approx([3e-9, 3e-9, 1e-9])
    assert extra == 3


def test_score_does_not_give_one_firing_to_two_mips():
    detected, _, extra = records.score_train([52e-9], [50e-9, 51e-9])
    assert (detected, extra) == (1, 0)


def test_threshold_of_a_code_in_both_directions():
    # 2.5 mV a code against 1 mV a p.e.
    assert records.threshold_pe(PARAMETERS, LEVEL, 32) == pytest.approx(40.5)
    assert records.threshold_pe(PARAMETERS, LEVEL, 40) == pytest.approx(60.5)
    assert records.threshold_pe(PARAMETERS, LEVEL, 24) == pytest.approx(20.5)


def test_code_for_a_level_is_the_lowest_reaching_it():
    assert records.code_for(PARAMETERS, LEVEL, 60) == 40
    assert records.code_for(PARAMETERS, LEVEL, 41) == 33
    assert records.threshold_pe(PARAMETERS, LEVEL, records.code_for(PARAMETERS, LEVEL, 0)) >= 0


def test_code_for_an_unreachable_level_fails():
    with pytest.raises(records.model.ModelError):
        records.code_for(PARAMETERS, LEVEL, 500)


def test_written_train_carries_the_mips(tmp_path):
    dark = records.write_train(tmp_path, "dark", 9001, 600e-9)
    five = records.write_train(tmp_path, "five", 9001, 600e-9, STARTS, 9002)
    extra = np.trapezoid(*records.trains.read_train(five)[::-1]) - np.trapezoid(
        *records.trains.read_train(dark)[::-1])
    # the first four MIPs lie inside the record with all but a few percent of their charge
    charge = records.trains.MIP_CELLS * records.trains.CELL_CHARGE
    assert 4 * charge < extra < 5 * charge

import pytest

from ct import start

CASES = "start"


def test_read_gives_the_diode_current(cases):
    settled, records = start.read(cases / CASES / "two_records.txt")
    assert settled == pytest.approx(0.6e-3)
    assert [name for name, _ in records] == ["on", "off"]
    assert [value for _, value in records] == pytest.approx([0.57e-3, 0.605e-3])


@pytest.mark.parametrize("name", ["two_records.txt", "reversed.txt"])
def test_worst_offset_in_either_order(cases, name):
    figures = start.figures(cases / CASES / name)
    assert figures["start_ma"] == pytest.approx(0.6)
    assert figures["start_pct"] == pytest.approx(-5.0)


def test_worst_offset_keeps_the_sign_of_the_largest():
    assert start.worst_offset(1.0, [("a", 1.02), ("b", 0.97)]) == pytest.approx(-3.0)
    assert start.worst_offset(1.0, [("a", 0.97), ("b", 1.04)]) == pytest.approx(4.0)


def test_worst_over_several_files(cases):
    figures = start.figures(cases / CASES / "two_records.txt", cases / CASES / "reversed.txt")
    assert figures["start_pct"] == pytest.approx(-5.0)


@pytest.mark.parametrize("name", ["no_record.txt", "failed_op.txt", "garbled.txt", "missing.txt"])
def test_a_start_file_that_cannot_be_judged_fails(cases, name):
    with pytest.raises(start.StartError):
        start.figures(cases / CASES / name)


def test_no_file_fails():
    with pytest.raises(start.StartError):
        start.figures()


def test_control_lines_write_the_blocks():
    settled = start.control()
    record = start.control("dark", "start_dark.txt")
    assert settled[0] == 'echo "settled" > start.txt'
    assert record[0] == 'echo "record dark" >> start_dark.txt'
    assert record[1].count("[id][0]") == 4

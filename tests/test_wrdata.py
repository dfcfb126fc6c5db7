import math

import numpy as np
import pytest

from ct import wrdata
from ct.wrdata import WrdataError

# the fixtures come from wrdata_rc.cir: 1 kOhm into 1 nF, driven by a 1 V step or 1 V AC
RC = 1e3 * 1e-9


def test_transient_columns(cases):
    table = wrdata.read(cases / "wrdata_tran.txt")
    assert list(table) == ["time", "v(xdut.vo)", "i(vin)"]
    assert table.scale == "time"

    t = table["time"]
    vo = table["v(xdut.vo)"]
    assert not np.iscomplexobj(vo)
    assert len(t) == len(vo) == 79
    late = t > 0.5e-6
    assert vo[late] == pytest.approx(1 - np.exp(-t[late] / RC), abs=2e-3)

    # the source delivers current, so its branch current is negative
    assert table["i(vin)"][late] == pytest.approx(-(1 - vo[late]) / 1e3, abs=1e-8)


def test_ac_columns_are_complex(cases):
    table = wrdata.read(cases / "wrdata_ac.txt")
    assert list(table) == ["frequency", "v(xdut.vo)", "db(v(xdut.vo))"]
    freq = table["frequency"]
    vo = table["v(xdut.vo)"]
    assert np.iscomplexobj(vo)
    expected = 1 / (1 + 2j * math.pi * freq * RC)
    assert vo == pytest.approx(expected, abs=1e-6)
    assert np.angle(vo[freq > 1e6]) == pytest.approx(np.angle(expected[freq > 1e6]), abs=1e-6)

    db = table["db(v(xdut.vo))"]
    assert not np.iscomplexobj(db)
    assert db == pytest.approx(20 * np.log10(np.abs(expected)), abs=1e-4)


def test_lookup_ignores_case(cases):
    table = wrdata.read(cases / "wrdata_tran.txt", need=["V(XDUT.VO)"])
    assert table["V(xdut.VO)"] is table["v(xdut.vo)"]


def test_missing_column_fails(cases):
    table = wrdata.read(cases / "wrdata_tran.txt")
    with pytest.raises(WrdataError, match="v\\(vo\\)"):
        table["v(vo)"]
    with pytest.raises(WrdataError, match="v\\(vo\\)"):
        wrdata.read(cases / "wrdata_tran.txt", need=["v(xdut.vo)", "v(vo)"])


def test_missing_file_fails(cases):
    with pytest.raises(WrdataError, match="no such file"):
        wrdata.read(cases / "wrdata_absent.txt")


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt", "empty"),
    ("wrdata_header_only.txt", "no data rows"),
    ("wrdata_no_header.txt", "wr_vecnames"),
    ("wrdata_short_row.txt", ":4: 2 values"),
    ("wrdata_garbled.txt", ":4: not a number"),
    ("wrdata_nan.txt", ":3: value that is not finite"),
    ("wrdata_two_scales.txt", "wr_singlescale"),
])
def test_garbled_file_fails(cases, name, message):
    with pytest.raises(WrdataError, match=message):
        wrdata.read(cases / name)


def test_repeated_scale_is_dropped(cases):
    table = wrdata.read(cases / "wrdata_noise.txt", repeated_scale=True)
    assert table.scale == "frequency"
    assert list(table["frequency"]) == [1e6, 1e7, 1e8, 1e9]
    assert table["inoise_spectrum"][0] == pytest.approx(1e-18, rel=1e-9)


def test_repeated_scale_needs_the_flag(cases):
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(cases / "wrdata_noise.txt")


def test_repeated_scale_flag_on_a_plain_file_fails(cases):
    with pytest.raises(wrdata.WrdataError, match="not repeated"):
        wrdata.read(cases / "wrdata_tran.txt", repeated_scale=True)

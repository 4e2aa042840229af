from pathlib import Path

import numpy as np
import pytest

from measure.waveform import WaveformError, crosses, crossings, read_wrdata, value_at, vector, window

CASES = Path(__file__).parent / "cases"


def test_reads_vectors_by_lower_case_name():
    waves = read_wrdata(CASES / "wrdata_small.dat")
    assert sorted(waves) == ["i(vdd)", "time", "v(out)", "vdd#branch"]
    assert waves["time"].tolist() == [0.0, 1e-9, 2e-9, 3e-9]
    assert waves["v(out)"].tolist() == [1.2, 1.1, 0.9, 1.0]
    assert vector(waves, "V(OUT)") is waves["v(out)"]
    assert vector(waves, "i(vsupply)", "vdd#branch")[0] == 2e-6


def test_missing_vector_is_named():
    waves = read_wrdata(CASES / "wrdata_small.dat")
    with pytest.raises(WaveformError, match="v\\(clk\\)"):
        vector(waves, "v(clk)")


def test_missing_file():
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(CASES / "absent.dat")


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.dat", "empty file"),
    ("wrdata_header_only.dat", "0 data rows"),
    ("wrdata_no_names.dat", "not vector names"),
    ("wrdata_two_scales.dat", "more than once"),
    ("wrdata_short_row.dat", ":3: 2 values under 3 names"),
    ("wrdata_not_number.dat", ":3: '1.1000000x0000e\\+00' under v\\(out\\)"),
    ("wrdata_nan.dat", ":3: v\\(out\\) is nan"),
    ("wrdata_time_back.dat", ":4: time 1e-09 does not increase"),
    ("wrdata_time_repeated.dat", ":4: time 1.9e-05 does not increase"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_repeated_name_fails(tmp_path):
    path = tmp_path / "repeated.dat"
    path.write_text(" time v(a) V(A)\n 0 1 1\n 1e-9 1 1\n")
    with pytest.raises(WaveformError, match="repeated: v\\(a\\)"):
        read_wrdata(path)


def test_crossings_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.2, 1.2, 0.0, 0.3])
    assert crossings(time, values, 0.6, 1).tolist() == [0.5]
    assert crossings(time, values, 0.6, -1).tolist() == [2.5]
    assert crossings(time, values, 0.6, 0).tolist() == [0.5, 2.5]


def test_window_interpolates_both_ends():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 3.0])
    inside_time, inside = window(time, values, 0.5, 1.5)
    assert inside_time.tolist() == [0.5, 1.0, 1.5]
    assert inside.tolist() == [0.5, 1.0, 2.0]
    assert value_at(time, values, 1.75) == 2.5


def test_crosses_only_inside_the_window():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.2, 1.2])
    assert crosses(time, values, 0.6, 1.0, 2.0)
    assert not crosses(time, values, 0.6, 1.6, 3.0)
    assert not crosses(time, values, 0.6, 0.0, 1.4)


@pytest.mark.parametrize("start, stop", [(1.0, 1.0), (1.5, 0.5), (-0.1, 1.0), (1.0, 2.1)])
def test_bad_window_fails(start, stop):
    with pytest.raises(ValueError):
        window([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], start, stop)

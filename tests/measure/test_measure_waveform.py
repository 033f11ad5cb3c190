import numpy as np
import pytest

from measure.waveform import MeasureError, average, log_values, read

GOOD = """ frequency       frequency       v(out)          i(vdd)
 1.00000000e+06  0.00000000e+00  2.50000000e-01 -1.80000000e-03
 2.00000000e+06  0.00000000e+00 -7.50000000e-01 -1.70000000e-03
"""


def test_read_real_and_complex_columns(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(GOOD.replace(" 0.00000000e+00  2.5", " 3.00000000e+00  2.5"))
    table = read(path, ("frequency", "v(out)"), min_rows=2)
    assert list(table) == ["frequency", "v(out)", "i(vdd)"]
    np.testing.assert_array_equal(table["frequency"], [1e6 + 3j, 2e6])
    np.testing.assert_array_equal(table["i(vdd)"], [-1.8e-3, -1.7e-3])


@pytest.mark.parametrize(
    "text, fault",
    [
        ("", "file empty"),
        ("\n  \n", "file empty"),
        (" 1.0 2.0\n 3.0 4.0\n", "header line of vector names missing"),
        (GOOD.replace("2.50000000e-01", "2.5O000000e-01"), "non-numeric cell '2.5O000000e-01' at line 2"),
        (GOOD.replace("-7.50000000e-01 ", ""), "ragged row at line 3: 3 cells, header has 4"),
        (GOOD.replace("2.50000000e-01", "nan"), "non-finite cell at line 2"),
        (GOOD.splitlines()[0] + "\n", "too few rows: 0"),
        (GOOD.replace("i(vdd)", "frequency"), "column 'frequency' appears twice apart"),
    ],
)
def test_read_refuses_garbled_files(tmp_path, text, fault):
    path = tmp_path / "table.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match="table.dat") as raised:
        read(path)
    assert fault in str(raised.value)


def test_read_refuses_missing_file_column_and_short_table(tmp_path):
    with pytest.raises(MeasureError, match=r"absent\.dat: file missing"):
        read(tmp_path / "absent.dat")
    path = tmp_path / "table.dat"
    path.write_text(GOOD)
    with pytest.raises(MeasureError, match=r"table\.dat: column v\(rf_p\) absent"):
        read(path, ("frequency", "v(rf_p)"))
    with pytest.raises(MeasureError, match="too few rows: 2, need at least 3"):
        read(path, min_rows=3)


LOG = """Circuit: downmix
No. of Data Rows : 1
gain_load_915 = 2.500000e+00
zl_10       =  3.00000e+02 at= 1.0e+07
"""


def test_log_values(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    assert log_values(path, ["gain_load_915", "zl_10"]) == {"gain_load_915": 2.5, "zl_10": 300.0}


@pytest.mark.parametrize(
    "text, fault",
    [
        (LOG, "asf_10 appears 0 times"),
        (LOG + "asf_10 = 1.0\nasf_10 = 1.1\n", "asf_10 appears 2 times"),
        (LOG + "asf_10 = \n", "asf_10 has no finite number"),
        (LOG + "asf_10 = 8.0e-", "asf_10 has no finite number: '8.0e-'"),
        (LOG + "asf_10 = nan\n", "asf_10 has no finite number"),
        (LOG + "asf_10 = failed\n", "asf_10 has no finite number"),
    ],
)
def test_log_values_refuses_missing_and_truncated_scalars(tmp_path, text, fault):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(MeasureError, match="run.log") as raised:
        log_values(path, ["gain_load_915", "asf_10"])
    assert fault in str(raised.value)


def test_log_values_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="file missing"):
        log_values(tmp_path / "run.log", ["zl_10"])


def test_average_on_uneven_samples_with_window_inside():
    time = np.array([0.0, 1.0, 1.5, 4.0, 5.0])
    ramp = 2 * time + 1
    assert average(time, ramp, 0.5, 4.5) == pytest.approx(6.0, rel=1e-12)
    with pytest.raises(MeasureError, match="samples span 0 to 5 s"):
        average(time, ramp, 0.5, 5.5)
    with pytest.raises(MeasureError, match="rising order"):
        average(time[::-1], ramp, 0.5, 4.5)

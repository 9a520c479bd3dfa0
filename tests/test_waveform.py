import numpy as np
import pytest

from lullground.waveform import WaveformError, parse_measures, read_measures, read_wrdata

WRDATA = """ time            v(pad)          v(out)          i(vvdd)
 0.00000000e+00  0.00000000e+00  1.20000000e+00 -1.00000000e-03
 5.00000000e-12  1.00000000e-02  1.19000000e+00 -2.00000000e-03
 1.00000000e-11 -2.50000000e-02  1.18000000e+00 -1.50000000e-03
"""

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 68
tcross              =  1.235460e-09
vmax                =  9.178843e-01 at=  3.070000e-09
tdelay              =  7.354597e-10 targ=  1.235460e-09 trig=  5.000000e-10
charge              =  -2.32618e-13 from=  1.00000e-09 to=  4.00000e-09
Error: measure  bad  when(WHEN) : out of interval
 meas tran bad when v(b)=5 rise=1 failed!
vmax = 9.178843e-01
Total analysis time (seconds) = 0.000667646
Stack = 0 bytes.
"""


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    data = read_wrdata(write(tmp_path, WRDATA), ["v(pad)", "i(vvdd)"])
    assert list(data) == ["time", "v(pad)", "v(out)", "i(vvdd)"]
    assert np.array_equal(data["time"], [0.0, 5e-12, 1e-11])
    assert np.array_equal(data["v(pad)"], [0.0, 0.01, -0.025])
    assert np.array_equal(data["v(out)"], [1.2, 1.19, 1.18])
    assert np.array_equal(data["i(vvdd)"], [-1e-3, -2e-3, -1.5e-3])


def test_trailing_blank_lines_are_ignored(tmp_path):
    data = read_wrdata(write(tmp_path, WRDATA + "\n\n"))
    assert len(data["time"]) == 3


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("  \n\n", "empty"),
    (WRDATA.splitlines()[0] + "\n", "no data"),
    ("\n".join(WRDATA.splitlines()[1:]) + "\n", "header"),
    (WRDATA + " 1.50000000e-11  1.0e-02  1.17e+00\n", "3 columns"),
    (WRDATA + " 1.50000000e-11  1.0e-02  1.17e+00 -1e-3 4.0\n", "5 columns"),
    (WRDATA.replace("1.19000000e+00", "1.19000000e+0x"), "not a number"),
    (WRDATA.replace("1.19000000e+00", "nan"), "not a finite"),
    (WRDATA.replace("1.00000000e-11", "5.00000000e-12"), "does not increase"),
    (WRDATA.replace("1.00000000e-11", "4.00000000e-12"), "does not increase"),
    (WRDATA.replace("v(out)", "v(pad)"), "repeated"),
])
def test_garbled_wrdata_raises(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(write(tmp_path, text))


def test_missing_vector_raises(tmp_path):
    with pytest.raises(WaveformError, match="v\\(clk\\)"):
        read_wrdata(write(tmp_path, WRDATA), ["v(pad)", "v(clk)"])


def test_parse_measures():
    figures = parse_measures(LOG, ["tcross", "vmax", "tdelay", "charge"])
    assert figures == {
        "tcross": 1.235460e-09,
        "vmax": 9.178843e-01,
        "tdelay": 7.354597e-10,
        "charge": -2.32618e-13,
    }


def test_failed_measure_raises():
    with pytest.raises(WaveformError, match="bad"):
        parse_measures(LOG, ["tcross", "bad"])


def test_garbled_measure_raises():
    with pytest.raises(WaveformError, match="not a number"):
        parse_measures("height = 1.2e-3x\n")
    with pytest.raises(WaveformError, match="not a finite"):
        parse_measures("height = nan\n")


def test_conflicting_measure_raises():
    with pytest.raises(WaveformError, match="twice"):
        parse_measures("height = 1e-3\nheight = 2e-3\n")


def test_read_measures(tmp_path):
    assert read_measures(write(tmp_path, LOG, "run.log"), ["vmax"])["vmax"] == 9.178843e-01
    with pytest.raises(WaveformError, match="empty"):
        read_measures(write(tmp_path, "", "empty.log"))
    with pytest.raises(WaveformError, match="no such file"):
        read_measures(tmp_path / "absent.log")

from pathlib import Path

import numpy as np
import pytest

from kosrin.waves import read_wrdata, resample

CASE = Path(__file__).parent / "cases" / "wrdata_rc.txt"


def case_lines():
    return CASE.read_text().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# ngspice output
def test_reads_every_column():
    waves = read_wrdata(CASE)

    assert list(waves) == ["time", "v(xdut.t1p)", "v(out)", "i(vin)"]
    assert waves["time"].size == 71
    assert waves["time"][-1] == pytest.approx(8.0e-10, rel=1e-12)
    assert waves["v(out)"][-1] == pytest.approx(0.65558441894, rel=1e-10)
    assert waves["v(xdut.t1p)"][-1] == pytest.approx(0.28137725529, rel=1e-10)


def test_names_match_without_case_and_keep_caller_spelling():
    waves = read_wrdata(CASE, names=["V(OUT)", "I(Vin)"])

    assert list(waves) == ["time", "V(OUT)", "I(Vin)"]
    assert waves["I(Vin)"][-1] == pytest.approx(6.0916946476e-04, rel=1e-10)
    assert np.all(np.diff(waves["time"]) > 0)


def test_single_name_as_string():
    waves = read_wrdata(CASE, names="v(out)")

    assert list(waves) == ["time", "v(out)"]


# missing or garbled input
def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_column():
    with pytest.raises(ValueError, match="no column 'v\\(xdut.t2p\\)'"):
        read_wrdata(CASE, names=["v(xdut.t2p)"])


def test_nan_sample(tmp_path):
    lines = case_lines()
    fields = lines[10].split()
    fields[2] = "nan"
    lines[10] = " ".join(fields)

    with pytest.raises(ValueError, match="NaN"):
        read_wrdata(write(tmp_path, lines), names=["v(out)"])


def test_time_not_increasing(tmp_path):
    lines = case_lines()
    lines[20], lines[21] = lines[21], lines[20]

    with pytest.raises(ValueError, match="does not increase"):
        read_wrdata(write(tmp_path, lines))


def test_repeated_time(tmp_path):
    lines = case_lines()
    lines.insert(30, lines[30])

    with pytest.raises(ValueError, match="does not increase"):
        read_wrdata(write(tmp_path, lines))


def test_repeated_time_dropped_on_request(tmp_path):
    lines = case_lines()
    plain = read_wrdata(write(tmp_path, lines))
    twice = lines[30].split()
    twice[1] = "9.5"
    lines.insert(31, " ".join(twice))

    data = read_wrdata(write(tmp_path, lines), repeated_times=True)

    assert len(data["time"]) == len(plain["time"])
    row = int(np.searchsorted(data["time"], float(twice[0])))
    assert data[list(data)[1]][row] == 9.5


def test_swapped_time_still_raises_with_repeats_allowed(tmp_path):
    lines = case_lines()
    lines[20], lines[21] = lines[21], lines[20]

    with pytest.raises(ValueError, match="does not increase"):
        read_wrdata(write(tmp_path, lines), repeated_times=True)


def test_ragged_row(tmp_path):
    lines = case_lines()
    lines[5] = " ".join(lines[5].split()[:-1])

    with pytest.raises(ValueError, match="line 6 has 3 fields"):
        read_wrdata(write(tmp_path, lines))


def test_text_in_body(tmp_path):
    lines = case_lines()
    lines[7] = lines[7].replace("e", "x", 1)

    with pytest.raises(ValueError, match="not a number"):
        read_wrdata(write(tmp_path, lines))


def test_too_few_rows(tmp_path):
    with pytest.raises(ValueError, match="too few data rows"):
        read_wrdata(write(tmp_path, case_lines()[:2]))


def test_empty_file(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(write(tmp_path, [""]))


def test_no_header(tmp_path):
    with pytest.raises(ValueError, match="no header"):
        read_wrdata(write(tmp_path, case_lines()[1:]))


def test_one_time_column_per_vector(tmp_path):
    rows = [f"{i}e-12 {0.1 * i} {i}e-12 {0.2 * i}" for i in range(5)]

    with pytest.raises(ValueError, match="wr_singlescale"):
        read_wrdata(write(tmp_path, ["time v(a) time v(b)"] + rows))


def test_first_column_not_time(tmp_path):
    lines = case_lines()
    lines[0] = lines[0].replace("time", "v(in)", 1)

    with pytest.raises(ValueError, match="not time"):
        read_wrdata(write(tmp_path, lines))


# resampling
def test_resample_known_line():
    t = np.array([0.0, 1e-9, 3e-9])
    v = np.array([0.0, 1.0, -1.0])

    assert np.allclose(resample(t, v, [0.5e-9, 2e-9, 3e-9]), [0.5, 0.0, -1.0])


@pytest.mark.parametrize("when", [-1e-12, 3.001e-9])
def test_resample_outside_span(when):
    with pytest.raises(ValueError, match="outside"):
        resample([0.0, 1e-9, 3e-9], [0.0, 1.0, -1.0], [1e-9, when])


def test_resample_garbled_trace():
    with pytest.raises(ValueError, match="NaN"):
        resample([0.0, 1e-9, 2e-9], [0.0, np.nan, 1.0], [0.5e-9])
    with pytest.raises(ValueError, match="does not increase"):
        resample([0.0, 2e-9, 1e-9], [0.0, 1.0, 1.0], [0.5e-9])
    with pytest.raises(ValueError, match="samples"):
        resample([0.0, 1e-9], [0.0, 1.0, 2.0], [0.5e-9])

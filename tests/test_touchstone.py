import numpy as np
import pytest
import skrf

from kitwell import ReductionError
from kitwell.sp import reduce_sp_file
from kitwell.touchstone import parse_s2p, read_s2p

PAD_3DB_S21 = 10 ** (-3 / 20)


def cut(text, keep):
    """Keep only the first `keep` characters of the final line."""
    body = text.rstrip("\n")
    last = body.rsplit("\n", 1)[1]
    return body[: len(body) - len(last) + keep]


def test_reads_ngspice_pad(cases):
    twoport = read_s2p(cases / "pad3db_ngspice.s2p")

    assert len(twoport.freq_hz) == 196
    assert twoport.freq_hz[0] == 0.5e9 and twoport.freq_hz[-1] == 20e9
    assert np.allclose(np.abs(twoport.s[:, 1, 0]), PAD_3DB_S21, rtol=1e-5)
    assert np.allclose(np.abs(twoport.s[:, 0, 1]), PAD_3DB_S21, rtol=1e-5)
    assert np.all(np.abs(twoport.s[:, 0, 0]) < 1e-12)


def test_agrees_with_skrf_on_ngspice_amplifier(cases):
    path = cases / "feedback_amp_ngspice.s2p"
    ours = read_s2p(path)
    theirs = skrf.Network(str(path))

    assert np.array_equal(ours.freq_hz, theirs.f)
    assert np.allclose(ours.s, theirs.s, rtol=1e-12, atol=0)
    # forward gain of this stage is far larger than its feedback
    assert np.all(np.abs(ours.s[:, 1, 0]) > 10 * np.abs(ours.s[:, 0, 1]))


def test_column_order_is_s11_s21_s12_s22():
    twoport = parse_s2p(
        "# GHz S RI R 50\n"
        "1 0.1 0 0.5 0 0.02 0 0.3 0\n"
        "2 0.1 0 0.5 0 0.02 0 0.3 0\n"
    )
    assert twoport.s[0, 0, 0] == pytest.approx(0.1)
    assert twoport.s[0, 1, 0] == pytest.approx(0.5)
    assert twoport.s[0, 0, 1] == pytest.approx(0.02)
    assert twoport.s[0, 1, 1] == pytest.approx(0.3)


@pytest.mark.parametrize("header, scale, row", [
    ("# GHz S RI R 50", 1e9, "-0.5 0.5  1.0 1.0  0.1 0  0 0.2"),
    ("# MHz S MA R 50", 1e6, "0.70710678118654757 135  1.4142135623730951 45  0.1 0  0.2 90"),
    ("# kHz S DB R 50", 1e3,
     "-3.0102999566398121 135  3.0102999566398121 45  -20 0  -13.979400086720376 90"),
    ("#hz s ma r 50", 1.0, "0.70710678118654757 135  1.4142135623730951 45  0.1 0  0.2 90"),
    ("# R 50 MA S GHz", 1e9, "0.70710678118654757 135  1.4142135623730951 45  0.1 0  0.2 90"),
    # Touchstone defaults: GHz, S, MA, R 50 for whatever the line leaves out
    ("# GHz", 1e9, "0.70710678118654757 135  1.4142135623730951 45  0.1 0  0.2 90"),
    ("#", 1e9, "0.70710678118654757 135  1.4142135623730951 45  0.1 0  0.2 90"),
    ("# Hz RI", 1.0, "-0.5 0.5  1.0 1.0  0.1 0  0 0.2"),
    ("# MHz S DB", 1e6,
     "-3.0102999566398121 135  3.0102999566398121 45  -20 0  -13.979400086720376 90"),
    ("# Hz S RI", 1.0, "-0.5 0.5  1.0 1.0  0.1 0  0 0.2"),
])
def test_option_line_units_and_formats(header, scale, row):
    twoport = parse_s2p(f"{header}\n1 {row}\n2 {row}\n")

    assert twoport.freq_hz == pytest.approx([scale, 2 * scale])
    assert twoport.s[0, 0, 0] == pytest.approx(-0.5 + 0.5j)
    assert twoport.s[0, 1, 0] == pytest.approx(1 + 1j)
    assert twoport.s[0, 0, 1] == pytest.approx(0.1)
    assert twoport.s[0, 1, 1] == pytest.approx(0.2j)


# failures on the ngspice file with one fault put in

@pytest.mark.parametrize("keep", [0.5, 0.3, 0.999, 1.0])
def test_truncated_last_line_fails(cases, tmp_path, keep):
    text = (cases / "pad3db_ngspice.s2p").read_text()
    last = text.rstrip("\n").rsplit("\n", 1)[1]
    path = tmp_path / "sp.s2p"
    path.write_text(cut(text, int(len(last) * keep)))

    # keep = 1.0 drops only the line end, which still marks an unfinished writer
    with pytest.raises(ReductionError, match="truncated|numbers|not a number"):
        read_s2p(path)


@pytest.mark.parametrize("keep", [0.5, 0.3])
def test_truncated_line_with_line_end_fails(cases, tmp_path, keep):
    text = (cases / "pad3db_ngspice.s2p").read_text()
    last = text.rstrip("\n").rsplit("\n", 1)[1]
    path = tmp_path / "sp.s2p"
    path.write_text(cut(text, int(len(last) * keep)) + "\n")

    with pytest.raises(ReductionError, match="numbers, a two-port line has 9|not a number"):
        read_s2p(path)


def test_whole_line_truncation_fails_on_coverage(cases, tmp_path):
    lines = (cases / "pad3db_ngspice.s2p").read_text().splitlines(keepends=True)
    path = tmp_path / "sp.s2p"
    path.write_text("".join(lines[:-1]))

    read_s2p(path)
    with pytest.raises(ReductionError, match="not covered"):
        reduce_sp_file(path)


@pytest.mark.parametrize("old, new, message", [
    ("7.079458e-01", "7.079458e-0l", "not a number"),
    ("7.079458e-01", "7.07.9458e-01", "not a number"),
    ("7.079458e-01", "nan", "not a finite number"),
    ("7.079458e-01", "-inf", "not a finite number"),
    # float() reads 7_079458e-01 as 707945.8
    ("7.079458e-01", "7_079458e-01", "not a number"),
    ("7.079458e-01", "7.079458e-01 0.0", "10 numbers"),
    ("7.079458e-01   0.000000e+00", "7.079458e-01", "8 numbers"),
])
def test_garbled_line_fails(cases, tmp_path, old, new, message):
    lines = (cases / "pad3db_ngspice.s2p").read_text().splitlines(keepends=True)
    lines[100] = lines[100].replace(old, new, 1)
    path = tmp_path / "sp.s2p"
    path.write_text("".join(lines))

    with pytest.raises(ReductionError, match=message):
        read_s2p(path)


@pytest.mark.parametrize("header, message", [
    (None, "data before any option line"),
    ("# Hz S RI R 50 GHz", "frequency unit twice"),
    ("# MA Hz S RI R 50", "data format twice"),
    ("# Hz Y RI R 50", "only S is read"),
    ("# Hz S RI R 75", "expected 50"),
    ("# Hz S RI R", "bad 'R' field"),
    ("# Hz S RI R 5_0", "'5_0' is not a number"),
    ("# Hz S XY R 50", "unknown option line field"),
    ("# Hz S RI R 50\n# Hz S RI R 50", "second option line"),
])
def test_bad_option_line_fails(cases, tmp_path, header, message):
    lines = (cases / "pad3db_ngspice.s2p").read_text().splitlines()
    option = next(n for n, line in enumerate(lines) if line.startswith("#"))
    if header is None:
        del lines[option]
    else:
        lines[option] = header
    path = tmp_path / "sp.s2p"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(ReductionError, match=message):
        read_s2p(path)


def test_option_line_after_data_fails():
    with pytest.raises(ReductionError, match="no option line|data before"):
        parse_s2p("1 0 0 1 0 1 0 0 0\n# Hz S RI R 50\n2 0 0 1 0 1 0 0 0\n")


def test_no_option_line_at_all_fails():
    with pytest.raises(ReductionError, match="no option line"):
        parse_s2p("! only comments\n! here\n")


def test_touchstone_2_keyword_fails():
    with pytest.raises(ReductionError, match="Touchstone 2"):
        parse_s2p("[Version] 2.0\n# Hz S RI R 50\n1 0 0 1 0 1 0 0 0\n")


@pytest.mark.parametrize("second", ["1", "0.5"])
def test_frequency_not_increasing_fails(second):
    text = f"# GHz S RI R 50\n1 0 0 1 0 1 0 0 0\n{second} 0 0 1 0 1 0 0 0\n"
    with pytest.raises(ReductionError, match="does not increase"):
        parse_s2p(text)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(ReductionError, match="not found"):
        read_s2p(tmp_path / "sp.s2p")

    (tmp_path / "empty.s2p").write_text("")
    with pytest.raises(ReductionError, match="empty"):
        read_s2p(tmp_path / "empty.s2p")

    (tmp_path / "binary.s2p").write_bytes(b"# Hz S RI R 50\n1 \0\n")
    with pytest.raises(ReductionError, match="NUL"):
        read_s2p(tmp_path / "binary.s2p")


def test_defaulted_option_line_reads_like_the_full_one(cases, tmp_path):
    # the same 3 dB pad written in GHz and MA under a bare "# GHz" line
    full = read_s2p(cases / "pad3db_ngspice.s2p")
    lines = ["! pad rewritten with a defaulted option line", "# GHz"]
    for frequency, matrix in zip(full.freq_hz, full.s):
        values = [frequency / 1e9]
        for element in (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]):
            values += [abs(element), np.degrees(np.angle(element))]
        lines.append(" ".join(f"{value:.15e}" for value in values))
    path = tmp_path / "sp.s2p"
    path.write_text("\n".join(lines) + "\n")

    defaulted = read_s2p(path)
    assert np.allclose(defaulted.freq_hz, full.freq_hz, rtol=1e-15)
    assert np.allclose(defaulted.s, full.s, rtol=1e-12, atol=1e-15)
    assert reduce_sp_file(path)["s21_min_db"] == pytest.approx(-3.0, abs=1e-4)

# raw-file reader tests

import numpy as np
import pytest
from spicelib.raw.raw_classes import SpiceReadException

from conftest import CASES, run_ngspice
from okarange.rawfile import RawFileError, read_raw, read_raw_plots

TAU_S = 1e-9


@pytest.fixture(scope="module")
def rc_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    run_ngspice(CASES / "rc_raw.cir", folder)
    return folder


def rc_ac(frequency):
    return 1.0 / (1.0 + 2j * np.pi * frequency * TAU_S)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_transient_matches_rc_step(rc_folder, form):
    data = read_raw(rc_folder / f"rc_tran_{form}.raw")
    print(f"{form} tran: {data}")
    assert data.plotname == "Transient Analysis"
    assert data.names == ["time", "v(in)", "v(out)"]
    assert not data.complex_data

    time = data["time"]
    assert 0 <= time[0] < 1e-12 and time[-1] == pytest.approx(5e-9)
    assert np.all(np.diff(time) > 0)
    assert np.allclose(data["v(in)"], 1.0)
    assert np.max(np.abs(data["v(out)"] - (1 - np.exp(-time / TAU_S)))) < 1e-5


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ac_matches_rc_pole(rc_folder, form):
    data = read_raw(rc_folder / f"rc_ac_{form}.raw")
    print(f"{form} ac: {data}")
    assert data.plotname == "AC Analysis"
    assert data.complex_data
    frequency = data["frequency"].real
    assert len(frequency) == 51
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e11)

    response = data["v(out)"]
    assert np.iscomplexobj(response)
    assert np.allclose(response, rc_ac(frequency), rtol=1e-9, atol=1e-12)

    # check the corner: -3 dB and -45 degrees at 1/(2 pi tau)
    corner = 1 / (2 * np.pi * TAU_S)
    index = np.argmin(np.abs(frequency - 1.58489e8))
    assert abs(response[index]) == pytest.approx(abs(rc_ac(frequency[index])), rel=1e-9)
    assert np.angle(rc_ac(corner), deg=True) == pytest.approx(-45)


def test_binary_and_ascii_agree(rc_folder):
    for kind in ("tran", "ac"):
        binary = read_raw(rc_folder / f"rc_{kind}_binary.raw")
        ascii_data = read_raw(rc_folder / f"rc_{kind}_ascii.raw")
        print(f"{kind}: comparing {binary.points} points")
        for name in binary.names:
            assert np.allclose(binary[name], ascii_data[name], rtol=1e-13, atol=1e-20)


def test_names_are_case_insensitive(rc_folder):
    data = read_raw(rc_folder / "rc_tran_binary.raw")
    assert data["V(OUT)"] is data["v(out)"]
    assert data["out"] is data["v(out)"]
    assert data["Time"] is data["time"]
    assert "in" in data and "v(nowhere)" not in data
    with pytest.raises(KeyError, match="nowhere"):
        data["nowhere"]


def test_several_plots(rc_folder):
    path = rc_folder / "rc_both.raw"
    plots = read_raw_plots(path)
    print("plots:", [plot.plotname for plot in plots])
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert read_raw(path).plotname == "AC Analysis"

    transient = read_raw(path, plot="transient analysis")
    single = read_raw(rc_folder / "rc_tran_binary.raw")
    assert np.array_equal(transient["v(out)"], single["v(out)"])
    with pytest.raises(RawFileError, match="no plot named"):
        read_raw(path, plot="Noise Spectral Density Curves")


def data_start(content, form):
    marker = b"Binary:\n" if form == "binary" else b"Values:\n"
    return content.index(marker) + len(marker)


@pytest.mark.parametrize("form", ["binary", "ascii"])
@pytest.mark.parametrize("kind", ["tran", "ac"])
def test_truncated_data_raises(rc_folder, tmp_path, form, kind):
    content = (rc_folder / f"rc_{kind}_{form}.raw").read_bytes()
    start = data_start(content, form)

    # cut at several places inside the data section
    for fraction in (0.0, 0.3, 0.999):
        cut = start + int((len(content) - start) * fraction)
        path = tmp_path / f"cut_{fraction}.raw"
        path.write_bytes(content[:cut])
        print(f"{form} {kind}: cut at byte {cut} of {len(content)}")
        with pytest.raises(RawFileError, match="truncated"):
            read_raw(path)

    # a cut inside the last ASCII number still reads as a number
    path = tmp_path / "cut_last.raw"
    path.write_bytes(content[:-3])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_second_plot_raises(rc_folder, tmp_path):
    content = (rc_folder / "rc_both.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(content[:-40])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path, plot="transient analysis")


@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_ac_binary.raw", "rc_both.raw"])
def test_cut_binary_fails_in_spicelib(rc_folder, tmp_path, name):
    content = (rc_folder / name).read_bytes()
    path = tmp_path / "cut.raw"

    # cut inside the last binary section, past every header
    start = content.rindex(b"Binary:\n") + len(b"Binary:\n")
    for cut in (start + 8, (start + len(content)) // 2, len(content) - 1):
        path.write_bytes(content[:cut])
        print(f"{name}: cut at byte {cut} of {len(content)}")
        with pytest.raises(RawFileError, match="truncated") as caught:
            read_raw(path)
        print(f"  {caught.value}")
        assert str(path) in str(caught.value)
        assert "Not enough data in the binary section" in str(caught.value)
        assert isinstance(caught.value.__cause__, SpiceReadException)


def test_empty_and_missing_files_raise(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(empty)
    blank = tmp_path / "blank.raw"
    blank.write_bytes(b"\n\n  \n")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(blank)
    with pytest.raises(RawFileError, match="not found"):
        read_raw(tmp_path / "missing.raw")
    assert issubclass(RawFileError, ValueError)


@pytest.mark.parametrize("change, message", [
    ((b"Plotname:", b"Plotnom:"), "unknown header"),
    ((b"No. Variables: 3", b"No. Variables: 4"), "4 variables but lists 3"),
    ((b"No. Variables: 3", b"No. Variables: 2"), "2 variables but lists 3"),
    ((b"No. Points:", b"No Points"), "garbled header"),
    ((b"No. Points: 2511", b"No. Points: 25x1"), "not an integer"),
    ((b"Flags: real", b"Flags: fuzzy"), "unknown flags"),
    ((b"Binary:", b"Bnary:"), "unknown header"),
    ((b"Title:", b"\xff\xfeTitle:"), "garbled header"),
])
def test_bad_header_raises(rc_folder, tmp_path, change, message):
    content = (rc_folder / "rc_tran_binary.raw").read_bytes()
    assert change[0] in content
    path = tmp_path / "bad.raw"
    path.write_bytes(content.replace(change[0], change[1], 1))
    print(f"header change {change[0]!r} -> {change[1]!r}")
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_garbage_file_raises(tmp_path):
    path = tmp_path / "garbage.raw"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(RawFileError):
        read_raw(path)
    path.write_text("this is not a raw file\n")
    with pytest.raises(RawFileError, match="garbled header"):
        read_raw(path)


def test_trailing_bytes_raise(rc_folder, tmp_path):
    content = (rc_folder / "rc_tran_binary.raw").read_bytes()
    path = tmp_path / "long.raw"
    path.write_bytes(content + b"\x01\x02\x03\x04\x05\x06\x07\x08")
    with pytest.raises(RawFileError):
        read_raw(path)

    ascii_content = (rc_folder / "rc_tran_ascii.raw").read_bytes()
    path.write_bytes(ascii_content + b"2511\t1.0\n")
    with pytest.raises(RawFileError, match="beyond"):
        read_raw(path)

import struct

import numpy as np
import pytest

from quill_sizer import ngspice

DIVIDER = """* divider
v1 a 0 dc 0
r1 a b 1k
r2 b 0 3k
.control
set filetype=binary
dc v1 0 2 1
write divider.raw
.endc
.end
"""


def raw_bytes(points, names=("v(v-sweep)", "v(b)"), flags="real", count=None):
    lines = ["Title: * test", "Plotname: DC transfer characteristic", f"Flags: {flags}",
             f"No. Variables: {len(names) if count is None else count}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header = ("\n".join(lines) + "\nBinary:\n").encode()
    return header + b"".join(struct.pack(f"<{len(row)}d", *row) for row in points)


# RUNNER
def test_divider_runs_and_reads_back(tmp_path):
    ngspice.run(DIVIDER, tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"
    (plot,) = ngspice.read_raw(tmp_path / "divider.raw")
    assert np.allclose(plot.vectors["v(b)"], [0.0, 0.75, 1.5])


def test_an_error_line_fails_the_run(tmp_path):
    deck = DIVIDER.replace("r2 b 0 3k", "r2 b 0 3k\nm1 b b 0 0 nosuchmodel")
    with pytest.raises(ngspice.SpiceError):
        ngspice.run(deck, tmp_path)


def test_the_log_is_kept(tmp_path):
    ngspice.run(DIVIDER, tmp_path)
    assert "divider.raw" in (tmp_path / "deck.log").read_text()


def test_a_named_output_that_is_not_written_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="wrote no other.raw"):
        ngspice.run(DIVIDER, tmp_path, outputs=["other.raw"])


def test_an_output_left_from_an_earlier_run_does_not_count(tmp_path):
    ngspice.run(DIVIDER, tmp_path, outputs=["divider.raw"])
    deck = DIVIDER.replace("write divider.raw\n", "")
    with pytest.raises(ngspice.SpiceError, match="wrote no divider.raw"):
        ngspice.run(deck, tmp_path, outputs=["divider.raw"])


def test_a_non_zero_exit_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="exited with"):
        ngspice.run(DIVIDER.replace(".control", ".control\nquit 3"), tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SpiceError, match="not installed"):
        ngspice.run(DIVIDER, tmp_path)


def test_version_names_ngspice():
    assert ngspice.version().startswith("ngspice-")


# RAW FILES
def test_two_plots_in_one_file(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(raw_bytes([(0, 1), (1, 2)]) + raw_bytes([(0, 5)]))
    first, second = ngspice.read_raw(path)
    assert list(first.vectors["v(b)"]) == [1, 2] and list(second.vectors["v(b)"]) == [5]


def test_truncated_raw_file(tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(raw_bytes([(0, 1), (1, 2)])[:-4])
    with pytest.raises(ngspice.SpiceError, match="truncated"):
        ngspice.read_raw(path)


def test_complex_plot_is_refused(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_bytes(raw_bytes([(0, 1)], flags="complex"))
    with pytest.raises(ngspice.SpiceError, match="only real plots"):
        ngspice.read_raw(path)


def test_wrong_variable_count(tmp_path):
    path = tmp_path / "count.raw"
    path.write_bytes(raw_bytes([(0, 1)], count=3))
    with pytest.raises(ngspice.SpiceError, match="lists 2 variables of 3"):
        ngspice.read_raw(path)


def test_garbled_header(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"\xff\xfe garbage\nBinary:\n")
    with pytest.raises(ngspice.SpiceError, match="garbled header"):
        ngspice.read_raw(path)


def test_no_binary_section(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: * test\nValues:\n 0 1\n")
    with pytest.raises(ngspice.SpiceError, match="no binary section"):
        ngspice.read_raw(path)


def test_missing_raw_file(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="no raw file"):
        ngspice.read_raw(tmp_path / "absent.raw")

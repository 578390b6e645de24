# ---------------------------------------------------------------------------
# test_rawfile.py   reading ngspice binary transient files
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from kaiboost import rawfile
from kaiboost.rawfile import RawFileError


def _write(path, names, table, points=None, flags="real"):
    header = [
        "Title: test",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table) if points is None else points}",
        "Variables:",
    ] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)] + ["Binary:", ""]
    body = np.asarray(table, dtype="<f8").tobytes()
    path.write_bytes("\n".join(header).encode() + body)


def test_vectors_by_name(tmp_path):
    path = tmp_path / "run.raw"
    _write(path, ["time", "V(Store)", "i(vind)"], [[0, 1.2, 0.0], [1e-6, 1.25, -2e-3]])
    waves = rawfile.read(path)
    assert waves["time"] == pytest.approx([0, 1e-6])
    assert waves["v(store)"] == pytest.approx([1.2, 1.25])
    assert waves["i(vind)"] == pytest.approx([0, -2e-3])


def test_a_file_cut_short_fails(tmp_path):
    path = tmp_path / "run.raw"
    _write(path, ["time", "v(a)"], [[0, 1], [1, 2]], points=3)
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_a_file_without_data_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_complex_data_fails(tmp_path):
    path = tmp_path / "run.raw"
    _write(path, ["frequency", "v(a)"], [[0, 1], [1, 2]], flags="complex")
    with pytest.raises(RawFileError):
        rawfile.read(path)

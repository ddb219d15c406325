import numpy as np
import pytest

from wimquad.raw import RawError, read_raw


def raw_bytes(names, table):
    lines = [
        "Title: test",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    head = ("\n".join(lines) + "\nBinary:\n").encode()
    return head + np.asarray(table, dtype="<f8").tobytes()


def test_read_raw_known_columns(tmp_path):
    path = tmp_path / "run.raw"
    table = [[0.0, 0.1, 1.2], [1e-9, 0.2, 1.1], [2e-9, 0.3, 1.0]]
    path.write_bytes(raw_bytes(["time", "v(ref)", "v(fb)"], table))
    data = read_raw(path)
    assert list(data) == ["time", "v(ref)", "v(fb)"]
    assert data["v(ref)"] == pytest.approx([0.1, 0.2, 0.3])
    assert data["v(fb)"] == pytest.approx([1.2, 1.1, 1.0])


def test_read_raw_fails_on_truncated_or_empty_file(tmp_path):
    path = tmp_path / "run.raw"
    whole = raw_bytes(["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]])
    path.write_bytes(whole[:-4])
    with pytest.raises(RawError):
        read_raw(path)
    path.write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(path)
    path.write_bytes(b"Title: test\nNo. Variables: 2\n")
    with pytest.raises(RawError):
        read_raw(path)
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "missing.raw")

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mc_summary  # noqa: E402


def write_values(path, entries):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},LSB,schematic\n"
                                                            for row, where, value in entries))
    return path


def test_known_distribution(tmp_path):
    entries = [("dnl", f"tt sample={n}", value) for n, value in enumerate([0.1, 0.2, 0.3, 0.4], 1)]
    groups = mc_summary.read_values(write_values(tmp_path / "values.csv", entries), ["dnl"])
    figures = mc_summary.summary(groups[("dnl", "tt")])
    assert figures["count"] == 4 and figures["mean"] == pytest.approx(0.25)
    assert figures["sigma"] == pytest.approx(0.1290994, rel=1e-6)
    assert figures["median"] == pytest.approx(0.25)
    assert figures["worst"] == pytest.approx(0.4) and figures["where"] == "tt sample=4"


@pytest.mark.parametrize("values", [[0.45, 0.12], [0.12, 0.45]])
def test_worst_in_both_orders(tmp_path, values):
    entries = [("inl", f"ff_hot sample={n}", value) for n, value in enumerate(values, 1)]
    groups = mc_summary.read_values(write_values(tmp_path / "values.csv", entries), ["inl"])
    figures = mc_summary.summary(groups[("inl", "ff_hot")])
    assert figures["worst"] == pytest.approx(0.45)
    assert figures["where"] == f"ff_hot sample={values.index(0.45) + 1}"


def test_corners_are_kept_apart(tmp_path):
    entries = [("dnl", "tt sample=1", 0.1), ("dnl", "ff_hot sample=1", 0.3)]
    groups = mc_summary.read_values(write_values(tmp_path / "values.csv", entries), ["dnl"])
    assert sorted(groups) == [("dnl", "ff_hot"), ("dnl", "tt")]


def test_missing_row_file_or_number_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("dnl", "tt sample=1", "nan")])
    with pytest.raises(mc_summary.SummaryError):
        mc_summary.read_values(path, ["dnl"])
    path = write_values(tmp_path / "other.csv", [("dnl", "tt sample=1", "abc")])
    with pytest.raises(mc_summary.SummaryError):
        mc_summary.read_values(path, ["dnl"])
    path = write_values(tmp_path / "fine.csv", [("dnl", "tt sample=1", 0.2)])
    with pytest.raises(mc_summary.SummaryError):
        mc_summary.read_values(path, ["dnl", "inl"])
    with pytest.raises(mc_summary.SummaryError):
        mc_summary.read_values(tmp_path / "absent.csv", ["dnl"])
    (tmp_path / "garbled.csv").write_text("no,header,here\n1,2,3\n")
    with pytest.raises(mc_summary.SummaryError):
        mc_summary.read_values(tmp_path / "garbled.csv", ["dnl"])

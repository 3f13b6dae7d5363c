import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_table  # noqa: E402

CI_LOG = "signoff ...\nCI time: 1513 s wall, 10309 s user, 72 s system\n"


def run_folder(root, *logs):
    root.mkdir(parents=True)
    for number, text in enumerate(logs):
        (root / f"sim{number}.log").write_text(text)
    return root


def account(seconds):
    return f"No. of Data Rows : 11\nTotal analysis time (seconds) = {seconds}\nNote: Simulation executed\n"


def signoff_folder(tmp_path, linearity=(100.0, 50.0), loop=(30.0,)):
    folder = tmp_path / "cosmatch"
    for number, seconds in enumerate(linearity):
        run_folder(folder / "spec" / "linearity" / f"tt_sample_{number}", account(seconds))
    for number, seconds in enumerate(loop):
        run_folder(folder / "spec" / "loop" / f"tt_temp_{number}", account(seconds))
    return folder


def test_sums_by_bench_and_share(tmp_path):
    (tmp_path / "ci.log").write_text(CI_LOG)
    summary, body = cpu_table.table([signoff_folder(tmp_path)], tmp_path / "ci.log")
    lines = body.splitlines()
    assert lines[2] == "| cosmatch | linearity | 2 | 2 | 150 | 83.3% |"
    assert lines[3] == "| cosmatch | loop | 1 | 1 | 30 | 16.7% |"
    assert lines[4] == "| all | | 3 | 3 | 180 | 100% |"
    assert "1513 s of wall time and 10309 s of user CPU time (172 minutes)" in summary


@pytest.mark.parametrize("linearity, loop", [((10.0,), (300.0,)), ((300.0,), (10.0,))])
def test_largest_first_in_both_orders(tmp_path, linearity, loop):
    (tmp_path / "ci.log").write_text(CI_LOG)
    body = cpu_table.table([signoff_folder(tmp_path, linearity, loop)], tmp_path / "ci.log")[1]
    first = body.splitlines()[2]
    assert ("| 300 |" in first) and (("linearity" in first) == (linearity[0] == 300.0))


def test_command_bench_sums_every_simulation_and_takes_each_last_account(tmp_path):
    folder = run_folder(tmp_path / "cosmatch" / "spec" / "bist_faults" / "tt",
                        account(2.0) + account(7.5), account(4.0), "a log without an account\n")
    assert cpu_table.run_seconds(folder) == (11.5, 2)


def test_fault_reruns_are_listed(tmp_path):
    folder = signoff_folder(tmp_path)
    run_folder(folder / "faults" / "rf_on_wrong_node" / "run" / "spec" / "linearity" / "tt", account(90.0))
    entries = cpu_table.configuration_times(folder)
    assert ("cosmatch", "linearity (fault rf_on_wrong_node)", 1, 1, 90.0) in entries


def test_run_without_an_account_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    run_folder(folder / "spec" / "step" / "tt_temp_27", "Error: timestep too small\n")
    with pytest.raises(cpu_table.CpuError, match="no log holds"):
        cpu_table.configuration_times(folder)


def test_garbled_account_fails(tmp_path):
    folder = run_folder(tmp_path / "run", "Total analysis time (seconds) = 1.2.3e\n")
    with pytest.raises(cpu_table.CpuError, match="unreadable"):
        cpu_table.run_seconds(folder)


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(cpu_table.CpuError, match="no such folder"):
        cpu_table.configuration_times(tmp_path / "nowhere")


@pytest.mark.parametrize("text", ["", CI_LOG + CI_LOG, "CI time: 1513 s wall\n"])
def test_ci_time_needs_exactly_one_line(tmp_path, text):
    (tmp_path / "ci.log").write_text(text)
    with pytest.raises(cpu_table.CpuError, match="CI time"):
        cpu_table.ci_time(tmp_path / "ci.log")


def test_document_without_markers_fails(tmp_path):
    (tmp_path / "ci.log").write_text(CI_LOG)
    (tmp_path / "README.md").write_text("no markers here\n")
    with pytest.raises(cpu_table.CpuError, match="markers"):
        cpu_table.main(["a run", str(tmp_path / "README.md"), str(tmp_path / "ci.log"), str(signoff_folder(tmp_path))])

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bist_faults  # noqa: E402

LADDER = (Path(__file__).resolve().parents[1] / "circuits" / "r2r_ladder.spice").read_text()


def changed_lines(before, after):
    old, new = before.split("\n"), after.split("\n")
    return [line for line in new if line not in old], [line for line in old if line not in new]


def test_open_cuts_the_far_end_of_the_named_unit():
    added, removed = changed_lines(LADDER, bist_faults.plant(LADDER, "leg 4", "open"))
    assert removed == ["XRL4 N4 L4 VSS rppd w=2.5u l=193u b=0"]
    assert added == ["XRL4 N4 fault_open VSS rppd w=2.5u l=193u b=0"]


def test_half_value_puts_a_twin_in_parallel():
    added, removed = changed_lines(LADDER, bist_faults.plant(LADDER, "half b of branch 1-0", "half"))
    assert removed == [] and added == ["XRHB1_fault N1 MB1 VSS rppd w=2.5u l=193u b=0"]


def test_ten_percent_puts_nine_units_in_parallel():
    added, _ = changed_lines(LADDER, bist_faults.plant(LADDER, "terminator", "ten"))
    assert added == ["XRT_fault N0 LT VSS rppd w=2.5u l=1737u b=0"]


def test_ten_percent_on_an_extracted_unit_in_metres():
    extracted = ".subckt r2r_ladder VDD VSS\nX0 n1 l1 VSS rppd l=0.193m w=2.5u b=0\nX1 nl7 l7 VSS rppd l=0.193m w=2.5u b=0\n.ends\n"
    added, removed = changed_lines(extracted, bist_faults.plant(extracted, "leg 7", "ten"))
    assert removed == [] and added == ["X1_fault nl7 l7 VSS rppd l=1737u w=2.5u b=0"]
    added, removed = changed_lines(extracted, bist_faults.plant(extracted, "leg 1", "open"))
    assert removed == ["X0 n1 l1 VSS rppd l=0.193m w=2.5u b=0"] and added == ["X0 n1 fault_open VSS rppd l=0.193m w=2.5u b=0"]


def test_unit_found_with_its_nets_in_either_order():
    swapped = LADDER.replace("XRL4 N4 L4 VSS", "XRL4 L4 N4 VSS")
    added, removed = changed_lines(swapped, bist_faults.plant(swapped, "leg 4", "open"))
    assert removed == ["XRL4 L4 N4 VSS rppd w=2.5u l=193u b=0"] and added == ["XRL4 fault_open N4 VSS rppd w=2.5u l=193u b=0"]


def test_open_msb_leg_is_cut_at_its_series_switch():
    added, removed = changed_lines(LADDER, bist_faults.plant(LADDER, "leg 7", "open"))
    assert removed == ["XRL7 NL7 L7 VSS rppd w=2.5u l=193u b=0"] and added == ["XRL7 fault_open L7 VSS rppd w=2.5u l=193u b=0"]
    swapped = LADDER.replace("XRL7 NL7 L7 VSS", "XRL7 L7 NL7 VSS")
    added, _ = changed_lines(swapped, bist_faults.plant(swapped, "leg 7", "open"))
    assert added == ["XRL7 L7 fault_open VSS rppd w=2.5u l=193u b=0"]


def test_missing_or_doubled_unit_fails():
    with pytest.raises(bist_faults.FaultError):
        bist_faults.plant(LADDER.replace("XRL0 N0 L0", "XRL0 N0 LX"), "leg 0", "open")
    doubled = LADDER.replace("XRT N0 LT VSS rppd w=2.5u l=193u b=0", "XRT N0 LT VSS rppd w=2.5u l=193u b=0\nXRT2 LT N0 VSS rppd w=2.5u l=193u b=0")
    with pytest.raises(bist_faults.FaultError):
        bist_faults.plant(doubled, "terminator", "half")


def test_netlist_without_the_ladder_fails():
    with pytest.raises(bist_faults.FaultError):
        bist_faults.plant((Path(__file__).parent / "cases" / "garbled_wrdata.dat").read_text(), "leg 7", "open")


@pytest.mark.parametrize("text, flagged", [("fail_v = 0.617\ndone_v = 0.0\n", True), ("fail_v = 1.2e-05\ndone_v = 0.61\n", False),
                                           ("done_v = 1.2\nfail_v = 1.2\n", True)])
def test_verdict_reads_the_flags(text, flagged):
    assert bist_faults.verdict(text, 0) is flagged


@pytest.mark.parametrize("text, code", [("fail_v = 0\ndone_v = 0\n", 0), ("fail_v = 1\n", 0), ("fail_v = 1\ndone_v = 1\n", 1),
                                        ("fail_v = nan\ndone_v = 1\n", 0)])
def test_verdict_refuses_an_undecided_run(text, code):
    with pytest.raises(bist_faults.FaultError):
        bist_faults.verdict(text, code)


@pytest.mark.parametrize("message", ["Unable to open input file cosmatch_logic.vvp", "Error: no such vector v(bist_fail)",
                                     "doAnalyses: TRAN:  Timestep too small"])
def test_verdict_refuses_a_broken_simulation(message):
    with pytest.raises(bist_faults.FaultError):
        bist_faults.verdict(f"{message}\nfail_v = 1\ndone_v = 1\n", 0)


def test_bench_body_stops_at_a_flag_and_keeps_the_bench_transient():
    body = bist_faults.bench_body()
    deck = (Path(__file__).resolve().parents[1] / "benches" / "bist.sp").read_text()
    transient = [line for line in deck.split("\n") if line.startswith("tran ")]
    assert transient and transient[0] in body.split("\n")
    assert "stop when v(bist_fail) > 0.6" in body and ".subckt cosmatch " in body.lower()
    assert "$ROOT" not in body and "./cosmatch_logic.vvp" in body


def test_bench_body_keeps_the_settings_before_the_transient():
    body = bist_faults.bench_body(Path(__file__).parent / "cases" / "bist_settings.sp").split("\n")
    control = body[body.index(".control"):]
    assert control[1:3] == ["set xtrtol=7", "set maxwarns=3"]
    assert control.index("tran 100p 3.95u 0 5n") > control.index("stop when v(bist_done) > 0.6")
    assert "set wr_singlescale" not in body and control[-3:] == ["rusage time", ".endc", ".end"]


def test_bench_body_of_the_bench_runs_at_the_default_truncation_tolerance():
    body = bist_faults.bench_body().split("\n")
    assert body.index("set xtrtol=7") < body.index("stop when v(bist_fail) > 0.6")


def test_bench_without_a_transient_in_its_control_section_fails():
    with pytest.raises(bist_faults.FaultError):
        bist_faults.bench_body(Path(__file__).parent / "cases" / "bist_no_transient.sp")

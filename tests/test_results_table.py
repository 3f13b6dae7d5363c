import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402

LIMITS = '''
[[spec]]
name = "dnl"
about = "DNL magnitude"
figure = "linearity.dnl_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "margin"
about = "loop margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"
'''


def project(tmp_path, values, status=("met on the schematic", "missed on the schematic")):
    (tmp_path / "limits.toml").write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    folder = tmp_path / "spec"
    folder.mkdir()
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},x,{netlist}\n" for row, where, value, netlist in values))
    (folder / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        f"| DNL magnitude | at most 0.5 | 0.3 | LSB | tt | 0.1 | 0.3 | {status[0]} |\n"
        f"| loop margin | at least 60 | 55 | deg | ff_hot | 55 | 70 | {status[1]} |\n")
    return config, folder


def test_spread_by_corner_with_counts(tmp_path):
    config, folder = project(tmp_path, [("dnl", "tt sample=1", 0.3, "schematic"), ("dnl", "tt sample=2", 0.1, "schematic"),
                                        ("dnl", "ff_hot sample=1", 0.25, "schematic"),
                                        ("margin", "ff_hot temp=85", 55, "extracted")])
    lines = results_table.table(config, folder).splitlines()
    assert lines[2] == "| dnl | at most 0.5 | 0.1 to 0.3 (2) |  | 0.25 | LSB | schematic | met on the schematic |"
    assert lines[3] == "| margin | at least 60 |  |  | 55 | deg | extracted | missed on the schematic |"


@pytest.mark.parametrize("first, second", [(0.45, 0.12), (0.12, 0.45)])
def test_range_in_both_orders(tmp_path, first, second):
    config, folder = project(tmp_path, [("dnl", "tt sample=1", first, "schematic"), ("dnl", "tt sample=2", second, "schematic")])
    assert "| 0.12 to 0.45 (2) |" in results_table.table(config, folder)


def test_row_not_run(tmp_path):
    (tmp_path / "spec").mkdir()
    config, folder = project(tmp_path / "spec", [("dnl", "tt", 0.2, "schematic")])
    (folder / "table.md").write_text("| Row |\n|---|\n")
    assert results_table.table(config, folder).splitlines()[3].endswith("| not run |")


def test_garbled_or_missing_input_fails(tmp_path):
    config, folder = project(tmp_path, [("dnl", "tt", "abc", "schematic")])
    with pytest.raises(results_table.TableError):
        results_table.table(config, folder)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n")
    (folder / "table.md").write_text("| Row | Limit |\n|---|---|\n| DNL | 0.5 |\n")
    with pytest.raises(results_table.TableError):
        results_table.table(config, folder)
    with pytest.raises(results_table.TableError):
        results_table.table(config, tmp_path / "absent")


def test_document_keeps_its_text_around_the_markers():
    text = f"intro\n{results_table.BEGIN}\nold\n{results_table.END}\nafter\n"
    assert results_table.replace_between_markers(text, "new") == f"intro\n{results_table.BEGIN}\nnew\n{results_table.END}\nafter\n"
    with pytest.raises(results_table.TableError):
        results_table.replace_between_markers("no markers", "new")


def test_main_writes_each_configuration_between_the_markers(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "two").mkdir()
    first = project(tmp_path / "one", [("dnl", "tt", 0.2, "schematic")])
    second = project(tmp_path / "two", [("margin", "ff_hot temp=85", 66, "extracted")])
    document = tmp_path / "README.md"
    document.write_text(f"top\n{results_table.BEGIN}\n{results_table.END}\nend\n")
    results_table.main(["run 1", str(document)] + [f"{config}:{folder}" for config, folder in (first, second)])
    text = document.read_text()
    assert text.startswith("top\n") and text.endswith("end\n") and "from run 1." in text
    assert "| dnl | at most 0.5 | 0.2 |" in text and "|  |  | 66 | deg | extracted |" in text
    with pytest.raises(results_table.TableError):
        results_table.main(["run 1", str(document), "no-colon-here"])


def test_statistic_rows_land_in_their_corner(tmp_path):
    config, folder = project(tmp_path, [("dnl", '"tt, sigma of 10 samples"', 0.2, "schematic"),
                                        ("dnl", '"ff_hot, sigma of 10 samples"', 0.4, "schematic")])
    assert "| dnl | at most 0.5 | 0.2 |  | 0.4 | LSB |" in results_table.table(config, folder)

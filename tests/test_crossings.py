import shutil
from pathlib import Path

import pytest

from spotsigma import crossings
from spotsigma.crossings import CrossingError

CASES = Path(__file__).parent / "cases" / "crossings"
CONFIG = CASES / "crossings.toml"


def rows(text):
    """The list-table as lists of cells, one a row."""
    found = []
    for line in text.splitlines():
        if line.startswith("   * -"):
            found.append([line[6:].strip()])
        elif line.startswith("     - "):
            found[-1].append(line[7:].strip())
    return found


def copy_cases(tmp_path):
    for corner in ("cold", "hot"):
        shutil.copytree(CASES / corner, tmp_path / corner)
    return tmp_path / "cold", tmp_path / "hot"


def test_known_table():
    text = crossings.table([CASES / "cold", CASES / "hot"], CONFIG)
    assert rows(text) == [
        ["Block (bench)", "Row", "Limit", "cold", "hot"],
        ["OTA (ota)", "ota_gain (dB)", "at least 66", "83.98 met", "53.94 missed"],
        ["", "ota_current (uA)", "no limit", "31.53 to 31.55", "54.17"],
        ["comparator (comparator)", "comparator_decision (ns)", "at most 10", "3.125 met", "12.5 missed"],
    ]


def test_columns_follow_the_folders():
    text = crossings.table([CASES / "hot", CASES / "cold"], CONFIG)
    table = rows(text)
    assert table[0][3:] == ["hot", "cold"]
    assert table[1][3:] == ["53.94 missed", "83.98 met"]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(CrossingError, match="missing"):
        crossings.table([CASES / "cold", tmp_path / "absent"], CONFIG)


def drop_ota_current(text):
    return "".join(line for line in text.splitlines(True) if "ota_current" not in line)


@pytest.mark.parametrize("corner,edit,message", [
    ("hot", drop_ota_current, "ota_current is missing at hot"),
    ("cold", lambda text: text.replace("| 83.982 | dB | cold |", "| 83.982 | dB cold |"), "unparsed line"),
    ("cold", lambda text: text.replace("| 83.982 | dB | cold | 83.982 |", "| no figure | dB | cold | 83.982 |"),
     "no figure"),
    ("hot", lambda text: text.replace("missed on the schematic |\n| ota_gain", "failed to run |\n| ota_gain"),
     "unknown status"),
])
def test_a_changed_table_fails(tmp_path, corner, edit, message):
    cold, hot = copy_cases(tmp_path)
    path = (cold if corner == "cold" else hot) / "spec" / "table.md"
    changed = edit(path.read_text())
    assert changed != path.read_text()
    path.write_text(changed)
    with pytest.raises(CrossingError, match=message):
        crossings.table([cold, hot], CONFIG)


def test_same_corner_twice_fails():
    with pytest.raises(CrossingError, match="appears twice"):
        crossings.table([CASES / "cold", CASES / "cold"], CONFIG)


def test_main_reports_error(tmp_path, capsys):
    assert crossings.main([str(tmp_path / "absent"), "--config", str(CONFIG)]) == 1
    assert "missing" in capsys.readouterr().err


def test_project_configuration_groups_every_row():
    names = [name for _, group in crossings.groups() for name in group]
    assert "ota_gain" in names and "integrator_ota_gain" in names and "dvbe_error" in names
    assert len(names) == len(set(names))

import pytest

from spotsigma import datasheet


def write_values(folder, text):
    (folder / "values.csv").write_text(text)


def test_summary_takes_least_typical_and_greatest(tmp_path):
    write_values(tmp_path, "row,where,value,unit,netlist\n"
                 "gain,slow_cold,3.0,dB,schematic\ngain,typical,2.0,dB,schematic\n"
                 "gain,fast_hot,1.0,dB,schematic\n")
    rows = datasheet.read_values(tmp_path)
    assert datasheet.summary(rows["gain"]) == (1.0, 2.0, 3.0)


def test_summary_leaves_typical_open_for_several_points(tmp_path):
    write_values(tmp_path, "row,where,value,unit,netlist\n"
                 "dvbe,typical temp=-40,0.1,%,x\ndvbe,typical temp=125,-0.2,%,x\n")
    assert datasheet.summary(datasheet.read_values(tmp_path)["dvbe"]) == (-0.2, None, 0.1)


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)
    write_values(tmp_path, "row,where,value,unit,netlist\ngain,typical,lots,dB,x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)
    write_values(tmp_path, "a,b\n1,2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_limit_text():
    assert datasheet.limit_text({"min": -2.5, "max": 2.5}) == "≥ -2.5, ≤ 2.5"
    assert datasheet.limit_text({"max": 0.021}) == "≤ 0.021"
    assert datasheet.limit_text({}) == "reported"

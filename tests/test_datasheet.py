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


def mismatch_values(folder, spreads, count=20):
    lines = ["row,where,value,unit,netlist"]
    for label, (mean, three_sigma) in spreads.items():
        lines.append(f"temperature_mismatch_mean_{label},\"typical, mean of {count} samples\",{mean},C,schematic")
        for value in (mean - three_sigma, mean + three_sigma):
            lines.append(f"temperature_mismatch_{label},\"typical, 3sigma of {count} samples\",{value},C,schematic")
    write_values(folder, "\n".join(lines) + "\n")
    return datasheet.read_values(folder)


SPREADS = {"m40": (0.3, 0.6), "0": (0.1, 0.2), "70": (-0.05, 0.3), "125": (-0.2, 0.9)}


def test_mismatch_table_gives_mean_and_three_sigma(tmp_path):
    entries, count = datasheet.mismatch_table(mismatch_values(tmp_path, SPREADS))
    assert count == 20
    assert [entry[0] for entry in entries] == [-40.0, 0.0, 70.0, 125.0]
    temp_c, mean, three_sigma, low, high = entries[-1]
    assert (mean, three_sigma) == (pytest.approx(-0.2), pytest.approx(0.9))
    assert (low, high) == (pytest.approx(-1.1), pytest.approx(0.7))


@pytest.mark.parametrize("spreads,expected", [
    ({"m40": (0.3, 0.6), "0": (0.1, 0.2), "70": (0.0, 0.3), "125": (-0.2, 0.9)}, (-1.1, 125.0)),
    ({"m40": (0.2, 0.9), "0": (0.1, 0.2), "70": (0.0, 0.3), "125": (-0.3, 0.6)}, (1.1, -40.0)),
])
def test_mismatch_worst_keeps_sign_in_both_orders(tmp_path, spreads, expected):
    entries, _ = datasheet.mismatch_table(mismatch_values(tmp_path, spreads))
    worst, where = datasheet.mismatch_worst(entries)
    assert (worst, where) == (pytest.approx(expected[0]), expected[1])


def test_mismatch_table_refuses_missing_or_mixed_figures(tmp_path):
    rows = mismatch_values(tmp_path, {label: spread for label, spread in SPREADS.items() if label != "70"})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mismatch_table(rows)
    rows = mismatch_values(tmp_path, SPREADS)
    rows["temperature_mismatch_mean_0"] = [("typical, mean of 20 samples", 0.5)]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mismatch_table(rows)
    rows = mismatch_values(tmp_path, SPREADS)
    rows["temperature_mismatch_m40"] = rows["temperature_mismatch_m40"][:1]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mismatch_table(rows)
    rows = mismatch_values(tmp_path, SPREADS)
    rows["temperature_mismatch_mean_125"] = [("typical, mean of 3 samples", -0.2)]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mismatch_table(rows)


def test_mismatch_text_names_the_run_or_says_it_was_not_run(tmp_path):
    mismatch_values(tmp_path, SPREADS)
    text = datasheet.mismatch_text(tmp_path, "the trial run")
    assert "the trial run" in text and "-1.100 °C, at 125 °C" in text
    assert "not run" in datasheet.mismatch_text(None, None)

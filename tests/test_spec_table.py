import pytest

import spec_table

SPECS = [
    {"name": "ripple_high", "about": "Ripple", "figure": "func_high.ripple_mv", "max": 25, "unit": "mV"},
    {"name": "efficiency_high", "about": "Efficiency", "figure": "trim.efficiency_pct", "min": 55, "unit": "%"},
    {"name": "loop_pm", "about": "Loop margin", "figure": "model.loop_pm_high_deg", "min": 50, "unit": "deg"},
    {"name": "ov_threshold", "about": "Trip", "figure": "ov_trip.vout_v", "min": 3.1, "max": 3.2, "unit": "V"},
    {"name": "logic_bench", "about": "Logic", "figure": "logic.failures", "max": 0},
    {"name": "noise", "about": "Noise", "figure": "model.noise_uvrms", "max": 200, "unit": "uV", "stretch": True},
    {"name": "untrimmed", "about": "Untrimmed", "figure": "trim.vout_untrimmed_v", "unit": "V", "stretch": True},
]


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


@pytest.fixture
def values(tmp_path):
    return write_values(tmp_path / "values.csv", [
        "ripple_high,tt sample 1,2.0,mV,schematic",
        "ripple_high,tt sample 2,3.0,mV,schematic",
        "ripple_high,slow sample 1,7.5,mV,schematic",
        "ripple_high,fast sample 1,1.5,mV,schematic",
        "efficiency_high,fast sample 1,54.0,%,schematic",
        "efficiency_high,tt sample 1,61.0,%,schematic",
        "efficiency_high,slow sample 1,64.0,%,schematic",
        "ov_threshold,slow,3.19,V,schematic",
        "ov_threshold,tt,3.15,V,schematic",
        "noise,tt,250,uV,schematic",
        "untrimmed,tt sample 1,2.99,V,schematic",
    ])


def by_name(rows):
    return {row[0]: row for row in rows}


def test_least_typical_greatest_and_status(values):
    rows = by_name(spec_table.table_rows(SPECS, spec_table.read_values(values), {"efficiency_high"}))
    # least and greatest over every corner and sample, typical the mean of the tt samples
    assert rows["Ripple"][1:4] == ["1.500", "2.500", "7.500"]
    assert rows["Ripple"][-1] == "met"
    assert rows["Ripple"][-2] == "schematic, extracted core"
    # below its minimum at fast, and listed as pending
    assert rows["Efficiency"][1:4] == ["54.00", "61.00", "64.00"]
    assert rows["Efficiency"][-1] == "not met, listed"
    assert rows["Trip"][-3:] == ["3.1 to 3.2", "schematic", "met"]
    assert rows["Untrimmed"][-3:] == ["printed", "schematic, extracted core", "printed"]
    assert rows["Loop margin"][1:4] == ["", "", ""]
    assert rows["Loop margin"][-2:] == ["model", "not measured"]
    assert rows["Noise"][-1] == "not met (stretch)"
    # the logic bench is given in the text, not in the table
    assert "Logic" not in rows


def test_worst_in_both_orders(tmp_path):
    for order in ([2.0, 30.0], [30.0, 2.0]):
        path = write_values(tmp_path / "values.csv", [f"ripple_high,slow,{order[0]},mV,schematic",
                                                      f"ripple_high,fast,{order[1]},mV,schematic"])
        row = by_name(spec_table.table_rows(SPECS, spec_table.read_values(path)))["Ripple"]
        assert row[1] == "2.000" and row[3] == "30.00" and row[-1] == "not met"


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(spec_table.TableError):
        spec_table.read_values(write_values(tmp_path / "bad.csv", ["ripple_high,tt,two,mV,schematic"]))
    with pytest.raises(spec_table.TableError):
        spec_table.read_values(write_values(tmp_path / "nan.csv", ["ripple_high,tt,nan,mV,schematic"]))
    with pytest.raises(spec_table.TableError):
        spec_table.read_values(write_values(tmp_path / "empty.csv", []))
    (tmp_path / "columns.csv").write_text("name,value\nripple_high,2\n")
    with pytest.raises(spec_table.TableError):
        spec_table.read_values(tmp_path / "columns.csv")
    with pytest.raises(spec_table.TableError):
        spec_table.read_values(tmp_path / "missing.csv")


def test_splice_needs_one_pair_of_markers():
    begin, end = spec_table.MD_BEGIN, spec_table.MD_END
    text = f"intro\n{begin}\nold\n{end}\nrest\n"
    assert spec_table.splice(text, begin, end, "new", "README") == f"intro\n{begin}\nnew\n{end}\nrest\n"
    with pytest.raises(spec_table.TableError):
        spec_table.splice("no markers\n", begin, end, "new", "README")
    with pytest.raises(spec_table.TableError):
        spec_table.splice(text + text, begin, end, "new", "README")


def test_locked_rows_read():
    names = [spec["name"] for spec in spec_table.read_rows()]
    assert "ripple_high" in names and "vout_trimmed_low" in names

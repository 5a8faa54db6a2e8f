import pytest

from measure import datasheet
from measure.datasheet import DatasheetError

HEADER = "row,where,value,unit,netlist\n"


def entries(*values):
    return [(f"corner{index}", value, "us", "schematic") for index, value in enumerate(values)]


@pytest.mark.parametrize("values", [(1.2, 1.9, 1.5), (1.9, 1.2, 1.5)])
def test_largest_under_a_max_in_either_order(values):
    assert datasheet.worst(entries(*values), high=2.0)[1] == 1.9


@pytest.mark.parametrize("values", [(80.0, 75.0), (75.0, 80.0)])
def test_smallest_over_a_min_in_either_order(values):
    assert datasheet.worst(entries(*values), low=74.0)[1] == 75.0


@pytest.mark.parametrize("values", [(-6.5, 4.2), (4.2, -6.5)])
def test_nearest_bound_of_a_band(values):
    assert datasheet.worst(entries(*values), low=-10.0, high=10.0)[1] == -6.5


def test_value_past_its_limit_is_worst():
    assert datasheet.worst(entries(1.9, 2.3), high=2.0)[1] == 2.3
    assert datasheet.worst(entries(-11.0, 9.5), low=-10.0, high=10.0)[1] == -11.0


def test_row_without_limit_shows_its_span():
    assert datasheet.worst(entries(1.0, 2.0)) is None
    rows = [{"name": "untrimmed", "figure": "calibration.offset_untrimmed_mv", "about": "before"}]
    values = {"untrimmed": [("tt", -3.0, "mV", "schematic"), ("ss_hot", 5.0, "mV", "schematic")]}
    [line] = datasheet.table_rows(rows, values, {"before": "measured"}, False)
    assert line[2] == "reported"
    assert line[3] == "-3 to 5"
    assert line[4] == "-3"


def test_table_row_names_worst_typical_and_source():
    rows = [{"name": "row_transfer", "figure": "transfer.row_time_us", "max": 2.0, "about": "row transfer"},
            {"name": "model_row_time", "figure": "model.model_row_time_us", "max": 2.0, "about": "model row"},
            {"name": "flow_setup", "figure": "flow.setup_slack_ns", "min": 0.0, "about": "setup"}]
    values = {"row_transfer": [("tt", 1.40, "us", "schematic"), ("ss_hot", 1.64, "us", "schematic")],
              "model_row_time": [("ss_hot", 1.62, "us", "schematic")]}
    lines = datasheet.table_rows(rows, values, {"row transfer": "met on the schematic"}, False)
    assert lines[0][3:8] == ["1.64", "1.4", "ss_hot", "schematic, extracted core", "met on the schematic"]
    assert lines[1][6] == "model"
    assert lines[1][7] == "not run"
    assert lines[2][3] == ""
    logic = [{"name": "logic_bench", "figure": "logic.failures", "max": 0, "about": "bench"}]
    assert datasheet.table_rows(logic, {"logic_bench": [("tt", 0.0, "", "")]}, {}, False)[0][5] == "no corner"
    assert datasheet.table_rows(rows[:1], values, {}, True)[0][6] == "extracted layout"


def test_values_read_back(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + 'offset,"tt, 3sigma of 20 samples",-6.5,mV,schematic\noffset,"tt, 3sigma of 20 samples",2.5,mV,schematic\n')
    values = datasheet.read_values(path)
    assert [value for _, value, _, _ in values["offset"]] == [-6.5, 2.5]


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\n",
    HEADER + "inl,tt,0.07,%\n",
    HEADER + "inl,tt,low,%,schematic\n",
    HEADER + "inl,tt,nan,%,schematic\n",
    HEADER,
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(DatasheetError):
        datasheet.read_status(tmp_path / "table.md")
    with pytest.raises(DatasheetError):
        datasheet.run_stamp(tmp_path)


def test_status_by_description(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                    "| row transfer | at most 2 | 1.64 | us | ss_hot | 1.2 | 1.64 | met on the schematic |\n")
    assert datasheet.read_status(path) == {"row transfer": "met on the schematic"}
    path.write_text(path.read_text() + "| broken | row |\n")
    with pytest.raises(DatasheetError):
        datasheet.read_status(path)


def test_markers_are_replaced_once():
    text = f"intro\n{datasheet.BEGIN}\nold\n{datasheet.END}\nafter\n"
    assert datasheet.replace_section(text, [datasheet.BEGIN, "new", datasheet.END]) == \
        f"intro\n{datasheet.BEGIN}\nnew\n{datasheet.END}\nafter\n"
    with pytest.raises(DatasheetError):
        datasheet.replace_section("no markers", ["x"])
    with pytest.raises(DatasheetError):
        datasheet.replace_section(text + text, ["x"])

"""Datasheet table reading."""

import shutil
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import pytest

from gotlume import datasheet
from gotlume.datasheet import DatasheetError, judge, read_pending, read_run, read_table, read_values, summary

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
PENDING = [
    ("driver:spec:handover", "worst 77.5% at ss_hot, the switches break before they make"),
    ("driver:spec:model_agreement", "the model bench is not built yet"),
]


def run_folder(tmp_path, values=None, table=None):
    """A run folder laid out as signoff writes it, from the case files or edited text."""
    folder = tmp_path / "driver"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "report.json", folder / "report.json")
    (folder / "spec" / "values.csv").write_text(values if values is not None else (CASES / "values.csv").read_text())
    (folder / "spec" / "table.md").write_text(table if table is not None else (CASES / "table.md").read_text())
    return folder


def without(path, row):
    return "".join(line for line in path.read_text().splitlines(True) if not line.startswith(row))


def judged(folder, pending=PENDING):
    run = read_run("A", folder, CASES / "config.toml")
    return {spec.name: judge(spec, run, pending) for spec in run.config.specs}


# Least, typical and greatest

def test_summary_in_file_order():
    values = read_values(CASES / "values.csv")

    # Rise ascends to its worst and fall descends from it
    assert summary(values["rise"]) == (110.25, 122.5, 158)
    assert summary(values["fall"]) == (140, 151, 180.5)

    # Take the typical from the samples at tt alone
    assert summary(values["full_scale"]) == (30.5, 32, 34)


def test_summary_in_reversed_order(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines(True)
    path = tmp_path / "values.csv"
    path.write_text(lines[0] + "".join(reversed(lines[1:])))
    values = read_values(path)
    assert summary(values["rise"]) == (110.25, 122.5, 158)
    assert summary(values["fall"]) == (140, 151, 180.5)
    assert summary(values["full_scale"]) == (30.5, 32, 34)


def test_values_keep_corner_and_sample():
    values = read_values(CASES / "values.csv")
    first = values["full_scale"][0]
    assert (first.corner, first.sample, first.value, first.unit, first.netlist) == ("tt", 1, 32.5, "mA", "schematic")
    assert values["rise"][0].sample is None
    assert [value.corner for value in values["handover"]] == ["tt", "ss_hot", "ff_hot"]


def test_sweep_point_is_kept(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nbias,tt ref_mod=25u,8.148,mA,schematic\n")
    value = read_values(path)["bias"][0]
    assert (value.corner, value.sample, value.point, value.value) == ("tt", None, "ref_mod=25u", 8.148)


def test_typical_missing_at_one_corner():
    values = [datasheet.Value("ff_hot", None, "", 2.3, "uA", "schematic")]
    assert summary(values) == (2.3, None, 2.3)


# Rows judged from the tables and the open list

def test_rows_judged(tmp_path):
    lines = judged(run_folder(tmp_path))
    assert {name: line.status for name, line in lines.items()} == {
        "rise": "met",
        "fall": "met",
        "full_scale": "met",
        "handover": "open",
        "model_agreement": "open",
        "pulse_error": "not measured",
    }
    assert lines["handover"].reason == PENDING[0][1]
    assert lines["model_agreement"].source == "model"
    assert lines["rise"].source == "schematic"
    assert "its bench, model, is not in the configuration" in lines["pulse_error"].reason


def test_model_rows_once_measured(tmp_path):
    values = (CASES / "values.csv").read_text() + "model_agreement,tt,4.5,%,schematic\npulse_error,tt,38,ps,schematic\n"
    table = (CASES / "table.md").read_text()
    table = table.replace("| % |  |  |  | not measured |", "| % | tt | 4.5 | 4.5 | met on the schematic |")
    table = table.replace("| ps |  |  |  | not measured (stretch) |", "| ps | tt | 38 | 38 | met on the schematic (stretch) |")
    assert "not measured" not in table
    lines = judged(run_folder(tmp_path, values=values, table=table), PENDING[:1])
    assert (lines["model_agreement"].status, lines["model_agreement"].source) == ("met", "model")
    assert (lines["pulse_error"].status, lines["pulse_error"].source) == ("met", "model")
    assert summary(lines["model_agreement"].values) == (4.5, 4.5, 4.5)


def test_missing_row_fails(tmp_path):
    folder = run_folder(tmp_path, values=without(CASES / "values.csv", "fall,"))
    with pytest.raises(DatasheetError, match="row fall has no value in values.csv and is not on the open list"):
        judged(folder)


def test_missing_row_on_the_open_list_is_open(tmp_path):
    folder = run_folder(tmp_path, values=without(CASES / "values.csv", "fall,"))
    lines = judged(folder, PENDING + [("driver:spec:fall", "the fall bench is not built yet")])
    assert lines["fall"].status == "open"
    assert lines["fall"].values == []


def test_row_missing_from_the_table_fails(tmp_path):
    folder = run_folder(tmp_path, table=without(CASES / "table.md", "| Rise of load current"))
    with pytest.raises(DatasheetError, match="row rise has values but is missing from the table"):
        judged(folder)


def test_missed_row_off_the_open_list_fails(tmp_path):
    with pytest.raises(DatasheetError, match="row handover is missed and not on the open list"):
        judged(run_folder(tmp_path), PENDING[1:])


def test_met_row_on_the_open_list_fails(tmp_path):
    with pytest.raises(DatasheetError, match="row rise is met but stands on the open list"):
        judged(run_folder(tmp_path), PENDING + [("driver:spec:rise", "the rise is still too slow")])


def test_missing_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(DatasheetError, match="table.md: cannot read"):
        judged(folder)


def test_changed_input_fails(tmp_path):
    folder = run_folder(tmp_path)
    (tmp_path / "deck.sp").write_text("Deck\n.end\n")
    (folder / "report.json").write_text(
        '{"verdict": "OPEN", "checks": {}, "figures": {}, "inputs": {"%s": "%s"}}' % (tmp_path / "deck.sp", "0" * 64)
    )
    with pytest.raises(DatasheetError, match="deck.sp has changed since the run"):
        judged(folder)


# Garbled tables

@pytest.mark.parametrize(
    "line, message",
    [
        ("rise,tt,12x.5,ps,schematic", "value '12x.5' is not a number"),
        ("rise,tt,nan,ps,schematic", "value 'nan' is not finite"),
        ("rise,tt,122.5,ps", "4 fields where the header has 5"),
        ("rise,tt,122.5,ps,schematic,extra", "6 fields where the header has 5"),
        ("rise,tt sample x,122.5,ps,schematic", "where 'tt sample x' is not a corner"),
        ("rise,tt,122.5,ps,extracted", "netlist 'extracted' is neither layout nor schematic"),
        ("", "0 fields where the header has 5"),
    ],
)
def test_garbled_line_fails(tmp_path, line, message):
    lines = (CASES / "values.csv").read_text().splitlines()
    lines[3] = line
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match=f"values.csv:4: {message}"):
        read_values(path)


def test_garbled_bytes_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_bytes((CASES / "values.csv").read_bytes()[:60] + b"\xff\xfe" + b"\n")
    with pytest.raises(DatasheetError, match="not ASCII text"):
        read_values(path)


@pytest.mark.parametrize("text", ["", "row,where,value,unit,netlist\n", "row,where,value\nrise,tt,1\n"])
def test_empty_or_headless_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        read_values(path)


def test_garbled_table_line_fails(tmp_path):
    lines = (CASES / "table.md").read_text().splitlines()
    lines[4] = "| Full scale, with mismatch | at least 28.8 | met |"
    path = tmp_path / "table.md"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="table.md:5: 3 cells where the header has 8"):
        read_table(path)


def test_pending_without_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\ndriver:spec:rise\n")
    with pytest.raises(DatasheetError, match="pending:2: 'driver:spec:rise' has no reason to print"):
        read_pending(path)


# Curve records

def test_png_text_read_back(tmp_path):
    path = tmp_path / "curve.png"
    figure, axes = plt.subplots(figsize=(2, 1))
    axes.plot([0, 1], [0, 1])
    figure.savefig(path, metadata={"Title": "Burst at tt", "Command": "signoff sim burst"})
    plt.close(figure)
    texts = datasheet.png_text(path)
    assert texts["Title"] == "Burst at tt"
    assert texts["Command"] == "signoff sim burst"

    # Cut the file inside its image data
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(DatasheetError, match="cut off"):
        datasheet.png_text(path)


def test_template_marker_unknown_or_unused():
    with pytest.raises(DatasheetError, match="unknown marker"):
        datasheet.fill("text\n<!-- generated nothing -->\n", {"runs": ["table"]})
    with pytest.raises(DatasheetError, match="no marker for runs"):
        datasheet.fill("text with no marker\n", {"runs": ["table"]})
    assert datasheet.fill("a\n<!-- generated runs -->\nb\n", {"runs": ["table"]}) == "a\ntable\nb\n"

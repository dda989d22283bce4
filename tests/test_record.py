import pytest

from measure import record

CONFIG = '''
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vcc = 2.7}

[[spec]]
name = "margin"
figure = "yield.margin_mv"
min = 30
unit = "mV"

[[spec]]
name = "ripple"
figure = "flatness.ripple_db"
max = 3
unit = "dB"
'''


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    return path


def test_verdicts_on_both_sides_of_a_bound():
    assert record.verdict({"min": 30}, 31.0) == "met"
    assert record.verdict({"min": 30}, 29.0) == "missed"
    assert record.verdict({"max": 3}, 2.0) == "met"
    assert record.verdict({"max": 3}, 6.0) == "missed"
    assert record.verdict({"max": 3}, None) == "no value"


def test_rows_give_each_corner_and_a_missing_value(config, tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nmargin,tt,41.5,mV,schematic\nripple,tt,6.2,dB,schematic\n")
    text = "\n".join(record.rows_record(config, values, ["margin", "ripple"], ["tt", "slow_cold"]))
    assert "41.5 (met)" in text and "6.2 (missed)" in text
    assert text.count("no value") == 2


def test_unknown_row_and_garbled_values_fail(config, tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\nmargin,tt,forty\n")
    with pytest.raises(record.RecordError):
        record.read_values(values)
    values.write_text("row,where,value\nmargin,tt,40\n")
    with pytest.raises(record.RecordError):
        record.rows_record(config, values, ["gain"], ["tt"])
    with pytest.raises(record.RecordError):
        record.read_values(tmp_path / "absent.csv")


def test_corner_table_reads_the_configuration(config):
    text = "\n".join(record.corners_table(config, ["tt"]))
    assert "typical/typical/typical" in text and "2.7" in text
    with pytest.raises(record.RecordError):
        record.corners_table(config, ["fast_hot"])


def test_samples_count_decodes_and_runs_without_figures(tmp_path):
    for number, text in [(1, "decoded = 1\nmargin_mv = 12.5\none_mv = 80.0\nzero_mv = 4.0\n"),
                         (2, "decoded = 0\nmargin_mv = -3.0\none_mv = 95.0\nzero_mv = 9.5\n"), (3, "")]:
        run = tmp_path / "yield" / f"fast_hot_sample_{number}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    text = "\n".join(record.samples_record(tmp_path, "yield", ["fast_hot"], 3))
    assert "1 of 3" in text and "-3.0" in text and "80.0" in text and "9.5" in text
    assert "     - 1\n" in text

from pathlib import Path

import pytest

from measure import model, searchbench
from measure.searchbench import SearchError

CASE = Path(__file__).parent / "cases" / "model_tt.params"
BENCH_TEXT = "case sweep: trim 7\ncases = 3\nchecks = 40\nready_edges_max = 20\nfailures = 0\n"
NAMES = searchbench.FIGURES["search_bench"]


def test_figures_are_read_once_as_whole_numbers():
    assert searchbench.read_figures(BENCH_TEXT, NAMES) == {"cases": 3, "checks": 40, "ready_edges_max": 20,
                                                           "failures": 0}
    for text in (BENCH_TEXT.replace("failures = 0\n", ""), BENCH_TEXT + "failures = 0\n",
                 BENCH_TEXT.replace("failures = 0", "failures = x"), BENCH_TEXT.replace("failures = 0", "failures = -1"),
                 BENCH_TEXT.replace("failures = 0", "failures = 1.5"), ""):
        with pytest.raises(SearchError):
            searchbench.read_figures(text, NAMES)


def mutated(folder, old, new):
    text = searchbench.RTL.read_text()
    assert old in text
    path = Path(folder) / "threshold_search.sv"
    path.write_text(text.replace(old, new))
    return path


def test_the_logic_passes_both_benches(tmp_path):
    figures, failed = searchbench.measure(tmp_path, [CASE])
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0 and failed == []
    assert figures["cases"] > 600 and figures["checks"] > 100000
    assert 16 <= figures["ready_edges_max"] <= 24
    assert figures["edges"] > 800 and 0 < figures["ready_runs"] < figures["runs"]


def test_one_decision_a_step_is_caught(tmp_path):
    rtl = mutated(tmp_path, "localparam int DECISIONS = 2;", "localparam int DECISIONS = 1;")
    figures, failed = searchbench.measure(tmp_path, [CASE], rtl)
    assert figures["failures"] > 0 and any("from the zero level" in line for line in failed)


def test_ready_with_the_final_write_is_caught(tmp_path):
    rtl = mutated(tmp_path, "            trim <= final_code;\n", "            trim <= final_code;\n            ready <= 1'b1;\n")
    figures, failed = searchbench.measure(tmp_path, [CASE], rtl)
    assert figures["failures"] > 0 and any("another code" in line for line in failed)


def test_an_unknown_q_reaching_the_outputs_is_counted(tmp_path):
    rtl = mutated(tmp_path, "        count <= 3'd1;\n      end\n", "        count <= 3'd3;\n      end\n")
    figures, _ = searchbench.measure(tmp_path, [CASE], rtl)
    assert figures["unknown_outputs"] > 0


def test_a_broken_logic_fails(tmp_path):
    rtl = mutated(tmp_path, "endmodule", "")
    with pytest.raises(SearchError):
        searchbench.measure(tmp_path, [CASE], rtl)


GARBLED = {
    "missing": lambda text: text.replace("code_delay 0.29e-9\n", ""),
    "code before the sampling instant": lambda text: text.replace("sample_delay -16e-12", "sample_delay 0.4e-9"),
}


@pytest.mark.parametrize("fault", GARBLED)
def test_a_garbled_parameter_file_fails(tmp_path, fault, capsys):
    path = tmp_path / "garbled.params"
    text = GARBLED[fault](CASE.read_text())
    assert text != CASE.read_text()
    path.write_text(text)
    assert searchbench.main(["--folder", str(tmp_path / "run"), "--params", str(path)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_a_missing_parameter_file_or_simulator_fails(tmp_path, monkeypatch, capsys):
    assert searchbench.main(["--folder", str(tmp_path), "--params", str(tmp_path / "none.params")]) == 1
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    assert searchbench.main(["--folder", str(tmp_path), "--params", str(CASE)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_both_corners_are_summed(tmp_path):
    slow = Path(__file__).parent / "cases" / "model_slow_cold.params"
    one, _ = searchbench.measure(tmp_path / "one", [CASE])
    both, _ = searchbench.measure(tmp_path / "both", [CASE, slow])
    assert both["cases"] == 2 * one["cases"] and both["checks"] > one["checks"]
    assert both["failures"] == 0 and both["ready_edges_max"] == one["ready_edges_max"]
    with pytest.raises(SearchError):
        searchbench.measure(tmp_path / "none", [])

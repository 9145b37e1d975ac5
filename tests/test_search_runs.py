import pytest

from gistel import search_runs


def write_run(folder, name, text):
    run = folder / "spec" / "search" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_results_read_every_sample_and_keep_failures(tmp_path):
    write_run(tmp_path, "tt_gain_0_sample_1", "code = 14\nbw_mhz = 1.0066\nsearch_us = 20.780\n")
    write_run(tmp_path, "tt_gain_0_sample_2", "code = 13\nbw_mhz = 0.9712\nsearch_us = 20.781\ntrim_code = 14\ncode_error = 1\n")
    write_run(tmp_path, "tt_gain_0_sample_3", "error: ngspice failed\n")
    found = dict(search_runs.results(tmp_path))
    assert found[1] == {"code": 14.0, "bw_mhz": 1.0066, "search_us": 20.78}
    assert found[2]["code_error"] == 1.0
    assert found[3] is None


def test_results_refuse_an_empty_folder(tmp_path):
    with pytest.raises(RuntimeError, match="no run"):
        search_runs.results(tmp_path)


def test_verdict_holds_each_setting_to_its_window():
    assert search_runs.verdict(0, {"bw_mhz": 1.0, "search_us": 21}) == "met"
    assert search_runs.verdict(0, {"bw_mhz": 0.91, "search_us": 21}) == "missed bandwidth"
    assert search_runs.verdict(0, {"bw_mhz": 1.09, "search_us": 120}) == "missed bandwidth and time"
    assert search_runs.verdict(1, {"bw_mhz": 0.5, "search_us": 42}) == "met"
    assert search_runs.verdict(1, {"bw_mhz": 1.0, "search_us": 42}) == "missed bandwidth"


def test_verdict_holds_the_code_where_the_production_code_was_run():
    assert search_runs.verdict(0, {"bw_mhz": 1.0, "search_us": 15, "code_error": 1}) == "met"
    assert search_runs.verdict(1, {"bw_mhz": 0.5, "search_us": 29, "code_error": 2}) == "missed code"

import json

import pytest

from girb import bist
from girb.bist import BenchError, figure, route_violations, simulate


def test_figure_takes_the_one_printed_value():
    text = "passed clean_first: no failure\ncases = 37\nfailures = 3\n"
    assert figure(text, "failures") == 3
    assert figure("setup_slack_ns = -0.2500\n", "setup_slack_ns", float) == pytest.approx(-0.25)


def test_figure_missing_repeated_or_garbled_fails():
    for text in ("cases = 37\n", "failures = 0\nfailures = 0\n", "failures = x\n", "failures = 1.5\n"):
        with pytest.raises(BenchError):
            figure(text, "failures")
    with pytest.raises(BenchError):
        figure("hold_slack_ns = nan\n", "hold_slack_ns", float)


def route_folders(tmp_path, count, listed):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    (tmp_path / "5_route_drc.rpt").write_text("violation type: Short\n  srcs: net1 net2\n" * listed)
    return tmp_path, tmp_path


def test_route_violations_come_from_the_router(tmp_path):
    assert route_violations(*route_folders(tmp_path, 0, 0)) == 0
    assert route_violations(*route_folders(tmp_path, 2, 2)) == 2


def test_route_violations_disagreeing_or_missing_fail(tmp_path):
    with pytest.raises(BenchError):
        route_violations(*route_folders(tmp_path, 0, 3))
    (tmp_path / "5_2_route.json").write_text("{}")
    with pytest.raises(BenchError):
        route_violations(tmp_path, tmp_path)
    (tmp_path / "5_2_route.json").unlink()
    with pytest.raises(OSError):
        route_violations(tmp_path, tmp_path)


@pytest.mark.parametrize("body, reason", [
    ("initial begin $display(\"failures = 0\") end", "missing"),
    ("initial begin $display(\"failures = 0\"); $display(\"failures = 0\"); end", "repeated"),
    ("initial begin $display(\"failures = 0\") end\nwire [3:0 broken;", "compile error"),
])
def test_simulate_fails_on_a_bad_bench(tmp_path, monkeypatch, body, reason):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text(f"module broken_tb;\n{body}\nendmodule\n")
    monkeypatch.setattr(bist, "BENCHES", [("failures", "broken_tb", bench),
                                          ("unknown_outputs", "broken_tb", bench)])
    with pytest.raises(BenchError):
        simulate(tmp_path)

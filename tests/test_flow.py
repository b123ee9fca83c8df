import json
from pathlib import Path

import pytest

from kispdh import flow

CASES = Path(__file__).parent / "cases"


class Work:
    """A made-up flow folder: the route metrics and one report log for each corner."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
        self.corners = {
            "slow": {"setup_slack_slow_ns": "35.8", "hold_slack_slow_ns": "0.28", "logic_power_slow_uw": "47.3"},
            "fast": {"setup_slack_fast_ns": "36.5", "hold_slack_fast_ns": "0.12", "logic_power_fast_uw": "73.2"},
            "typ": {"logic_power_typ_uw": "59.3", "cell_count": "258", "cell_area_um2": "4256.6",
                    "die_area_um2": "18590.3"},
        }

    def write(self):
        path = self.folder / flow.ROUTE_METRICS
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.metrics))
        for corner, figures in self.corners.items():
            lines = ["OpenROAD 26Q2", "Found 0 unannotated drivers."]
            lines += [f"{name} = {value}" for name, value in figures.items()]
            (self.folder / f"report_{corner}.log").write_text("\n".join(lines) + "\n")
        return self.folder


def printed(folder, capsys):
    assert flow.main([str(folder)]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_each_slack_comes_from_its_corner(tmp_path, capsys):
    figures = printed(Work(tmp_path).write(), capsys)
    assert figures["setup_slack_ns"] == pytest.approx(35.8)
    assert figures["hold_slack_ns"] == pytest.approx(0.12)
    assert figures["setup_slack_fast_ns"] == pytest.approx(36.5)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.28)
    assert figures["logic_power_uw"] == pytest.approx(59.3)
    assert figures["cell_count"] == 258


def test_corner_wins_over_the_worse_value(tmp_path, capsys):
    work = Work(tmp_path)
    work.corners["slow"]["setup_slack_slow_ns"] = "36.5"
    work.corners["fast"]["setup_slack_fast_ns"] = "35.8"
    work.corners["slow"]["hold_slack_slow_ns"] = "0.12"
    work.corners["fast"]["hold_slack_fast_ns"] = "0.28"
    figures = printed(work.write(), capsys)
    assert figures["setup_slack_ns"] == pytest.approx(36.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.28)


def test_negative_slack_and_violations_pass_through(tmp_path, capsys):
    work = Work(tmp_path)
    work.corners["slow"]["setup_slack_slow_ns"] = "-0.25"
    work.corners["fast"]["hold_slack_fast_ns"] = "-0.031"
    work.metrics["detailedroute__route__drc_errors"] = 3
    figures = printed(work.write(), capsys)
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.031)
    assert figures["route_violations"] == 3


@pytest.mark.parametrize("value", ["nan", "INF", "1e31x", ""])
def test_garbled_slack_fails(tmp_path, capsys, value):
    work = Work(tmp_path)
    work.corners["slow"]["setup_slack_slow_ns"] = value
    assert flow.main([str(work.write())]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_missing_figure_fails(tmp_path):
    work = Work(tmp_path)
    del work.corners["fast"]["hold_slack_fast_ns"]
    assert flow.main([str(work.write())]) == 1


def test_missing_corner_log_fails(tmp_path):
    folder = Work(tmp_path).write()
    (folder / "report_typ.log").unlink()
    assert flow.main([str(folder)]) == 1


def test_missing_route_count_fails(tmp_path):
    work = Work(tmp_path)
    del work.metrics["detailedroute__route__drc_errors"]
    assert flow.main([str(work.write())]) == 1


def test_fractional_route_count_fails(tmp_path):
    work = Work(tmp_path)
    work.metrics["detailedroute__route__drc_errors"] = 2.5
    assert flow.main([str(work.write())]) == 1


def test_cut_route_metrics_fail(tmp_path):
    folder = Work(tmp_path).write()
    (folder / flow.ROUTE_METRICS).write_text((CASES / "flow_route_cut.json").read_text())
    assert flow.main([str(folder)]) == 1

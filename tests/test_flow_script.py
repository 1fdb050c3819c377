import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parents[1] / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def test_last_number_takes_the_last_line():
    text = "setup 1.5\nhold 0.2\nsetup -0.25\n"
    assert flow_run.last_number(r"(?m)^setup (\S+)$", text, "log") == -0.25
    assert flow_run.last_number(r"(?m)^hold (\S+)$", text, "log") == 0.2


@pytest.mark.parametrize("text", ["hold 0.2\n", "setup INF-ish\n"])
def test_last_number_missing_or_garbled_fails(text):
    with pytest.raises(SystemExit):
        flow_run.last_number(r"(?m)^setup (\S+)$", text, "log")


def test_metric_reads_a_number(tmp_path):
    path = tmp_path / "m.json"
    path.write_text(json.dumps({"drc": 3, "flag": True}))
    assert flow_run.metric(path, "drc") == 3
    with pytest.raises(SystemExit):
        flow_run.metric(path, "flag")
    with pytest.raises(SystemExit):
        flow_run.metric(path, "absent")
    with pytest.raises(SystemExit):
        flow_run.metric(tmp_path / "none.json", "drc")

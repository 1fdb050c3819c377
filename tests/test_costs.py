import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import costs  # noqa: E402

LOOP_DECK = "* idle\nXdut inp inn iref en tsel1 tsel0 tpin dout avdd dvdd 0 sdm\n.tran 1n 11u 0 5n uic\n"
BLOCK_DECK = "* dither testbench\nxdither ph phb en_a en_ab r1m vmid avdd 0 sdm_dither\n"


def statistics(accepted, rejected, iterations, seconds):
    return (f"No. of Data Rows : {accepted}\nAccepted timepoints = {accepted}\n\n"
            f"Rejected timepoints = {rejected}\n\nTotal iterations = {iterations}\n\n"
            f"Total analysis time (seconds) = {seconds}\n")


def run(root, bench, corner, deck, log, stem="run"):
    folder = os.path.join(root, "spec", bench, corner)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{stem}.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, f"{stem}.log"), "w") as handle:
        handle.write(log)


def test_sums_runs_of_a_bench_and_leaves_block_runs_out(tmp_path):
    run(tmp_path, "idle", "typical", LOOP_DECK, statistics(4000, 1000, 20000, 40.5))
    run(tmp_path, "idle", "slow_cold", LOOP_DECK, statistics(6000, 500, 10000, 20.25))
    run(tmp_path, "dither", "typical", BLOCK_DECK, "no statistics here\n")
    totals = costs.collect(str(tmp_path))
    assert set(totals) == {"idle"}
    assert totals["idle"]["runs"] == 2
    assert totals["idle"]["accepted"] == 10000
    assert totals["idle"]["rejected"] == 1500
    assert totals["idle"]["iterations"] == 30000
    assert totals["idle"]["seconds"] == pytest.approx(60.75)


def test_a_log_of_several_runs_counts_each(tmp_path):
    log = statistics(100, 10, 300, 1.0) + statistics(200, 20, 600, 2.0)
    run(tmp_path, "muxread", "typical", LOOP_DECK, log)
    row = costs.collect(str(tmp_path))["muxread"]
    assert (row["accepted"], row["rejected"], row["iterations"]) == (300, 30, 900)
    assert row["seconds"] == pytest.approx(3.0)


def test_the_model_bench_loop_deck_counts(tmp_path):
    deck = ".include /root/benches/harness.sp\n.tran 1n 30.5u 0 5n uic\n"
    run(tmp_path, "model", "typical", deck, statistics(9000, 900, 40000, 80.0), stem="loop")
    assert costs.collect(str(tmp_path))["model"]["accepted"] == 9000


def test_table_orders_by_cost_and_totals(tmp_path):
    run(tmp_path, "idle", "typical", LOOP_DECK, statistics(4000, 1000, 20000, 40.0))
    run(tmp_path, "offset", "typical_sample_1", LOOP_DECK, statistics(5000, 1000, 25000, 90.0))
    lines = costs.table(costs.collect(str(tmp_path))).splitlines()
    assert lines[2].startswith("| offset |") and lines[3].startswith("| idle |")
    assert lines[-1] == "| all | 2 | 9000 | 2000 | 45000 | 130 |"


def test_a_fault_rerun_is_named_with_its_fault(tmp_path):
    run(tmp_path, "idle", "typical", LOOP_DECK, statistics(4000, 1000, 20000, 40.0))
    run(os.path.join(tmp_path, "faults", "r1_half_length", "run"), "idle", "typical", LOOP_DECK,
        statistics(6000, 1500, 30000, 60.0))
    totals = costs.collect(str(tmp_path))
    assert set(totals) == {"idle", "idle (fault r1_half_length)"}
    assert totals["idle (fault r1_half_length)"]["accepted"] == 6000


def test_a_whole_loop_log_without_statistics_fails(tmp_path):
    run(tmp_path, "idle", "typical", LOOP_DECK, "No. of Data Rows : 12670\n")
    with pytest.raises(costs.CostError, match="lacks accepted"):
        costs.collect(str(tmp_path))


def test_a_garbled_statistic_fails(tmp_path):
    log = statistics(4000, 1000, 20000, 40.0).replace("Total iterations = 20000", "Total iterations = lots")
    run(tmp_path, "idle", "typical", LOOP_DECK, log)
    with pytest.raises(costs.CostError, match="iterations"):
        costs.collect(str(tmp_path))


def test_a_folder_without_whole_loop_runs_fails(tmp_path):
    run(tmp_path, "dither", "typical", BLOCK_DECK, "no statistics here\n")
    with pytest.raises(costs.CostError, match="no transient statistics"):
        costs.collect(str(tmp_path))

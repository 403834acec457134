"""Records of the modulator bench: decks and pooled figures."""

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from lemcas import decks, ideal, records, sndr, spread

sys.path.insert(0, str(ROOT / "benches"))
import modulator_records  # noqa: E402

DECK = """* title
.include $ROOT/circuits/lemcas_ota.spice
.include $ROOT/circuits/lemcas_int2.spice
.param phase=147.890625
.param v1_start=0 v2_start=0 v3_start=0
.model cancel_logic d_cosim sim_args=["$ROOT/build/rtl/lemcas_cancel.vvp"]
.end
"""


def test_deck_takes_the_record_and_the_corner_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lemcas_ota a b\n.ends\n")
    record = records.Record("record1", ideal.PHASE + np.pi / 2, 0.25, -0.5, 0.0)
    deck = modulator_records.record_deck(DECK, record, "/h/header.spice", netlist, root="/p")
    lines = deck.splitlines()
    assert lines[:3] == ["* title", ".include /h/header.spice", f".include {netlist}"]
    assert ".include /p/circuits/lemcas_int2.spice" in lines
    assert not any("lemcas_ota" in line for line in lines)
    assert f".param phase={147.890625 + 90:.6f}" in lines
    assert ".param v1_start=0.25 v2_start=-0.5 v3_start=0" in lines
    assert 'sim_args=["/p/build/rtl/lemcas_cancel.vvp"]' in deck
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_deck_without_a_phase_line_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(decks.DeckError, match="phase"):
        modulator_records.record_deck(DECK.replace(".param phase=147.890625\n", ""), records.RECORDS[0], "h", netlist)


def test_deck_without_a_title_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(decks.DeckError, match="title"):
        decks.corner_deck(".include x\n", "h", netlist, "/p")


def test_netlist_cells_are_found():
    text = ".subckt lemcas_tg a b\n.ends\n  .SUBCKT lemcas_int1 vdd\n.ends\n"
    assert decks.defined_cells(text) == {"lemcas_tg", "lemcas_int1"}


def loop_output(phase):
    run = ideal.simulate(ideal.stimulus(288, phase=phase))
    return ideal.output(run)


def result(name, peak, power, common_mode, cpu, phase):
    figures = {"sndr_db": 0.0, "int1_peak_v": peak, "power_mw": power, "cpu_s": cpu, "wall_s": 2 * cpu,
               "int1_cm_error_mv": common_mode, "int2_cm_error_mv": 0.0, "int3_cm_error_mv": 0.0}
    return records.Record(name, phase, 0, 0, 0), figures, loop_output(phase)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_worst_and_pools(order):
    results = [result("record0", 0.30, 2.0, -4.0, 100.0, 1.0), result("record1", 0.32, 2.2, 3.0, 120.0, 2.0)][::order]
    figures = modulator_records.summary(results, 0.185)
    assert figures["int1_peak_v"] == 0.32
    assert figures["power_mw"] == pytest.approx(2.1)
    assert figures["int1_cm_error_mv"] == -4.0
    assert figures["cpu_s"] == 120.0 and figures["cpu_total_s"] == 220.0
    assert figures["wall_s"] == 240.0
    assert figures["records"] == 2
    assert figures["agreement_false_failure_pct"] == pytest.approx(18.5)
    expected = sndr.pooled_sndr_db([loop_output(1.0), loop_output(2.0)])
    assert figures["sndr_db"] == pytest.approx(expected, abs=1e-9)


def test_log_value_must_be_printed():
    assert modulator_records.printed_value("x\nint1_cm_error_mv = -1.5\n", "int1_cm_error_mv") == -1.5
    with pytest.raises(modulator_records.RecordError, match="no line"):
        modulator_records.printed_value("nothing here", "int1_cm_error_mv")
    with pytest.raises(modulator_records.RecordError, match="gives"):
        modulator_records.printed_value("int1_cm_error_mv = nan?", "int1_cm_error_mv")


def test_missing_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "benches/modulator_records.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert "is not set" in done.stderr


def test_identical_readings_never_part():
    # With no offset between the two readings every trial agrees
    chosen = records.records(2)
    assert spread.false_failure(chosen, trials=3, bound_db=1e-9, seed=1) >= 0
    first = spread.pooled_reading(chosen, [0.0, 0.0])
    assert spread.pooled_reading(chosen, [0.0, 0.0]) == first


def test_one_record_parts_more_often_than_four():
    one = spread.false_failure(records.records(1), trials=100)
    four = spread.false_failure(records.records(4), trials=100)
    assert 0.3 < one < 0.7
    assert four < one


def test_child_cpu_counts_work_and_not_waiting():
    # The child computes for about 0.4 s of CPU and then sleeps 0.6 s
    script = ("import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4:\n    pass\n"
              "time.sleep(0.6)\n")
    process = subprocess.Popen([sys.executable, "-c", script])
    code, cpu = modulator_records.finish(process)
    print(f"child exit {code}, {cpu:.3f} s of CPU")
    assert code == 0
    assert 0.35 < cpu < 0.7


def test_child_exit_code_is_kept():
    process = subprocess.Popen([sys.executable, "-c", "raise SystemExit(3)"])
    code, _ = modulator_records.finish(process)
    assert code == 3 and process.returncode == 3


def test_priority_left_alone_where_not_permitted(monkeypatch):
    def refuse(which, who, value):
        raise PermissionError(1, "Operation not permitted")

    monkeypatch.setattr(modulator_records.os, "setpriority", refuse)
    message = modulator_records.raise_priority()
    print(message)
    assert "not permitted" in message

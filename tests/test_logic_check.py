"""Checks of the logic bench record, on records made from the references."""

import numpy as np
import pytest

from conftest import ROOT
from lemcas import calibration, logic_check
from loop_streams import dithered_loop

END = calibration.SEARCH_CYCLES


@pytest.fixture(scope="module")
def record():
    """A trace and its decisions as a correct lemcas_logic would write them."""
    rows = END + 40
    bits, counts = dithered_loop(rows - 1)
    loop_y1 = np.concatenate(([0], bits))
    loop_t = np.concatenate(([0], (1 << counts) - 1))
    y1_out = np.concatenate(([0], loop_y1[:-1]))
    count = np.concatenate(([0], logic_check.ones(loop_t[:-1])))
    found = calibration.search(y1_out[1:], count[1:])

    edge = np.arange(rows)
    cal_en = ((edge >= 1) & (edge <= END)).astype(np.int64)
    dither = np.zeros(rows, dtype=np.int64)
    dither[cal_en == 1] = calibration.lfsr_bits(END)
    cal_done = (edge > END).astype(np.int64)
    code = np.where(edge > END, found.code, 0)
    y = np.concatenate(([0], calibration.running_output(y1_out[1:], count[1:], code[:-1])))
    trace = dict(edge=edge, loop_y1=loop_y1, loop_t=loop_t, cal_en=cal_en, dither=dither, cal_done=cal_done,
                 y1_out=y1_out, count=count, y=y, code=code, trial=np.zeros(rows, dtype=np.int64))
    decisions = {name: np.array([getattr(step, attribute) for step in found.steps], dtype=np.int64)
                 for name, attribute in zip(logic_check.DECISION_COLUMNS,
                                            ("edge", "trial", "power_trial", "power_below", "keep"))}
    return trace, decisions, found.code


def changed(table, name, index, value):
    copy = {key: column.copy() for key, column in table.items()}
    copy[name][index] = value
    return copy


def test_correct_record_passes(record):
    trace, decisions, code = record
    failures, final, reference = logic_check.check(trace, decisions)
    print(f"code {final}, reference {reference.code}, failures {failures}")
    assert final == reference.code == code and code > 10
    assert sum(failures.values()) == 0


@pytest.mark.parametrize("name, index, value, kind", [
    ("y", END - 100, 12345, "y_formula"),
    ("y", 0, 1, "y_formula"),
    ("count", 500, 8, None),
    ("y1_out", 700, None, "input_registers"),
    ("cal_en", END + 1, 1, "cal_en_length"),
    ("cal_en", END, 0, "cal_en_length"),
    ("cal_done", END, 1, "cal_done"),
    ("dither", END + 5, 1, "dither_still"),
    ("dither", 0, 1, "dither_still"),
    ("code", 3000, 7, "code_before_end"),
    ("code", END + 20, 5, "code_after_done"),
])
def test_each_fault_is_counted(record, name, index, value, kind):
    trace, decisions, _ = record
    if value is None:
        value = 1 - trace[name][index]
    garbled = changed(trace, name, index, value)
    if kind is None:
        with pytest.raises(ValueError, match="out of range"):
            logic_check.check(garbled, decisions)
        return
    failures, _, _ = logic_check.check(garbled, decisions)
    print(f"{name}[{index}] = {value}: {failures}")
    assert failures[kind] >= 1


def test_dither_sequence_is_checked(record):
    trace, decisions, _ = record
    failures, _, _ = logic_check.check(changed(trace, "dither", 9, 1 - trace["dither"][9]), decisions)
    assert failures["dither_sequence"] == 1 and failures["dither_still"] == 0


def test_wrong_final_code_is_counted(record):
    trace, decisions, code = record
    garbled = changed(trace, "code", slice(END + 1, None), code - 1)
    failures, final, _ = logic_check.check(garbled, decisions)
    assert final == code - 1
    assert failures["final_code"] == 1


def test_each_decision_is_compared(record):
    trace, decisions, _ = record
    flipped = changed(decisions, "keep", 2, 1 - decisions["keep"][2])
    assert logic_check.check(trace, flipped)[0]["step_decision"] == 1
    power = changed(decisions, "power_below", 4, decisions["power_below"][4] + 1)
    assert logic_check.check(trace, power)[0]["step_decision"] == 1
    missing = {name: column[:-1] for name, column in decisions.items()}
    assert logic_check.check(trace, missing)[0]["step_decision"] == 1


def test_short_or_broken_trace_fails(record):
    trace, decisions, _ = record
    short = {name: column[:END] for name, column in trace.items()}
    with pytest.raises(ValueError, match="search needs"):
        logic_check.check(short, decisions)
    with pytest.raises(ValueError, match="edges"):
        logic_check.check(changed(trace, "edge", 10, 11), decisions)


def test_files(record, tmp_path, capsys):
    trace, decisions, _ = record
    trace_path, decision_path = tmp_path / "trace.txt", tmp_path / "decisions.txt"
    np.savetxt(trace_path, np.column_stack([trace[name] for name in logic_check.TRACE_COLUMNS]), fmt="%d")
    np.savetxt(decision_path, np.column_stack([decisions[name] for name in logic_check.DECISION_COLUMNS]), fmt="%d")
    assert logic_check.main([str(trace_path), str(decision_path)]) == 0
    assert "failures = 0" in capsys.readouterr().out

    garbled = ROOT / "tests" / "cases" / "logic_trace_garbled.txt"
    assert logic_check.main([str(garbled), str(decision_path)]) == 1
    assert "not all integers" in capsys.readouterr().err
    assert logic_check.main([str(tmp_path / "missing.txt"), str(decision_path)]) == 1
    assert "does not exist" in capsys.readouterr().err
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert logic_check.main([str(empty), str(decision_path)]) == 1

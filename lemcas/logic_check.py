"""Checks of the logic bench record against the calibration and cancellation references."""

import sys
from pathlib import Path

import numpy as np

from lemcas import calibration

TRACE_COLUMNS = ("edge", "loop_y1", "loop_t", "cal_en", "dither", "cal_done", "y1_out", "count", "y", "code",
                 "trial")
DECISION_COLUMNS = ("edge", "trial", "power_trial", "power_below", "keep")

KINDS = ("input_registers", "y_formula", "cal_en_length", "cal_done", "dither_still", "dither_sequence",
         "code_before_end", "code_after_done", "final_code", "step_decision")


def read_table(path, columns, allow_empty=False):
    """Integer table with one row a line, as the bench writes it."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != len(columns):
            raise ValueError(f"{path} line {number} has {len(fields)} fields, not {len(columns)}")
        try:
            rows.append([int(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number} is not all integers: {line}") from None
    if not rows and not allow_empty:
        raise ValueError(f"{path} is empty")
    table = np.array(rows, dtype=np.int64).reshape(-1, len(columns))
    return {name: table[:, index] for index, name in enumerate(columns)}


def ones(words):
    return np.array([bin(int(word)).count("1") for word in words], dtype=np.int64)


def check(trace, decisions):
    """Failures of each kind, and the codes, for a trace and its decisions."""
    rows = len(trace["edge"])
    end = calibration.SEARCH_CYCLES
    if not np.array_equal(trace["edge"], np.arange(rows)):
        raise ValueError("the trace rows are not edges 0, 1, 2 and so on")
    if rows < end + 2:
        raise ValueError(f"the trace holds {rows} rows, the search needs {end + 2}")
    if np.any((trace["loop_t"] < 0) | (trace["loop_t"] > 127)) or np.any((trace["count"] < 0) | (trace["count"] > 7)):
        raise ValueError("the trace holds a thermometer word or a count out of range")
    failures = dict.fromkeys(KINDS, 0)

    # Inputs registered one edge after the loop gives them
    failures["input_registers"] = int(
        np.count_nonzero(trace["y1_out"][1:] != trace["loop_y1"][:-1])
        + np.count_nonzero(trace["count"][1:] != ones(trace["loop_t"][:-1]))
        + int(trace["y1_out"][0] != 0) + int(trace["count"][0] != 0))

    # y of every edge from the registered samples and the code before that edge
    bits, counts, codes = trace["y1_out"][1:], trace["count"][1:], trace["code"][:-1]
    expected = calibration.running_output(bits, counts, codes)
    failures["y_formula"] = int(np.count_nonzero(trace["y"][1:] != expected) + int(trace["y"][0] != 0))

    # cal_en for exactly the search, cal_done from its end
    searching = (np.arange(rows) >= 1) & (np.arange(rows) <= end)
    failures["cal_en_length"] = int(np.count_nonzero(trace["cal_en"] != searching))
    failures["cal_done"] = int(np.count_nonzero(trace["cal_done"] != (np.arange(rows) > end)))

    # Dither from the LFSR while cal_en is high, else 0
    high = trace["cal_en"] == 1
    failures["dither_still"] = int(np.count_nonzero(trace["dither"][~high] != 0))
    failures["dither_sequence"] = int(np.count_nonzero(trace["dither"][high] != calibration.lfsr_bits(high.sum())))

    # Code 0 until the end, then fixed
    done = trace["cal_done"] == 1
    failures["code_before_end"] = int(np.count_nonzero(trace["code"][~done] != 0))
    final = int(trace["code"][-1])
    if done.any():
        first = int(np.argmax(done))
        failures["code_after_done"] = int(np.count_nonzero(trace["code"][first:] != trace["code"][first]))

    # Reference search on the same registered samples
    reference = calibration.search(bits, counts)
    failures["final_code"] = int(final != reference.code)
    expected_steps = [(step.edge, step.trial, step.power_trial, step.power_below, int(step.keep))
                      for step in reference.steps]
    found_steps = list(zip(*(decisions[name].tolist() for name in DECISION_COLUMNS)))
    for index in range(max(len(expected_steps), len(found_steps))):
        if index >= len(expected_steps) or index >= len(found_steps) or expected_steps[index] != found_steps[index]:
            failures["step_decision"] += 1
    return failures, final, reference


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m lemcas.logic_check TRACE DECISIONS", file=sys.stderr)
        return 2
    try:
        trace = read_table(arguments[0], TRACE_COLUMNS)
        decisions = read_table(arguments[1], DECISION_COLUMNS, allow_empty=True)
        print(f"checking {len(trace['edge'])} edges and {len(decisions['edge'])} decisions")
        failures, final, reference = check(trace, decisions)
    except ValueError as error:
        print(f"logic_check: {error}", file=sys.stderr)
        return 1

    steps = ", ".join(f"{step.trial}:{'keep' if step.keep else 'drop'}" for step in reference.steps)
    print(f"reference search: {steps}, code {reference.code}")
    print(f"logic code at the end: {final}")
    for kind in KINDS:
        print(f"  {kind:<16} {failures[kind]} failures")
    print(f"failures = {sum(failures.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

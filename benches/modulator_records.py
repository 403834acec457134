"""Whole-modulator records at one corner, run side by side and pooled in band."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import modulator_post  # noqa: E402
from lemcas import decks, records, sndr, spread  # noqa: E402

DECK = ROOT / "benches" / "modulator.sp"
POOLED_CORNERS = ("tt",)
COMMON_MODE = ("int1_cm_error_mv", "int2_cm_error_mv", "int3_cm_error_mv")
PRIORITY_STEPS = 5


class RecordError(Exception):
    pass


def record_deck(deck_text, record, header, netlist, root=ROOT):
    """The modulator deck of one record on the corner's header and netlist."""
    start = f".param v1_start={record.v1_start:.9g} v2_start={record.v2_start:.9g} v3_start={record.v3_start:.9g}"
    parameters = {"phase": f".param phase={record.source_phase_degrees():.6f}", "v1_start": start}
    return decks.corner_deck(deck_text, header, netlist, root, parameters)


def printed_value(log_text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log_text, flags=re.MULTILINE)
    if not found:
        raise RecordError(f"the run log holds no line '{name} = X'")
    try:
        return float(found[-1])
    except ValueError:
        raise RecordError(f"the run log gives {name} as '{found[-1]}'") from None


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    return max(values, key=abs)


def raise_priority(steps=PRIORITY_STEPS):
    """Lower this process's nice value, which the records inherit, where the system permits it."""
    before = os.getpriority(os.PRIO_PROCESS, 0)
    try:
        os.setpriority(os.PRIO_PROCESS, 0, before - steps)
    except PermissionError:
        return f"records run at nice {before}, as raising their priority is not permitted"
    return f"records run at nice {before - steps}"


def finish(process):
    """Exit code and CPU seconds of a started child, from the kernel's account of it."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_records(chosen, folder, header, netlist, vdd):
    deck_text = DECK.read_text()

    # Start every record, one thread each
    runs = []
    start = time.monotonic()
    for record in chosen:
        place = Path(folder) / record.name
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(record_deck(deck_text, record, header, netlist))
        log = open(place / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
        runs.append((record, place, process, log))
        print(f"started {record.name} at a source phase of {record.source_phase_degrees():.4f} deg", flush=True)

    # Wait for all, then read each
    failed = []
    usage = {}
    for record, place, process, log in runs:
        code, cpu = finish(process)
        usage[record.name] = (cpu, time.monotonic() - start)
        log.close()
        if code != 0:
            failed.append(f"{record.name} (ngspice exit {code}, {place / 'run.log'})")
    if failed:
        raise RecordError("ngspice failed on " + ", ".join(failed))

    results = []
    for record, place, _, _ in runs:
        table = modulator_post.read_table(place / "modulator.txt")
        figures, output = modulator_post.analyse_record(table, vdd)
        log_text = (place / "run.log").read_text()
        figures["cpu_s"], figures["wall_s"] = usage[record.name]
        for name in COMMON_MODE:
            figures[name] = printed_value(log_text, name)
        results.append((record, figures, output))
        print(f"{record.name}: {figures['sndr_db']:.2f} dB alone, {figures['cpu_s']:.0f} s of CPU", flush=True)
    return results


def summary(results, false_failure=None):
    """Figures of the bench from the figures and outputs of its records."""
    outputs = [output for _, _, output in results]
    figures = {"sndr_db": sndr.pooled_sndr_db(outputs, modulator_post.STARTUP_CYCLES)}
    for record, record_figures, _ in results:
        figures[f"sndr_db_{record.name}"] = record_figures["sndr_db"]
    figures["records"] = len(results)
    figures["int1_peak_v"] = max(record_figures["int1_peak_v"] for _, record_figures, _ in results)
    figures["power_mw"] = float(np.mean([record_figures["power_mw"] for _, record_figures, _ in results]))
    for name in COMMON_MODE:
        figures[name] = worst_magnitude(record_figures[name] for _, record_figures, _ in results)
    figures["cpu_s"] = max(record_figures["cpu_s"] for _, record_figures, _ in results)
    figures["cpu_total_s"] = sum(record_figures["cpu_s"] for _, record_figures, _ in results)
    figures["wall_s"] = max(record_figures["wall_s"] for _, record_figures, _ in results)
    if false_failure is not None:
        figures["agreement_false_failure_pct"] = 100 * false_failure
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"modulator_records: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    except ValueError:
        print("modulator_records: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 2

    # Pool the records at the typical corner, and run the first alone elsewhere
    pooled = corner in POOLED_CORNERS
    chosen = records.RECORDS if pooled else records.RECORDS[:1]
    print(f"running {len(chosen)} modulator records at {corner}", flush=True)
    print(raise_priority(), flush=True)
    try:
        results = run_records(chosen, folder, header, netlist, vdd)
        false_failure = None
        if pooled:
            false_failure = spread.false_failure(chosen)
            print(f"two faithful readings of these records part by over 3 dB in {100 * false_failure:.1f} % of trials "
                  "(ideal loop)", flush=True)
        figures = summary(results, false_failure)
    except (RecordError, decks.DeckError, modulator_post.PostError, sndr.MeasurementError, OSError, ValueError) as error:
        print(f"modulator_records: {error}", file=sys.stderr)
        return 1

    return modulator_post.print_figures(figures, "modulator_records")


if __name__ == "__main__":
    sys.exit(main())

"""Figures of one modulator record, read from synthetic runs."""

import sys

import numpy as np
import pytest

from conftest import ROOT
from lemcas import cancel, ideal, sndr

sys.path.insert(0, str(ROOT / "benches"))
import modulator_post  # noqa: E402

FAILURES = (modulator_post.PostError, sndr.MeasurementError)

PERIOD = 62.5e-9
CYCLES = 294
VDD = 1.2
OFFSETS = np.array([0.0, 0.5, 3.0, 3.2, 10.0, 20.0, 31.25, 31.45, 32.25, 32.45, 45.0, 62.3]) * 1e-9
HEADER = ["time", "v(y1)", *(f"v(t{index})" for index in range(7)), *(f"v(yd{index})" for index in range(18)),
          "v(v1p)", "v(v1n)", "v(v2p)", "v(v2n)", "v(v3p)", "v(v3n)", "ivdd", "irefp", "irefn", "vsup", "vrefp", "vrefn"]

# Supply current of 1 mA, 1.5 mA while clk is high, with 0.2 ns ramps
SUPPLY_AVERAGE = 1e-3 + 0.5e-3 * (62.3 - 31.45 + 0.2) / 62.5
REFERENCE_CURRENTS = (20e-6, -5e-6)
EXPECTED_POWER_MW = 1e3 * (VDD * SUPPLY_AVERAGE + 0.8 * REFERENCE_CURRENTS[0] + 0.4 * REFERENCE_CURRENTS[1])


@pytest.fixture(scope="module")
def loop():
    return ideal.simulate(ideal.stimulus(CYCLES))


def held(sequence, index):
    """sequence[index], 0 before the start."""
    return np.where(index >= 0, sequence[np.clip(index, 0, None)], 0)


def synthetic_table(record, latency=2, spikes=((100, 0.35), (200, -0.30), (10, 0.5))):
    cycle = np.repeat(np.arange(CYCLES), OFFSETS.size)
    offset = np.tile(OFFSETS, CYCLES)
    time = cycle * PERIOD + offset

    # Strobed outputs change 3 ns after the falling edge that ends each cycle
    strobed = cycle - np.where(offset >= 3.2e-9, 1, 2)
    y1_bits = ((record.y1 + 1) // 2).astype(np.int64)
    words = (1 << record.count) - 1
    columns = {"y1": held(y1_bits, strobed)}
    for index in range(7):
        columns[f"t{index}"] = held((words >> index) & 1, strobed)

    # y follows the rising edge of clk, one register behind the sampled inputs
    expected = cancel.to_unsigned(cancel.reference(y1_bits, record.count))
    registered = cycle - np.where(offset >= 32.45e-9, latency, latency + 1)
    for index in range(18):
        columns[f"yd{index}"] = held((expected >> index) & 1, registered)
    table = {name: VDD * np.asarray(values, dtype=float) for name, values in columns.items()}

    # Integrators hold a scaled copy of the loop state, plus spikes
    swing = 0.25 * record.v1[cycle] * ideal.REFERENCE_V
    for spike_cycle, volts in spikes:
        swing = np.where((cycle == spike_cycle) & (offset == 10e-9), volts, swing)
    table["v1p"], table["v1n"] = VDD / 2 + swing / 2, VDD / 2 - swing / 2
    table["v2p"], table["v2n"] = VDD / 2 + 0.1 * record.v2[cycle], VDD / 2 - 0.1 * record.v2[cycle]
    table["v3p"], table["v3n"] = VDD / 2 + 0.1 * record.v3[cycle], VDD / 2 - 0.1 * record.v3[cycle]

    # Draw 10 mA outside the measured cycles, so that a wrong window shows
    supply = np.where(offset >= 31.45e-9, 1.5e-3, 1e-3)
    measured = (cycle >= 32) & (cycle < 288) | (cycle == 288) & (offset == 0)
    table["ivdd"] = np.where(measured, supply, 10e-3)
    table["irefp"] = np.full(time.size, REFERENCE_CURRENTS[0])
    table["irefn"] = np.full(time.size, REFERENCE_CURRENTS[1])
    table["vsup"] = np.full(time.size, VDD)
    table["vrefp"] = np.full(time.size, 0.8)
    table["vrefn"] = np.full(time.size, 0.4)
    table["time"] = time
    return table


def write_run(folder, table, header=HEADER):
    names = [word[2:-1] if word.startswith("v(") else word for word in header]
    data = np.column_stack([table[name] for name in names])
    np.savetxt(folder / "modulator.txt", data, fmt="%.9e", header=" ".join(header), comments="")


def read_figures(folder, vdd=VDD):
    print(f"reading {folder / 'modulator.txt'}")
    table = modulator_post.read_table(folder / "modulator.txt")
    figures, _ = modulator_post.analyse_record(table, vdd)
    print(figures)
    return figures


def test_known_figures(loop, tmp_path):
    write_run(tmp_path, synthetic_table(loop))
    figures = read_figures(tmp_path)
    assert set(figures) == {"sndr_db", "int1_peak_v", "power_mw"}

    expected_sndr = sndr.sndr_db(ideal.output(loop)[32:288])
    assert figures["sndr_db"] == pytest.approx(expected_sndr, abs=1e-4)
    assert 60 < figures["sndr_db"] < 80
    assert figures["int1_peak_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(EXPECTED_POWER_MW, rel=1e-6)


def test_negative_peak_is_worst(loop, tmp_path):
    write_run(tmp_path, synthetic_table(loop, spikes=((100, -0.35), (200, 0.30), (10, -0.5))))
    figures = read_figures(tmp_path)
    assert figures["int1_peak_v"] == pytest.approx(0.35, abs=1e-6)


def test_other_latency_is_found(loop, tmp_path, capsys):
    write_run(tmp_path, synthetic_table(loop, latency=3))
    figures = read_figures(tmp_path)
    assert "latency of 3 cycles" in capsys.readouterr().out
    assert figures["sndr_db"] == pytest.approx(sndr.sndr_db(ideal.output(loop)[32:288]), abs=1e-4)


def test_wrong_output_bit_fails(loop, tmp_path):
    table = synthetic_table(loop)
    flipped = (table["time"] > 150.1 * PERIOD) & (table["time"] < 151.1 * PERIOD)
    table["yd11"] = np.where(flipped, VDD - table["yd11"], table["yd11"])
    write_run(tmp_path, table)
    with pytest.raises(FAILURES, match="disagrees with the reference"):
        read_figures(tmp_path)


def test_garbled_quantizer_bit_fails(loop, tmp_path):
    table = synthetic_table(loop)
    flipped = (table["time"] > 120.1 * PERIOD) & (table["time"] < 121.1 * PERIOD)
    table["t3"] = np.where(flipped, VDD - table["t3"], table["t3"])
    write_run(tmp_path, table)
    with pytest.raises(FAILURES, match="disagrees with the reference"):
        read_figures(tmp_path)


def break_text(folder, change):
    path = folder / "modulator.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


@pytest.mark.parametrize("case, message", [
    ("no record", "cannot read"),
    ("missing column", "lacks the columns ivdd"),
    ("header only", "no data"),
    ("empty", "is empty"),
    ("garbled number", "not all numbers"),
    ("short row", "fields"),
    ("not finite", "not finite"),
    ("too few cycles", "cycles"),
    ("wrong supply", "not the corner"),
])
def test_broken_inputs_fail(loop, tmp_path, case, message):
    table = synthetic_table(loop)
    header = [word for word in HEADER if word != "ivdd"] if case == "missing column" else HEADER
    write_run(tmp_path, table, header=header)

    if case == "no record":
        (tmp_path / "modulator.txt").unlink()
    elif case == "header only":
        break_text(tmp_path, lambda lines: lines[:1])
    elif case == "empty":
        (tmp_path / "modulator.txt").write_text("")
    elif case == "garbled number":
        break_text(tmp_path, lambda lines: lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:])
    elif case == "short row":
        break_text(tmp_path, lambda lines: lines[:500] + [" ".join(lines[500].split()[:-1])] + lines[501:])
    elif case == "not finite":
        break_text(tmp_path, lambda lines: lines[:500] + [lines[500].replace(lines[500].split()[30], "nan", 1)] + lines[501:])
    elif case == "too few cycles":
        break_text(tmp_path, lambda lines: lines[:1 + 250 * OFFSETS.size])

    with pytest.raises(FAILURES, match=message):
        read_figures(tmp_path, vdd=1.08 if case == "wrong supply" else VDD)


def test_figures_print_as_name_and_value(capsys):
    assert modulator_post.print_figures({"sndr_db": 67.79512, "cpu_s": 1385.0}, "modulator_records") == 0
    printed = capsys.readouterr().out.splitlines()
    print(printed)
    assert printed == ["sndr_db = 67.7951", "cpu_s = 1385"]


def test_figure_that_is_not_finite_is_refused(capsys):
    assert modulator_post.print_figures({"sndr_db": 67.8, "power_mw": float("nan")}, "modulator_records") == 1
    captured = capsys.readouterr()
    assert "power_mw is not finite" in captured.err
    assert captured.out == ""

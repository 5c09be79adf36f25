"""IIP3 bench measurement tests."""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from pennant.benches import iip3 as iip3_deck
from pennant.measure import MeasureError, iip3
from pennant.operating import Launcher, find_ngspice

REPOSITORY = Path(__file__).resolve().parents[1]
LIMITS = REPOSITORY / "signoff" / "pga.limits.toml"

# Record of the deck: 2500 steps of 2 ns after 1 us of settling, and the last sample
SAMPLES = 2500
FIRST, SECOND = iip3_deck.TONES_HZ
PRODUCTS_HZ = (2 * FIRST - SECOND, 2 * SECOND - FIRST)

# Gains near the block's, used to build output records
GAINS = {31: 11.6, 0: 0.077}


def times(samples=SAMPLES, start=1e-6, duration=None):
    # Uniform times over one period of the grid, both ends included
    duration = duration or iip3_deck.record_s()
    return start + duration * np.arange(samples + 1) / samples


def tones(time, parts):
    """Sum of sines, from {frequency: amplitude}."""
    return sum(amplitude * np.sin(2 * math.pi * frequency * time) for frequency, amplitude in parts.items())


def with_floor(time, values, floor):
    """Values with a bin of the given amplitude at every frequency of the record that is not already used."""
    if not floor:
        return values
    count = len(time) - 1
    used = {round(frequency * iip3_deck.record_s()) for frequency in (*iip3_deck.TONES_HZ, *PRODUCTS_HZ)}
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    for index in range(1, count // 2):
        if index not in used:
            spectrum[index] = floor * count / 2
    periodic = np.fft.irfft(spectrum, count)
    return values + np.append(periodic, periodic[0])


def tone_record(code, input_amplitude=None, products=None, floor=0.0, gain=None):
    """Times, inputs and outputs of one code, with given third-order products at the output."""
    time = times()
    input_amplitude = input_amplitude or iip3_deck.LEVELS[code]
    fundamental = (gain or GAINS[code]) * input_amplitude
    low, high = products or (1e-3 * fundamental, 1e-3 * fundamental)
    inputs = tones(time, {FIRST: input_amplitude, SECOND: input_amplitude})
    outputs = tones(time, {FIRST: fundamental, SECOND: fundamental, PRODUCTS_HZ[0]: low, PRODUCTS_HZ[1]: high})
    return time, inputs, with_floor(time, outputs, floor)


def cubic_record(code, linear, cubic):
    """Record of y = linear x + cubic x^3 driven by the deck's two tones of this code."""
    time = times()
    level = iip3_deck.LEVELS[code]
    inputs = tones(time, {FIRST: level, SECOND: level})
    return time, inputs, linear * inputs + cubic * inputs ** 3


def write_record(folder, records=None, order=None, extra_line=None):
    """Write the record file as wrdata does, one block a code in the deck's order."""
    records = records or {code: tone_record(code) for code in iip3_deck.LEVELS}
    lines = []
    for code in order or records:
        for time, value_in, value_out in zip(*records[code]):
            lines.append(f" {time:.10e}  {code:.10e}  {value_in:.10e}  {value_out:.10e} ")
    if extra_line is not None:
        lines.append(extra_line)
    (folder / iip3_deck.RECORD_FILE).write_text("\n".join(lines) + "\n")
    return folder


def expected_dbm(input_amplitude, fundamental, product):
    # Intercept by the textbook, power of one tone across 50 ohm
    power_in = 10 * math.log10((input_amplitude / math.sqrt(2)) ** 2 / 50 / 1e-3)
    return power_in + (20 * math.log10(fundamental) - 20 * math.log10(product)) / 2


def product_for(code, target_dbm):
    # Product amplitude that puts the intercept of the code at the target
    level = iip3_deck.LEVELS[code]
    fundamental = GAINS[code] * level
    power_in = 10 * math.log10(level ** 2 / 2 / 50 / 1e-3)
    return fundamental / 10 ** ((target_dbm - power_in) / 10)


def row_limit(figure):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row for row in rows if row["figure"] == figure)["min"]


# Normal figures

def test_tones_give_the_textbook_intercept(tmp_path):
    print("tones at the deck's levels with products at -60 dBc")
    figures = iip3.measure(write_record(tmp_path))
    for name, code in iip3.FIGURES.items():
        level = iip3_deck.LEVELS[code]
        fundamental = GAINS[code] * level
        assert figures[name] == pytest.approx(expected_dbm(level, fundamental, 1e-3 * fundamental), abs=1e-6)


def test_one_tone_of_1_v_is_10_dbm():
    print("1 V amplitude across 50 ohm is 10 mW")
    assert iip3.dbm(1.0) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("linear, cubic", [(11.6, -15000.0), (11.6, 15000.0)])
def test_cubic_at_code_31(tmp_path, linear, cubic):
    expected = iip3.dbm(math.sqrt(4 / 3 * abs(linear / cubic)))
    print(f"y = {linear} x + {cubic} x^3 at code 31, intercept {expected:.3f} dBm")
    records = {31: cubic_record(31, linear, cubic), 0: tone_record(0)}
    assert iip3.measure(write_record(tmp_path, records))["top_dbm"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("linear, cubic", [(0.077, -0.8), (0.077, 0.8)])
def test_cubic_at_code_0(tmp_path, linear, cubic):
    expected = iip3.dbm(math.sqrt(4 / 3 * abs(linear / cubic)))
    print(f"y = {linear} x + {cubic} x^3 at code 0, intercept {expected:.3f} dBm")
    records = {31: tone_record(31), 0: cubic_record(0, linear, cubic)}
    assert iip3.measure(write_record(tmp_path, records))["bottom_dbm"] == pytest.approx(expected, abs=0.02)


# Limits just past

@pytest.mark.parametrize("code, name, figure, offset", [
    (31, "top_dbm", "iip3.top_dbm", -0.01), (31, "top_dbm", "iip3.top_dbm", 0.01),
    (0, "bottom_dbm", "iip3.bottom_dbm", -0.01), (0, "bottom_dbm", "iip3.bottom_dbm", 0.01),
])
def test_intercept_just_past_the_row(tmp_path, code, name, figure, offset):
    target = row_limit(figure) + offset
    print(f"code {code} with its intercept at {target:.2f} dBm against the row of at least {row_limit(figure)} dBm")
    product = product_for(code, target)
    records = {other: tone_record(other) for other in iip3_deck.LEVELS}
    records[code] = tone_record(code, products=(product, product))
    value = iip3.measure(write_record(tmp_path, records))[name]
    assert value == pytest.approx(target, abs=1e-6)
    assert (value >= row_limit(figure)) == (offset > 0)


@pytest.mark.parametrize("margin_db, passes", [(40.1, True), (39.9, False)])
def test_product_just_past_the_floor_margin(tmp_path, margin_db, passes):
    print(f"products {margin_db} dB above a flat floor of bins")
    floor = 1e-9
    product = floor * 10 ** (margin_db / 20)
    records = {code: tone_record(code) for code in iip3_deck.LEVELS}
    records[31] = tone_record(31, products=(product, product / 2), floor=floor)
    folder = write_record(tmp_path, records)
    if passes:
        fundamental = GAINS[31] * iip3_deck.LEVELS[31]
        expected = expected_dbm(iip3_deck.LEVELS[31], fundamental, product)
        assert iip3.measure(folder)["top_dbm"] == pytest.approx(expected, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="code 31: the third-order product lies within 40 dB"):
            iip3.measure(folder)


@pytest.mark.parametrize("level_dbc, passes", [(-30.1, True), (-29.9, False)])
def test_product_just_past_the_compression_ceiling(tmp_path, level_dbc, passes):
    print(f"products at {level_dbc} dBc at code 0")
    fundamental = GAINS[0] * iip3_deck.LEVELS[0]
    product = fundamental * 10 ** (level_dbc / 20)
    records = {code: tone_record(code) for code in iip3_deck.LEVELS}
    records[0] = tone_record(0, products=(product, product))
    folder = write_record(tmp_path, records)
    if passes:
        expected = expected_dbm(iip3_deck.LEVELS[0], fundamental, product)
        assert iip3.measure(folder)["bottom_dbm"] == pytest.approx(expected, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="code 0: the third-order product stands at -29.9 dBc"):
            iip3.measure(folder)


# Larger product in both orders

@pytest.mark.parametrize("low, high", [(2e-5, 1e-5), (1e-5, 2e-5)])
def test_larger_product_in_both_orders(tmp_path, low, high):
    print(f"2 f1 - f2 of {low * 1e6:g} uV and 2 f2 - f1 of {high * 1e6:g} uV at code 31")
    records = {code: tone_record(code) for code in iip3_deck.LEVELS}
    records[31] = tone_record(31, products=(low, high))
    fundamental = GAINS[31] * iip3_deck.LEVELS[31]
    expected = expected_dbm(iip3_deck.LEVELS[31], fundamental, 2e-5)
    assert iip3.measure(write_record(tmp_path, records))["top_dbm"] == pytest.approx(expected, abs=1e-6)


def test_codes_in_the_other_order(tmp_path):
    print("code 0 written before code 31")
    records = {31: tone_record(31, products=(1e-5, 1e-5)), 0: tone_record(0, products=(1e-6, 1e-6))}
    forward = iip3.measure(write_record(tmp_path, records))
    backward = iip3.measure(write_record(tmp_path, records, order=(0, 31)))
    assert forward == pytest.approx(backward, abs=1e-9)
    assert forward["top_dbm"] != pytest.approx(forward["bottom_dbm"], abs=1.0)


# Missing, truncated and garbled input

def test_missing_file_fails(tmp_path):
    print("empty run folder")
    with pytest.raises(MeasureError, match="does not exist"):
        iip3.measure(tmp_path)


def test_run_cut_before_code_0_fails(tmp_path):
    print("record of code 31 only")
    with pytest.raises(MeasureError, match="has no code 0"):
        iip3.measure(write_record(tmp_path, {31: tone_record(31)}))


def test_record_cut_short_fails(tmp_path):
    print("record of code 0 cut after two thirds of its samples")
    write_record(tmp_path)
    path = tmp_path / iip3_deck.RECORD_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) - (SAMPLES + 1) // 3]) + "\n")
    with pytest.raises(MeasureError, match="code 0: the record of .* us is not a whole number of periods"):
        iip3.measure(tmp_path)


def test_line_cut_in_the_middle_fails(tmp_path):
    print("last line cut after its second column")
    write_record(tmp_path)
    path = tmp_path / iip3_deck.RECORD_FILE
    lines = path.read_text().splitlines()
    lines[-1] = "  ".join(lines[-1].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="has 2 columns, 4 expected"):
        iip3.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    print("an error line in the record file")
    with pytest.raises(MeasureError, match="columns"):
        iip3.measure(write_record(tmp_path, extra_line="Error: no such vector output"))


def test_text_in_a_column_fails(tmp_path):
    print("a value written as text")
    with pytest.raises(MeasureError, match="not numbers"):
        iip3.measure(write_record(tmp_path, extra_line=" 7e-06  0  nan?  1e-3 "))


def test_code_outside_the_deck_fails(tmp_path):
    print("a code 5 block")
    records = {code: tone_record(code) for code in iip3_deck.LEVELS}
    records[5] = tone_record(31)
    with pytest.raises(MeasureError, match="code 5, which the deck does not run"):
        iip3.measure(write_record(tmp_path, records))


def test_repeated_code_fails(tmp_path):
    print("code 31 again after code 0")
    write_record(tmp_path)
    path = tmp_path / iip3_deck.RECORD_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + lines[:3]) + "\n")
    with pytest.raises(MeasureError, match="code 31 in two places"):
        iip3.measure(tmp_path)


def test_times_out_of_order_fail(tmp_path):
    print("two samples of code 31 swapped")
    write_record(tmp_path)
    path = tmp_path / iip3_deck.RECORD_FILE
    lines = path.read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="out of order"):
        iip3.measure(tmp_path)


def test_uneven_step_fails(tmp_path):
    print("a record on the simulator's own steps, not linearized")
    time, inputs, outputs = tone_record(31)
    time = time.copy()
    time[5] += 0.3 * (time[6] - time[5])
    records = {31: (time, inputs, outputs), 0: tone_record(0)}
    with pytest.raises(MeasureError, match="code 31: the record is not on a uniform step"):
        iip3.measure(write_record(tmp_path, records))


def test_record_too_coarse_for_the_products_fails(tmp_path):
    print("a record of 4 steps, whose Nyquist frequency is 400 kHz")
    time = times(samples=4)
    record = (time, tones(time, {FIRST: 1e-3}), tones(time, {FIRST: 1e-2}))
    with pytest.raises(MeasureError, match="above the Nyquist frequency"):
        iip3.measure(write_record(tmp_path, {31: record, 0: tone_record(0)}))


def test_input_without_tones_fails(tmp_path):
    print("input column of zeros at code 0")
    time, _, outputs = tone_record(0)
    records = {31: tone_record(31), 0: (time, np.zeros_like(time), outputs)}
    with pytest.raises(MeasureError, match="code 0: the input carries no tone"):
        iip3.measure(write_record(tmp_path, records))


# Deck text

def test_deck_text():
    print("iip3 deck at vcm 1.268 V")
    text = iip3_deck.deck(1.268)
    lines = text.splitlines()
    assert lines[0].startswith("* IIP3 bench of pga")
    assert "xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 vcm ibias pga" in lines
    assert "vtone1 tone1 0 dc 0 sin(0 1 1e+06)" in lines and "vtone2 tones tone1 dc 0 sin(0 1 1.2e+06)" in lines
    assert "einp inp vcm diff 0 0.5" in lines and "einn inn vcm diff 0 -0.5" in lines
    assert "compose codes values 31 0" in lines
    assert "compose levels values 0.001 0.01" in lines
    assert "  alter elevel gain = $&amplitude" in lines
    assert "  tran 2e-09 6e-06 1e-06 2e-09" in lines
    assert f"  wrdata {iip3_deck.RECORD_FILE} code_column input output" in lines
    assert "set num_threads=1" in lines
    assert not any(line.lower().startswith((".lib", ".include")) for line in lines)


def test_tones_and_products_fall_on_bins():
    print("f1, f2 and both products on the 200 kHz grid, within the record's Nyquist bin")
    record = iip3_deck.record_s()
    steps = record / iip3_deck.STEP_S
    assert steps == pytest.approx(round(steps), abs=1e-9)
    for frequency in (*iip3_deck.TONES_HZ, *PRODUCTS_HZ):
        periods = frequency * record
        assert periods == pytest.approx(round(periods), abs=1e-9)
        assert 0 < round(periods) < steps / 2
    assert len({round(frequency * record) for frequency in (*iip3_deck.TONES_HZ, *PRODUCTS_HZ)}) == 4


def test_figures_cover_the_codes_of_the_deck():
    print("top and bottom figures name the two codes the deck runs")
    assert sorted(iip3.FIGURES.values()) == sorted(iip3_deck.LEVELS)


# The deck's stimulus and control lines around a cubic behavioural source in ngspice

CUBIC = {31: (11.6, -15000.0), 0: (0.077, 0.8)}


def test_cubic_source_through_the_deck_lines(tmp_path):
    (top_linear, top_cubic), (bottom_linear, bottom_cubic) = CUBIC[31], CUBIC[0]
    print("ngspice run of a cubic B source, whose coefficients follow g4, with the deck's tones and control")
    select = "(v(g4) / v(vdd))"
    linear = f"({bottom_linear} + ({top_linear} - {bottom_linear}) * {select})"
    cubic = f"({bottom_cubic} + ({top_cubic} - {bottom_cubic}) * {select})"
    lines = [
        "* cubic source through the iip3 deck's lines",
        "vsupply vdd 0 1.8",
        "vvcm vcm 0 1.268",
        *[f"v{bit} {bit} 0 0" for bit in ("g4", "g3", "g2", "g1", "g0")],
        f"bcubic outp outn v = {linear} * v(inp,inn) + {cubic} * v(inp,inn) * v(inp,inn) * v(inp,inn)",
        "rreturn outn 0 1k",
        *iip3_deck.stimulus_lines(),
        *iip3_deck.control_lines(),
        ".end",
    ]
    Launcher(find_ngspice(), "").run(tmp_path, "cubic", "\n".join(lines) + "\n")

    figures = iip3.measure(tmp_path)
    for name, code in iip3.FIGURES.items():
        linear_value, cubic_value = CUBIC[code]
        expected = iip3.dbm(math.sqrt(4 / 3 * abs(linear_value / cubic_value)))
        print(f"code {code}: {figures[name]:.3f} dBm measured, {expected:.3f} dBm from sqrt(4/3 |a1/a3|)")
        assert figures[name] == pytest.approx(expected, abs=0.05)

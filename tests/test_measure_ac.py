"""AC bench measurement tests."""

import math
import re

import pytest

from pennant import cli, law
from pennant.benches import ac as ac_deck
from pennant.measure import MeasureError, ac, figure_lines
from pennant.operating import CODES

# Sweep of the deck: 20 points a decade from 100 kHz to 1 GHz
FREQUENCIES = [1e5 * 10 ** (index / 20) for index in range(81)]


def ideal_gains():
    # Gains of the ideal law, k = 6 and beta = 22/6
    return law.gains_db(6, 22 / 6)


def one_pole(gain_db, corner_hz):
    # Gain in dB of a single pole at each sweep frequency
    return [gain_db - 10 * math.log10(1 + (frequency / corner_hz) ** 2) for frequency in FREQUENCIES]


def write_run(folder, gains=None, supplies=None, shapes=None, drop_code=None, extra_line=None):
    """Write the supply and gain files as the deck does, from gains in dB and currents in A."""
    gains = gains or ideal_gains()
    supplies = supplies or [1.45e-3] * len(CODES)
    shapes = shapes or {}
    supply_lines = ["code supply_a"]
    gain_lines = []
    for code in CODES:
        if code == drop_code:
            continue
        supply_lines.append(f"{code} {supplies[code]:.9e}")
        sweep = shapes.get(code) or one_pole(gains[code], 200e6)
        for frequency, value in zip(FREQUENCIES, sweep):
            gain_lines.append(f" {frequency:.10e}  {code:.10e}  {value:.10e} ")
    if extra_line:
        gain_lines.append(extra_line)
    (folder / ac_deck.SUPPLY_FILE).write_text("\n".join(supply_lines) + "\n")
    (folder / ac_deck.GAIN_FILE).write_text("\n".join(gain_lines) + "\n")
    return folder


# Normal figures

def test_ideal_law_gives_the_hand_values(tmp_path):
    print("ideal law through the measurement: gain error 0.370 dB, span 44.3 dB")
    figures = ac.measure(write_run(tmp_path))
    assert figures["gain_error_db"] == pytest.approx(0.370, abs=0.0005)
    assert figures["span_db"] == pytest.approx(44.3, abs=0.05)
    assert figures["codes_monotonic"] == 32
    assert figures["supply_ma"] == pytest.approx(1.45)


def test_bandwidth_of_a_single_pole(tmp_path):
    print("code 31 with one pole at 25 MHz")
    gains = ideal_gains()
    figures = ac.measure(write_run(tmp_path, shapes={31: one_pole(gains[31], 25e6)}))
    assert figures["bw_top_mhz"] == pytest.approx(25.0, rel=0.01)


def test_bandwidth_just_under_the_row(tmp_path):
    print("code 31 with one pole at 19.9 MHz, just under the 20 MHz row")
    gains = ideal_gains()
    figures = ac.measure(write_run(tmp_path, shapes={31: one_pole(gains[31], 19.9e6)}))
    assert 19.7 < figures["bw_top_mhz"] < 20.0


def test_peaking_of_a_resonance():
    print("second-order low pass with Q = 1, against its closed form")
    quality, natural = 1.0, 100e6
    gains = [20 * math.log10(1 / abs(complex(1 - (f / natural) ** 2, f / natural / quality))) for f in FREQUENCIES]
    expected = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    assert ac.peaking_db(FREQUENCIES, gains) == pytest.approx(expected, abs=0.02)


# Limits just past

def test_gain_error_just_past_the_row(tmp_path):
    print("a pattern apart from the line, 1.001 dB at codes 0, 15, 16 and 31")
    line = [-22.0 + 1.4 * code for code in CODES]
    pattern = {0: 1.001, 31: 1.001, 15: -1.001, 16: -1.001}
    gains = [value + pattern.get(code, 0.0) for code, value in enumerate(line)]
    figures = ac.measure(write_run(tmp_path, gains=gains))
    assert figures["gain_error_db"] == pytest.approx(1.001, abs=1e-6)


def test_one_falling_step_counts_31(tmp_path):
    print("code 20 below code 19")
    gains = ideal_gains()
    gains[20] = gains[19] - 0.01
    assert ac.measure(write_run(tmp_path, gains=gains))["codes_monotonic"] == 31


def test_span_just_under_the_row(tmp_path):
    print("span of 35.99 dB")
    gains = [-18.0 + 35.99 * code / 31 for code in CODES]
    assert ac.measure(write_run(tmp_path, gains=gains))["span_db"] == pytest.approx(35.99, abs=1e-6)


def test_peaking_just_past_the_row(tmp_path):
    print("one code with a bump of 1.001 dB at 100 MHz")
    gains = ideal_gains()
    shape = [gains[5] + (1.001 if abs(frequency / 1e8 - 1) < 1e-6 else 0.0) for frequency in FREQUENCIES]
    assert ac.measure(write_run(tmp_path, shapes={5: shape}))["peaking_db"] == pytest.approx(1.001, abs=1e-6)


def test_supply_just_past_the_row(tmp_path):
    print("one code at 2.001 mA")
    supplies = [1.5e-3] * len(CODES)
    supplies[7] = 2.001e-3
    assert ac.measure(write_run(tmp_path, supplies=supplies))["supply_ma"] == pytest.approx(2.001)


# Greatest value in both orders

@pytest.mark.parametrize("first, second", [(0.4, 0.9), (0.9, 0.4)])
def test_largest_peaking_in_both_orders(tmp_path, first, second):
    print(f"bumps of {first} dB at code 2 and {second} dB at code 29")
    gains = ideal_gains()
    shapes = {}
    for code, bump in ((2, first), (29, second)):
        shapes[code] = [gains[code] + (bump if abs(frequency / 1e8 - 1) < 1e-6 else 0.0) for frequency in FREQUENCIES]
    assert ac.measure(write_run(tmp_path, shapes=shapes))["peaking_db"] == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.6e-3, 1.9e-3), (1.9e-3, 1.6e-3)])
def test_largest_supply_in_both_orders(tmp_path, first, second):
    print(f"{first} A at code 0 and {second} A at code 31")
    supplies = [1.5e-3] * len(CODES)
    supplies[0], supplies[31] = first, second
    assert ac.measure(write_run(tmp_path, supplies=supplies))["supply_ma"] == pytest.approx(1.9)


# Missing and garbled input

def test_missing_files_fail(tmp_path):
    print("empty run folder")
    with pytest.raises(MeasureError, match="does not exist"):
        ac.measure(tmp_path)


def test_missing_code_fails(tmp_path):
    print("run cut before code 31")
    with pytest.raises(MeasureError, match="has no code 31"):
        ac.measure(write_run(tmp_path, drop_code=31))


def test_garbled_line_fails(tmp_path):
    print("a line of text in the gain file")
    with pytest.raises(MeasureError, match="columns"):
        ac.measure(write_run(tmp_path, extra_line="Error: no such vector gain_db"))


def test_value_that_is_not_finite_fails(tmp_path):
    print("a nan gain")
    write_run(tmp_path)
    path = tmp_path / ac_deck.GAIN_FILE
    lines = path.read_text().splitlines()
    words = lines[100].split()
    lines[100] = f" {words[0]}  {words[1]}  nan "
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not finite"):
        ac.measure(tmp_path)


def test_supply_file_without_header_fails(tmp_path):
    print("supply file without its header line")
    write_run(tmp_path)
    path = tmp_path / ac_deck.SUPPLY_FILE
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(MeasureError, match="not the header"):
        ac.measure(tmp_path)


def test_repeated_code_fails(tmp_path):
    print("code 3 again at the end of the gain file")
    write_run(tmp_path, extra_line=f" 1.0e+09  3.0  -20.0 ")
    with pytest.raises(MeasureError, match="code 3 in two places"):
        ac.measure(tmp_path)


def edit_frequency(folder, code, index, frequency):
    # Write one frequency of one code's sweep
    path = folder / ac_deck.GAIN_FILE
    lines = path.read_text().splitlines()
    row = [number for number, line in enumerate(lines) if float(line.split()[1]) == code][index]
    words = lines[row].split()
    lines[row] = f" {frequency:.10e}  {words[1]}  {words[2]} "
    path.write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("code, first", [(0, 0.0), (0, -1e5), (7, 0.0)])
def test_sweep_from_zero_or_below_fails(tmp_path, code, first):
    print(f"code {code} swept from {first:g} Hz")
    folder = edit_frequency(write_run(tmp_path), code, 0, first)
    with pytest.raises(MeasureError, match=f"sweeps code {code} from {first:g} Hz"):
        ac.measure(folder)


def test_command_on_a_sweep_from_zero_fails_in_one_line(tmp_path, capsys):
    print("pennant measure ac on a sweep of code 0 from 0 Hz")
    folder = edit_frequency(write_run(tmp_path), 0, 0, 0.0)
    assert cli.main(["measure", "ac", "--folder", str(folder)]) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert error.count("\n") == 1 and error.startswith("pennant measure: error: gain file")
    assert "from 0 Hz" in error


def drop_frequency(folder, frequency, codes=CODES):
    # Take one frequency out of the sweeps of the given codes
    path = folder / ac_deck.GAIN_FILE
    lines = [line for line in path.read_text().splitlines()
             if not (abs(float(line.split()[0]) / frequency - 1) < 1e-9 and int(float(line.split()[1])) in codes)]
    path.write_text("\n".join(lines) + "\n")
    return folder


def test_sweep_of_one_code_without_its_peak_point_fails(tmp_path):
    print("code 5 with a bump of 0.9 dB at 100 MHz, whose point is missing")
    gains = ideal_gains()
    shape = [gains[5] + (0.9 if abs(frequency / 1e8 - 1) < 1e-6 else 0.0) for frequency in FREQUENCIES]
    folder = drop_frequency(write_run(tmp_path, shapes={5: shape}), 1e8, codes=[5])
    with pytest.raises(MeasureError, match="sweeps code 5 on 80 points, and the deck asks for 81"):
        ac.measure(folder)


def test_every_code_without_the_same_point_fails(tmp_path):
    print("100 MHz missing from every code, which leaves every code on the grid of code 0")
    folder = drop_frequency(write_run(tmp_path), 1e8)
    with pytest.raises(MeasureError, match="sweeps code 0 on 80 points, and the deck asks for 81"):
        ac.measure(folder)


def test_sweep_with_a_point_past_the_deck_fails(tmp_path):
    print("code 31 with an 82nd point at 1.1 GHz")
    folder = write_run(tmp_path)
    path = folder / ac_deck.GAIN_FILE
    path.write_text(path.read_text() + f" 1.1000000000e+09  3.1000000000e+01  {-30.0:.10e} \n")
    with pytest.raises(MeasureError, match="sweeps code 31 on 82 points, and the deck asks for 81"):
        ac.measure(folder)


@pytest.mark.parametrize("code", [0, 31])
@pytest.mark.parametrize("index, end, wanted", [(0, "from", ac_deck.START_HZ), (-1, "to", ac_deck.STOP_HZ)])
@pytest.mark.parametrize("offset, passes", [(-2e-6, False), (-0.5e-6, True), (0.5e-6, True), (2e-6, False)])
def test_sweep_ends_just_past_the_deck(tmp_path, code, index, end, wanted, offset, passes):
    print(f"code {code} swept {end} {offset:+g} of {wanted:g} Hz away from the deck's end")
    folder = edit_frequency(write_run(tmp_path), code, index, wanted * (1 + offset))
    if passes:
        assert ac.measure(folder)["span_db"] == pytest.approx(44.3, abs=0.05)
    else:
        message = f"sweeps code {code} {end} .* Hz, " + re.escape(f"and the deck sweeps {end} {wanted:g} Hz")
        with pytest.raises(MeasureError, match=message):
            ac.measure(folder)


def test_command_on_a_short_sweep_fails_in_one_line(tmp_path, capsys):
    print("pennant measure ac with 100 MHz missing from code 5")
    folder = drop_frequency(write_run(tmp_path), 1e8, codes=[5])
    assert cli.main(["measure", "ac", "--folder", str(folder)]) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert error.count("\n") == 1 and "sweeps code 5 on 80 points" in error


def test_deck_sweep_holds_the_measured_point_count():
    print("point count of ac dec 20 100000 1e+09")
    assert ac_deck.SWEEP_POINTS == len(FREQUENCIES) == 81


def test_sweep_without_1_mhz_fails():
    print("sweep that skips 1 MHz")
    with pytest.raises(MeasureError, match="no point at 1 MHz"):
        ac.peaking_db([1e5, 2e6, 3e6], [0.0, 0.0, 0.0])


def test_top_code_that_never_falls_fails(tmp_path):
    print("code 31 flat to 1 GHz")
    gains = ideal_gains()
    with pytest.raises(MeasureError, match="code 31: the gain does not fall 3 dB"):
        ac.measure(write_run(tmp_path, shapes={31: [gains[31]] * len(FREQUENCIES)}))


def test_figure_that_is_not_finite_is_not_printed():
    print("a nan figure")
    with pytest.raises(MeasureError, match="not finite"):
        figure_lines({"span_db": float("nan")})


# Deck

def test_deck_runs_every_code_in_one_run():
    print("ac deck text")
    text = ac_deck.deck(1.268)
    lines = text.splitlines()
    assert lines[0].startswith("* AC bench of pga")
    assert "xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 vcm ibias pga" in lines
    assert "vsupply vdd 0 {vdd}" in lines
    assert "cload outp outn 0.5p" in lines
    assert "while code < 32" in lines
    assert "  ac dec 20 100000 1e+09" in lines
    assert f"  wrdata {ac_deck.GAIN_FILE} code_column gain_db" in lines
    assert "vinp inp 0 dc 1.268 ac 0.5" in lines and "vinn inn 0 dc 1.268 ac 0.5 180" in lines
    assert lines[-1] == ".end"


def test_figures_leave_the_common_mode_file_alone(tmp_path):
    print("ac figures with a garbled common-mode file beside the run, as signoff measures them")
    write_run(tmp_path)
    before = ac.measure(tmp_path)
    (tmp_path / ac_deck.COMMON_FILE).write_text("garbled\n")
    assert ac.measure(tmp_path) == before
    with pytest.raises(MeasureError, match="not the header"):
        ac.read_common(tmp_path / ac_deck.COMMON_FILE)

"""Common-mode step bench and measurement tests."""

import math
import re
import shutil
from pathlib import Path

import pytest

from pennant import cli
from pennant.benches import DECKS
from pennant.benches import cmstep as cmstep_deck
from pennant.measure import BENCHES, MeasureError, cmstep

CASES = Path(__file__).parent / "cases"

# Record grid and levels of the synthetic records
GRID = 0.5e-9
BEFORE = 1.30
SWING = 5e-3
NATURAL_HZ = 20e6


def step_overshoot(damping):
    # Step overshoot in % of a second-order loop
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def damping_of(overshoot):
    # Damping whose step overshoot in % is the given one
    logarithm = math.log(overshoot / 100)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def damped_sine(damping, size=SWING):
    """Response that returns to its start, as a loop of high gain gives."""
    omega = 2 * math.pi * NATURAL_HZ
    ringing = omega * math.sqrt(1 - damping ** 2)
    return lambda elapsed: size * math.exp(-damping * omega * elapsed) * math.sin(ringing * elapsed)


def second_order_step(damping, size=SWING):
    """Response that settles to a step, as a loop of low gain gives."""
    omega = 2 * math.pi * NATURAL_HZ
    ringing = omega * math.sqrt(1 - damping ** 2)
    ratio = damping / math.sqrt(1 - damping ** 2)
    return lambda elapsed: size * (1 - math.exp(-damping * omega * elapsed)
                                   * (math.cos(ringing * elapsed) + ratio * math.sin(ringing * elapsed)))


def first_order_step(time_constant=10e-9, size=SWING):
    """Response without overshoot."""
    return lambda elapsed: size * (1 - math.exp(-elapsed / time_constant))


def record_lines(code, shape, stop=cmstep_deck.STOP_TIME):
    # Lines of one code as wrdata writes them, time, code and common mode
    lines = []
    for index in range(round(stop / GRID) + 1):
        time = index * GRID
        elapsed = time - cmstep_deck.STEP_DELAY
        value = BEFORE + (shape(elapsed) if elapsed > 0 else 0.0)
        lines.append(f" {time:.10e}  {code:.10e}  {value:.10e} ")
    return lines


def write_run(folder, shapes=None, codes=cmstep_deck.CODES):
    """Write the common-mode file of the deck, every code without overshoot unless shapes says otherwise."""
    shapes = shapes or {}
    lines = []
    for code in codes:
        lines += record_lines(code, shapes.get(code) or first_order_step())
    (folder / cmstep_deck.COMMON_MODE_FILE).write_text("\n".join(lines) + "\n")
    return folder


def single_record(shape):
    # Times and values of one code
    rows = [line.split() for line in record_lines(0, shape)]
    return [float(row[0]) for row in rows], [float(row[2]) for row in rows]


# Deck

def test_deck_steps_both_outputs_at_the_four_codes():
    print("deck text at vcm 1.268 V")
    text = cmstep_deck.deck(1.268)
    assert DECKS["cmstep"] == "pennant.benches.cmstep" and BENCHES["cmstep"] == "pennant.measure.cmstep"
    assert "compose codes values 0 15 16 31" in text
    assert "while index < 4" in text and "  let code = codes[index]" in text
    assert "istepp 0 outp pulse(0 2u 20n 1n 1n 20u 40u)" in text
    assert "istepn 0 outn pulse(0 2u 20n 1n 1n 20u 40u)" in text
    assert "vinp inp 0 1.268" in text and "vinn inn 0 1.268" in text
    assert "  tran 0.2n 2000n 0 0.5n" in text
    assert "  let common_mode = (v(outp) + v(outn)) / 2" in text
    assert "  wrdata cmstep_cm.txt code_column common_mode" in text
    assert "set num_threads=1" in text and "set wr_singlescale" in text
    lines = text.splitlines()
    assert lines[0].startswith("* ") and lines[-1] == ".end"
    assert not [line for line in lines if re.match(r"\s*(\.lib|\.include|\.model|\.subckt)", line, re.I)]
    assert not [line for line in lines if re.fullmatch(r"\s*\w+\s*=\s*[-+0-9.eE]+\s*", line)]


# Overshoot against the closed form

def test_response_that_returns_to_its_start_fails():
    print("damped sine, as a loop of high gain gives, which settles back to its start")
    with pytest.raises(MeasureError, match="no overshoot against the settled step"):
        cmstep.step_response(*single_record(damped_sine(0.5)))


def test_slow_creep_after_an_early_overshoot():
    print("early overshoot of 5 % under a creep of 20 % of the step")
    fast = second_order_step(damping_of(5.0), size=0.8 * SWING)
    creep = lambda elapsed: fast(elapsed) + 0.2 * SWING * (1 - math.exp(-elapsed / 100e-9))
    response = cmstep.step_response(*single_record(creep))
    assert response["overshoot_pct"] == pytest.approx(0.0, abs=0.01)
    assert response["drawdown_pct"] > 1.0


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7])
def test_second_order_step_gives_the_step_overshoot(damping):
    print(f"second-order step of damping {damping}, which settles to a step")
    response = cmstep.step_response(*single_record(second_order_step(damping)))
    assert response["overshoot_pct"] == pytest.approx(step_overshoot(damping), rel=0.01)
    assert response["drawdown_pct"] == pytest.approx(step_overshoot(damping), rel=0.01)
    assert response["settled"] - response["before"] == pytest.approx(SWING, rel=1e-4)


def test_step_without_overshoot_reads_zero():
    print("first-order step of 10 ns")
    response = cmstep.step_response(*single_record(first_order_step()))
    assert response["overshoot_pct"] == 0.0 and response["drawdown_pct"] == 0.0
    assert response["half_time"] == pytest.approx(10e-9 * math.log(2), rel=0.01)


def test_falling_step_reads_like_a_rising_one():
    print("second-order step of damping 0.5 into the other sense")
    rising = cmstep.step_response(*single_record(second_order_step(0.5)))
    falling = cmstep.step_response(*single_record(second_order_step(0.5, size=-SWING)))
    assert falling["overshoot_pct"] == pytest.approx(rising["overshoot_pct"], rel=1e-6)
    assert falling["drawdown_pct"] == pytest.approx(rising["drawdown_pct"], rel=1e-6)


def test_overshoot_just_past_the_row(tmp_path):
    print("code 16 with a 20.5 % step overshoot, just past the 20 % row")
    shapes = {16: second_order_step(damping_of(20.5))}
    figures = cmstep.measure(write_run(tmp_path, shapes))
    assert 20.0 < figures["overshoot_pct"] == pytest.approx(20.5, rel=0.01)


def test_overshoot_just_under_the_row(tmp_path):
    print("code 16 with a 19.5 % step overshoot, just under the 20 % row")
    shapes = {16: second_order_step(damping_of(19.5))}
    figures = cmstep.measure(write_run(tmp_path, shapes))
    assert 19.0 < figures["overshoot_pct"] < 20.0


def test_largest_code_is_picked_in_both_orders(tmp_path):
    print("codes 0 and 31 with 8 % and 15 %, then swapped")
    for low, high in ((0, 31), (31, 0)):
        shapes = {low: second_order_step(damping_of(8.0)), high: second_order_step(damping_of(15.0))}
        figures = cmstep.measure(write_run(tmp_path, shapes))
        assert figures["overshoot_pct"] == pytest.approx(15.0, rel=0.01)


def test_command_prints_the_one_figure(tmp_path, capsys):
    print("pennant measure cmstep on a run folder")
    write_run(tmp_path, {31: second_order_step(0.5)})
    assert cli.main(["measure", "cmstep", "--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    figures = [line for line in output.splitlines() if re.fullmatch(r"\s*\w+\s*=\s*[-+0-9.eE]+\s*", line)]
    assert len(figures) == 1 and figures[0].startswith("overshoot_pct = ")
    assert float(figures[0].split("=")[1]) == pytest.approx(step_overshoot(0.5), rel=0.01)


# Drawdown and half time

def test_drawdown_takes_the_larger_fall_in_both_orders():
    print("two falls of 0.1 and 0.3 of the swing, in both orders")
    assert cmstep.drawdown_pct([0.0, 1.0, 0.9, 1.0, 0.7, 1.0], 1.0) == pytest.approx(30.0)
    assert cmstep.drawdown_pct([0.0, 1.0, 0.7, 1.0, 0.9, 1.0], 1.0) == pytest.approx(30.0)


def test_drawdown_ignores_a_slow_rise():
    print("first-order step of 5 ns with a slow rise of a fifth of the step over 300 ns")
    fast, slow = first_order_step(5e-9, 0.8 * SWING), first_order_step(300e-9, 0.2 * SWING)
    response = cmstep.step_response(*single_record(lambda elapsed: fast(elapsed) + slow(elapsed)))
    assert response["drawdown_pct"] == 0.0
    assert response["overshoot_pct"] == pytest.approx(0.0, abs=0.1)


def test_half_time_that_is_never_reached_fails():
    print("deviation that stays under half its swing")
    with pytest.raises(MeasureError, match="never reaches half"):
        cmstep.half_time([0.0, 1.0, 2.0], [0.0, 0.2, 0.4], 1.0)


# Limits of the record

def test_record_that_does_not_settle_fails(tmp_path):
    print("code 15 rings with damping 0.002 to the end of the record")
    shapes = {15: damped_sine(0.002)}
    with pytest.raises(MeasureError, match="code 15: the record does not settle.*more than 1% of"):
        cmstep.measure(write_run(tmp_path, shapes))


def ripple(size):
    # First-order step with a 10 MHz ripple of the given share of the step
    step = first_order_step()
    return lambda elapsed: step(elapsed) + size * SWING * math.sin(2 * math.pi * 10e6 * elapsed)


def test_ripple_just_past_the_settle_tolerance_fails():
    print("ripple of 1.1 % of the step to the end of the record")
    with pytest.raises(MeasureError, match="does not settle"):
        cmstep.step_response(*single_record(ripple(0.011)))


def test_ripple_just_under_the_settle_tolerance_passes():
    print("ripple of 0.9 % of the step to the end of the record, which counts as overshoot")
    assert cmstep.step_response(*single_record(ripple(0.009)))["overshoot_pct"] == pytest.approx(0.9, abs=0.05)


def test_swing_just_under_the_least_fails():
    print("step of 0.09 mV, under the 0.1 mV that shows the step arrived")
    with pytest.raises(MeasureError, match="does not reach the outputs"):
        cmstep.step_response(*single_record(first_order_step(size=0.09e-3)))


def test_swing_just_over_the_least_passes():
    print("step of 0.11 mV")
    assert cmstep.step_response(*single_record(first_order_step(size=0.11e-3)))["swing"] > cmstep.LEAST_SWING


def test_missing_code_fails(tmp_path):
    print("record without code 16")
    with pytest.raises(MeasureError, match="has no code 16"):
        cmstep.measure(write_run(tmp_path, codes=(0, 15, 31)))


def test_code_in_two_places_fails(tmp_path):
    print("code 0 again after code 31")
    with pytest.raises(MeasureError, match="code 0 in two places"):
        cmstep.measure(write_run(tmp_path, codes=(*cmstep_deck.CODES, 0)))


def test_missing_file_fails(tmp_path):
    print("run folder without the common-mode file")
    with pytest.raises(MeasureError, match="does not exist"):
        cmstep.measure(tmp_path)


def test_file_truncated_at_a_line_fails(tmp_path):
    print("record cut after 1 us of code 31")
    path = write_run(tmp_path) / cmstep_deck.COMMON_MODE_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-round(1e-6 / GRID)]) + "\n")
    with pytest.raises(MeasureError, match="ends code 31 at .* before the stop time"):
        cmstep.measure(tmp_path)


def test_file_truncated_inside_a_line_fails(tmp_path):
    print("record cut in the middle of a line")
    path = write_run(tmp_path) / cmstep_deck.COMMON_MODE_FILE
    text = path.read_text()
    start = text.index("\n", len(text) // 2) + 1
    path.write_text(text[:start + 25])
    with pytest.raises(MeasureError, match="columns, 3 expected"):
        cmstep.measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    print("committed record with a garbled number")
    shutil.copy(CASES / "cmstep_cm_garbled.txt", tmp_path / cmstep_deck.COMMON_MODE_FILE)
    with pytest.raises(MeasureError, match="line 3 is not numbers"):
        cmstep.measure(tmp_path)


def test_empty_file_fails(tmp_path):
    print("empty common-mode file")
    (tmp_path / cmstep_deck.COMMON_MODE_FILE).write_text("")
    with pytest.raises(MeasureError, match="holds no rows"):
        cmstep.measure(tmp_path)

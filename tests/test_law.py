"""PGA gain law."""

import math
from fractions import Fraction

import pytest

from pennant import cli
from pennant.law import beta_for, choose_k, code_counts, finger_counts, gains_db, summary


# Hold spans within 0.01 dB, since the hand values of 43.70 and 43.92 dB lie 0.005 dB above the law
SPAN_TOLERANCE = 0.01


def law(k, share=0.0, array1_fixed=None):
    # Summarise the law of k at the beta of the plan
    return summary(gains_db(k, beta_for(k, 4), 4, share, array1_fixed))


def test_hand_values_of_k_5():
    print("law of k = 5, beta = 21/5")
    result = law(5)
    assert result["span_db"] == pytest.approx(49.01, abs=SPAN_TOLERANCE)
    assert result["gain_error_db"] == pytest.approx(0.491, abs=0.0005)
    assert result["smallest_step_db"] == pytest.approx(0.848, abs=0.0005)
    assert result["mean_step_db"] == pytest.approx(1.581, abs=0.0005)
    assert result["largest_step_db"] == pytest.approx(2.029, abs=0.0005)


def test_hand_values_of_k_6():
    print("law of k = 6, beta = 22/6, intact and with one k unit halved")
    result = law(6)
    assert result["span_db"] == pytest.approx(44.33, abs=SPAN_TOLERANCE)
    assert result["gain_error_db"] == pytest.approx(0.370, abs=0.0005)
    assert result["smallest_step_db"] == pytest.approx(0.808, abs=0.0005)
    assert result["mean_step_db"] == pytest.approx(1.430, abs=0.0005)
    assert result["largest_step_db"] == pytest.approx(1.763, abs=0.0005)
    halved = law(6, array1_fixed=5.5)
    assert halved["span_db"] == pytest.approx(43.92, abs=SPAN_TOLERANCE)
    assert halved["gain_error_db"] == pytest.approx(1.041, abs=0.0005)


def test_hand_values_of_k_6_with_conductance():
    print("law of k = 6 with 0.5 and 1.0 unit gm of output conductance")
    result = law(6, share=0.5)
    assert result["span_db"] == pytest.approx(43.70, abs=SPAN_TOLERANCE)
    assert result["gain_error_db"] == pytest.approx(0.479, abs=0.0005)
    assert law(6, share=0.5, array1_fixed=5.5)["gain_error_db"] == pytest.approx(1.107, abs=0.0005)
    assert law(6, share=1.0)["gain_error_db"] == pytest.approx(0.581, abs=0.0005)


def test_hand_values_of_k_7():
    print("law of k = 7, beta = 23/7")
    result = law(7)
    assert result["span_db"] == pytest.approx(40.56, abs=SPAN_TOLERANCE)
    assert result["gain_error_db"] == pytest.approx(0.298, abs=0.0005)


def test_end_codes_and_the_middle():
    # Check codes 0 and 31 against the equations, and 15 and 16 on either side of 0 dB
    for k in (5, 6, 7):
        beta = beta_for(k, 4)
        gains = gains_db(k, beta)
        assert gains[0] == pytest.approx(20 * math.log10(k / (float(beta) * (15 + k))), abs=1e-12)
        assert gains[31] == pytest.approx(20 * math.log10(float(beta) * (15 + k) / k), abs=1e-12)
        assert gains[15] < 0 < gains[16]


def test_ideal_law_follows_the_equations():
    # Compare every code with A_upper and A_lower of the reference at share 0
    beta = 22 / 6
    gains = gains_db(6, beta)
    for code in range(32):
        msb, lsb = code >> 4, code & 15
        x = lsb if msb else 15 - lsb
        if msb:
            expected = beta * (x + 6) / (15 - x + 6)
        else:
            expected = (15 - x + 6) / (beta * (x + 6))
        assert gains[code] == pytest.approx(20 * math.log10(expected), abs=1e-12)


def test_code_counts_decode():
    assert code_counts(0, 6, 4) == (21, 6, 0)
    assert code_counts(15, 6, 4) == (6, 21, 0)
    assert code_counts(16, 6, 4) == (6, 21, 1)
    assert code_counts(31, 6, 4) == (21, 6, 1)


def test_plan_law_is_monotonic():
    for share in (0.0, 0.5, 1.0):
        assert law(6, share=share)["monotonic"] == 32


def test_halved_unit_falls_between_codes_15_and_16():
    # Expect code 15 above 0 dB and code 16 below it, since 21 / (beta 5.5) exceeds 1
    gains = gains_db(6, beta_for(6, 4), array1_fixed=5.5)
    assert gains[16] < 0 < gains[15]
    assert summary(gains)["monotonic"] == 31


def test_one_falling_step_counts_31():
    gains = [float(code) for code in range(32)]
    gains[10] = 8.5
    assert summary(gains)["monotonic"] == 31


def test_steps_picked_in_both_orders():
    # Put the largest step first and the smallest last, then reverse the steps
    largest_first = [0.0, 3.0, 4.0, 6.0, 7.5, 8.0]
    smallest_first = [0.0, 0.5, 2.0, 4.0, 5.0, 8.0]
    for gains in (largest_first, smallest_first):
        result = summary(gains)
        assert result["largest_step_db"] == pytest.approx(3.0)
        assert result["smallest_step_db"] == pytest.approx(0.5)
        assert result["mean_step_db"] == pytest.approx(1.6)


def test_half_spans():
    gains = [0.0, 1.0, 3.0, 4.0, 5.0, 9.0]
    result = summary(gains)
    assert result["lower_span_db"] == pytest.approx(3.0)
    assert result["upper_span_db"] == pytest.approx(5.0)
    assert result["span_db"] == pytest.approx(9.0)


def test_gain_error_against_hand_line():
    # Fit 0, 0, 0, 3 by the line -0.6 + 0.9 code, which misses code 2 by 1.2
    assert summary([0.0, 0.0, 0.0, 3.0])["gain_error_db"] == pytest.approx(1.2)


def test_garbled_gains_fail():
    with pytest.raises(ValueError, match="at least 2 gains"):
        summary([1.0])
    with pytest.raises(ValueError, match="at least 2 gains"):
        summary([])
    with pytest.raises(ValueError, match="code 2 .* not a finite number"):
        summary([0.0, 1.0, float("nan"), 3.0])
    with pytest.raises(ValueError, match="not a finite number"):
        summary([0.0, float("inf")])
    with pytest.raises(ValueError, match="not a finite number"):
        summary([0.0, "1.0"])
    with pytest.raises(ValueError, match="odd count"):
        summary([0.0, 1.0, 2.0])


def test_bad_arguments_fail():
    with pytest.raises(ValueError, match="k = 0"):
        gains_db(0, 3.0)
    with pytest.raises(ValueError, match="bits = 0"):
        gains_db(6, 3.0, bits=0)
    with pytest.raises(ValueError, match="beta = 0"):
        gains_db(6, 0.0)
    with pytest.raises(ValueError, match="beta = -1"):
        gains_db(6, -1.0)
    with pytest.raises(ValueError, match="share = -0.001"):
        gains_db(6, 3.0, share=-0.001)
    with pytest.raises(ValueError, match="array1_fixed = 0"):
        gains_db(6, 3.0, array1_fixed=0.0)
    with pytest.raises(ValueError, match="code 32"):
        code_counts(32, 6, 4)
    with pytest.raises(ValueError, match="code -1"):
        code_counts(-1, 6, 4)
    with pytest.raises(ValueError, match="k = 0"):
        beta_for(0, 4)
    with pytest.raises(ValueError, match="bits = 0"):
        finger_counts(6, 0)
    with pytest.raises(ValueError, match="share = -0.5"):
        choose_k(4, -0.5)


@pytest.mark.parametrize("beta", [Fraction(999, 1000000), 0.000999, Fraction(1000001, 1000), 1000.001,
                                  Fraction(1, 10 ** 400), Fraction(10 ** 400), 1e-300])
def test_beta_just_past_the_range_fails(beta):
    print(f"law of k = 6 at beta {float(beta) if abs(beta) < 1e300 else 'past a float'}")
    with pytest.raises(ValueError, match="is outside 0.001 to 1000"):
        gains_db(6, beta)


@pytest.mark.parametrize("beta", [Fraction(1, 1000), 0.001, Fraction(1000), 1000.0])
def test_beta_at_the_ends_of_the_range_gives_a_law(beta):
    print(f"law of k = 6 at beta {float(beta):g}")
    result = summary(gains_db(6, beta))
    assert math.isfinite(result["span_db"]) and abs(result["span_db"]) < 200


@pytest.mark.parametrize("beta", [float("inf"), float("nan")])
def test_beta_that_is_not_finite_fails(beta):
    print(f"law of k = 6 at beta {beta}")
    with pytest.raises(ValueError, match="beta = .* is not a finite number"):
        gains_db(6, beta)


def test_beta_and_finger_counts():
    assert [beta_for(k, 4) for k in (5, 6, 7)] == [Fraction(21, 5), Fraction(22, 6), Fraction(23, 7)]
    assert [finger_counts(k, 4) for k in (5, 6, 7)] == [(42, 10), (22, 6), (46, 14)]
    assert finger_counts(16, 4) == (4, 2)


def test_choose_k_of_the_plan():
    print("choosing k for 42 dB and 1 dB of margin at share 0.5")
    assert choose_k(4, 0.5) == 6
    assert law(6, share=0.5)["span_db"] >= 43.0
    assert law(7, share=0.5)["span_db"] == pytest.approx(40.0, abs=0.05)


def test_choose_k_just_past_the_span():
    # Ask for just more and just less than the span of k = 6
    span = law(6, share=0.5)["span_db"]
    assert choose_k(4, 0.5, span_target_db=span - 1.0 + 0.001) == 5
    assert choose_k(4, 0.5, span_target_db=span - 1.0 - 0.001) == 6


def test_choose_k_out_of_reach_names_the_best():
    best = law(1, share=0.5)["span_db"]
    with pytest.raises(ValueError, match=f"the best is {best:.2f} dB at k = 1"):
        choose_k(4, 0.5, span_target_db=best)
    with pytest.raises(ValueError, match="no candidate k"):
        choose_k(4, 0.5, candidates=[])


def test_command_prints_table_and_reference(capsys):
    print("running pennant law with the defaults")
    assert cli.main(["law"]) == 0
    out = capsys.readouterr().out
    assert "k = 6, chosen" in out and "beta = 22/6" in out
    rows = [line for line in out.splitlines() if line[:4].strip().isdigit()]
    assert len(rows) == 32
    assert rows[0].split()[:5] == ["0", "00000", "15", "21", "6"]
    assert rows[31].split()[:5] == ["31", "11111", "15", "21", "6"]
    assert float(rows[31].split()[5]) == pytest.approx(20 * math.log10(22 / 6 * 21 / 6), abs=0.001)
    reference = {line.split()[0] + " " + line.split()[1]: line.split()[-1] for line in out.splitlines()
                 if line.startswith(("lower half", "upper half", "mean step", "gain error"))}
    assert reference == {"lower half": "21", "upper half": "21", "mean step": "1.31", "gain error": "0.54"}
    assert any(line.startswith("span dB") and line.split()[-1] == "42" for line in out.splitlines())
    assert "never gated" in out


def test_command_with_given_k_and_beta(capsys):
    print("running pennant law --k 5 --beta 4.2 --share 0.5")
    assert cli.main(["law", "--k", "5", "--beta", "4.2", "--share", "0.5"]) == 0
    out = capsys.readouterr().out
    assert "k = 5, beta = 4.2" in out
    gain_error = next(line for line in out.splitlines() if line.startswith("gain error"))
    expected = law(5, share=0.5)
    halved = law(5, share=0.5, array1_fixed=4.5)
    assert gain_error.split()[3:5] == [f"{expected['gain_error_db']:.3f}", f"{halved['gain_error_db']:.3f}"]


def test_command_bad_argument_fails(capsys):
    assert cli.main(["law", "--k", "0"]) == 1
    assert "k = 0" in capsys.readouterr().err
    assert cli.main(["law", "--share", "-0.1"]) == 1
    assert "share = -0.1" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        cli.main(["law", "--beta", "22/x"])
    assert "not a fraction or a decimal" in capsys.readouterr().err


@pytest.mark.parametrize("beta", ["0.000999", "1000.001", "1e-300", "1e-400", "1e400"])
def test_command_with_beta_past_the_range_fails_in_one_line(capsys, beta):
    print(f"running pennant law --beta {beta}")
    assert cli.main(["law", "--beta", beta]) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert error.count("\n") == 1 and error.startswith("pennant law: error: beta = ")
    assert "is outside 0.001 to 1000" in error


@pytest.mark.parametrize("beta", ["0.001", "1000"])
def test_command_with_beta_at_the_ends_of_the_range_runs(capsys, beta):
    print(f"running pennant law --beta {beta}")
    assert cli.main(["law", "--beta", beta]) == 0
    span = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("span dB"))
    assert abs(float(span.split()[2])) < 200

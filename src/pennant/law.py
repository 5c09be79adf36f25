"""PGA gain law."""

import argparse
import math
import numbers
from decimal import Decimal
from fractions import Fraction

# Published figures of the reference, compared and never gated
REFERENCE = {"half_span_db": 21.0, "step_db": 1.31, "span_db": 42.0, "gain_error_db": 0.54}

# Span the choice of k must reach
SPAN_TARGET_DB = 42.0
SPAN_MARGIN_DB = 1.0
K_CANDIDATES = range(1, 33)

# Hold beta within 1/1000 to 1000. It is a ratio of finger counts, 22/6 in the
# sizing, and a ratio past 1000 either way asks for a thousand fingers in one
# array's unit for each finger of the other's. Far past it the gains leave the
# range of a float, and at 1e-300 the span reads -11978 dB.
BETA_LOWEST = Fraction(1, 1000)
BETA_HIGHEST = Fraction(1000)


def register(subparsers):
    parser = subparsers.add_parser("law", help="print the gain law of the PGA per code")
    parser.add_argument("--k", type=int, help="fixed units per array, chosen for the span when left out")
    parser.add_argument("--beta", type=beta_argument,
                        help="array 1 to array 2 unit ratio, such as 22/6 or 3.667, within 1/1000 to 1000")
    parser.add_argument("--bits", type=int, default=4, help="LSBs that switch the array units")
    parser.add_argument("--share", type=float, default=0.0,
                        help="output conductance at the top code, in array 2 unit gm")
    parser.set_defaults(run=run)


def beta_argument(text):
    # Read a fraction or a decimal
    try:
        return text, Fraction(text)
    except (ValueError, ZeroDivisionError) as error:
        raise argparse.ArgumentTypeError(f"beta {text!r} is not a fraction or a decimal") from error


def check_counts(k, bits):
    if isinstance(k, bool) or not isinstance(k, int) or k < 1:
        raise ValueError(f"k = {k!r} must be a whole number of at least 1")
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits = {bits!r} must be a whole number of at least 1")


def check_number(name, value):
    # Take a fraction or whole number as finite, since isfinite would turn a huge one into a float and overflow
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    if not isinstance(value, numbers.Rational) and not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a finite number")


def check_beta(beta):
    check_number("beta", beta)
    if beta <= 0:
        raise ValueError(f"beta = {beta} must be positive")

    # Spell the value in decimal, since a float would show 1e-400 as 0 and 1e400 as an overflow
    if not BETA_LOWEST <= beta <= BETA_HIGHEST:
        value = Fraction(beta)
        shown = (Decimal(value.numerator) / Decimal(value.denominator)).normalize()
        raise ValueError(f"beta = {shown:.10g} is outside {float(BETA_LOWEST):g} to {float(BETA_HIGHEST):g}, "
                         "the range of finger count ratios the law takes")


def code_counts(code, k, bits):
    # Decode the array bits as a[i] = g[i] XNOR g[bits]
    check_counts(k, bits)
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** (bits + 1):
        raise ValueError(f"code {code!r} is outside 0 to {2 ** (bits + 1) - 1}")
    top = 2 ** bits - 1
    msb = code >> bits
    lsb = code & top
    x = lsb if msb else top - lsb
    return x + k, top - x + k, msb


def gains_db(k, beta, bits=4, share=0.0, array1_fixed=None):
    check_counts(k, bits)
    check_beta(beta)
    check_number("share", share)
    if share < 0:
        raise ValueError(f"share = {share} must not be negative")
    if array1_fixed is None:
        array1_fixed = k
    check_number("array1_fixed", array1_fixed)
    if array1_fixed <= 0:
        raise ValueError(f"array1_fixed = {array1_fixed} must be positive")
    beta = float(beta)

    # Normalise the conductance by the intact top-code current, since the
    # conductance per unit of current belongs to the finger, not to the fault
    top_array1, top_array2, _ = code_counts(2 ** (bits + 1) - 1, k, bits)
    top_current = beta * top_array1 + top_array2

    # Compute each gain, array 1 as the transconductor when the MSB is set
    gains = []
    for code in range(2 ** (bits + 1)):
        array1, array2, msb = code_counts(code, k, bits)
        array1 += array1_fixed - k
        conductance = share * (beta * array1 + array2) / top_current
        if msb:
            gain = beta * array1 / (array2 + conductance)
        else:
            gain = array2 / (beta * array1 + conductance)
        gains.append(20 * math.log10(gain))
    return gains


def fitted_line(gains):
    # Fit gain against code by least squares
    count = len(gains)
    mean_code = (count - 1) / 2
    mean_gain = sum(gains) / count
    spread = sum((code - mean_code) ** 2 for code in range(count))
    slope = sum((code - mean_code) * (gain - mean_gain) for code, gain in enumerate(gains)) / spread
    return [mean_gain + slope * (code - mean_code) for code in range(count)]


def summary(gains):
    # Refuse a short, odd or garbled list
    gains = list(gains)
    if len(gains) < 2:
        raise ValueError(f"a gain law needs at least 2 gains, got {len(gains)}")
    if len(gains) % 2:
        raise ValueError(f"a gain law has two halves, got an odd count of {len(gains)} gains")
    for code, gain in enumerate(gains):
        check_number(f"gain of code {code}", gain)

    # Measure spans, steps and the distance from the line
    half = len(gains) // 2
    steps = [later - earlier for earlier, later in zip(gains, gains[1:])]
    line = fitted_line(gains)
    return {
        "span_db": gains[-1] - gains[0],
        "lower_span_db": gains[half - 1] - gains[0],
        "upper_span_db": gains[-1] - gains[half],
        "smallest_step_db": min(steps),
        "mean_step_db": sum(steps) / len(steps),
        "largest_step_db": max(steps),
        "gain_error_db": max(abs(gain - fit) for gain, fit in zip(gains, line)),
        "monotonic": 1 + sum(1 for step in steps if step > 0),
    }


def beta_for(k, bits):
    check_counts(k, bits)
    return Fraction(2 ** bits + k, k)


def finger_counts(k, bits):
    # Double the reduced ratio, since one of its terms is always odd
    beta = beta_for(k, bits)
    return 2 * beta.numerator, 2 * beta.denominator


def choose_k(bits, share, span_target_db=SPAN_TARGET_DB, margin_db=SPAN_MARGIN_DB, candidates=K_CANDIDATES):
    # Take the largest k whose span holds the target and its margin
    candidates = list(candidates)
    if not candidates:
        raise ValueError("no candidate k to choose from")
    needed = span_target_db + margin_db
    spans = {k: summary(gains_db(k, beta_for(k, bits), bits, share))["span_db"] for k in candidates}
    passing = [k for k, span in spans.items() if span >= needed]
    if not passing:
        best = max(spans, key=spans.get)
        raise ValueError(
            f"no k reaches a span of {needed:.2f} dB at {bits} bits and share {share}; "
            f"the best is {spans[best]:.2f} dB at k = {best}"
        )
    return max(passing)


def run(args):
    # Pick k and beta when they are left out
    if args.k is None:
        k = choose_k(args.bits, args.share)
        k_text = f"k = {k}, chosen for a span of at least {SPAN_TARGET_DB + SPAN_MARGIN_DB:.0f} dB"
    else:
        k = args.k
        k_text = f"k = {k}"
    if args.beta is None:
        beta = beta_for(k, args.bits)
        beta_text = "{}/{}".format(*finger_counts(k, args.bits))
    else:
        beta_text, beta = args.beta

    # Compute the law and the law with one k unit of array 1 halved
    gains = gains_db(k, beta, args.bits, args.share)
    halved = gains_db(k, beta, args.bits, args.share, array1_fixed=k - 0.5)
    law = summary(gains)
    fault = summary(halved)
    line = fitted_line(gains)

    print(f"Gain law of the {args.bits + 1}-bit PGA, {k_text}, beta = {beta_text}, "
          f"output conductance {args.share} of an array 2 unit gm at the top code")
    print()
    print(table_text(k, args.bits, gains, line, halved))
    print()
    print(summary_text(law, fault))
    print()
    print("The reference figures are compared here and never gated. Its 0.54 dB gain error is measured.")
    return 0


def table_text(k, bits, gains, line, halved):
    # List every code with its decoded unit counts
    lines = [f"{'code':>4}  {'g[' + str(bits) + ':0]':>{bits + 1}}  {'x':>3}  {'u1':>3}  {'u2':>3}  "
             f"{'gain dB':>8}  {'from line':>9}  {'halved dB':>9}"]
    for code, gain in enumerate(gains):
        array1, array2, msb = code_counts(code, k, bits)
        x = array1 - k
        lines.append(f"{code:4d}  {code:0{bits + 1}b}  {x:3d}  {array1:3d}  {array2:3d}  "
                     f"{gain:8.3f}  {gain - line[code]:9.3f}  {halved[code]:9.3f}")
    return "\n".join(lines)


def summary_text(law, fault):
    # Set the law, the halved law and the reference side by side
    rows = [
        ("lower half span dB", "lower_span_db", REFERENCE["half_span_db"]),
        ("upper half span dB", "upper_span_db", REFERENCE["half_span_db"]),
        ("span dB", "span_db", REFERENCE["span_db"]),
        ("smallest step dB", "smallest_step_db", None),
        ("mean step dB", "mean_step_db", REFERENCE["step_db"]),
        ("largest step dB", "largest_step_db", None),
        ("gain error dB", "gain_error_db", REFERENCE["gain_error_db"]),
    ]
    lines = [f"{'':20}  {'law':>8}  {'halved':>8}  {'reference':>9}"]
    for label, key, reference in rows:
        reference_text = "" if reference is None else f"{reference:g}"
        lines.append(f"{label:20}  {law[key]:8.3f}  {fault[key]:8.3f}  {reference_text:>9}".rstrip())
    lines.append(f"{'monotonic count':20}  {law['monotonic']:8d}  {fault['monotonic']:8d}")
    return "\n".join(lines)

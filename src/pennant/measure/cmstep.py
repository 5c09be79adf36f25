"""Common-mode step bench figures."""

from bisect import bisect_left, bisect_right

from pennant.benches.cmstep import CODES, COMMON_MODE_FILE, STEP_DELAY, STOP_TIME
from pennant.measure import MeasureError, read_code_records

# Share of the time after the step, at the end of the record, whose mean is the settled value
SETTLED_SHARE = 0.2

# Largest distance from the settled value within that share, as a fraction of the swing
SETTLE_TOLERANCE = 0.01

# Least swing that shows the step reached the outputs; the deck's 2 uA moves them about 5 mV
LEAST_SWING = 0.1e-3

# Relative distance within which a record's last time is the stop time
END_TOLERANCE = 1e-3

# Least settled step, as a share of the swing, for which an overshoot against it means anything
LEAST_SETTLED_SHARE = 0.1


def read_records(path):
    """Times and output common modes of each code, from the deck's common-mode file."""
    records = {code: tuple(record) for code, record in
               read_code_records(path, 3, "common-mode", CODES, strictly=False).items()}

    # Ask for each record to run to the stop time
    for code in CODES:
        end = records[code][0][-1]
        if end < STOP_TIME * (1 - END_TOLERANCE):
            raise MeasureError(f"common-mode file {path} ends code {code} at {end * 1e9:g} ns, "
                               f"before the stop time of {STOP_TIME * 1e9:g} ns")
    return records


def time_mean(times, values):
    # Weight each sample by its time interval, since ngspice steps unevenly
    if len(times) < 2 or times[-1] <= times[0]:
        raise MeasureError(f"fewer than two distinct times from {times[0] * 1e9:g} ns to average over")
    area = sum((times[index + 1] - times[index]) * (values[index + 1] + values[index]) / 2
               for index in range(len(times) - 1))
    return area / (times[-1] - times[0])


def step_response(times, values, step_time=STEP_DELAY):
    """Levels, overshoot in %, half-rise time after the step and drawdown in % of one record.

    The overshoot is the largest excursion past the settled value, in the sense of
    the settled step, as a share of that step.
    """
    # Average the record before the step
    count = bisect_right(times, step_time)
    if count < 2:
        raise MeasureError(f"the record has {count} samples before the step at {step_time * 1e9:g} ns, "
                           f"at least 2 expected")
    if len(times) - count < 2:
        raise MeasureError(f"the record has {len(times) - count} samples after the step at {step_time * 1e9:g} ns")
    before = time_mean(times[:count], values[:count])

    # Average the last share of the time after the step
    start = bisect_left(times, times[-1] - SETTLED_SHARE * (times[-1] - step_time))
    settled = time_mean(times[start:], values[start:])

    # Find the peak of the deviation from the value before the step
    peak_index = max(range(count, len(times)), key=lambda index: abs(values[index] - before))
    peak = values[peak_index]
    swing = abs(peak - before)
    if swing < LEAST_SWING:
        raise MeasureError(f"the output common mode moves {swing * 1e3:.3g} mV at most, less than "
                           f"{LEAST_SWING * 1e3:g} mV, so the step does not reach the outputs")

    # Hold the last share within the tolerance of its mean
    spread = max(abs(value - settled) for value in values[start:])
    if spread > SETTLE_TOLERANCE * swing:
        raise MeasureError(f"the record does not settle: after {times[start] * 1e9:g} ns it strays "
                           f"{spread * 1e3:.3g} mV from its mean, more than {SETTLE_TOLERANCE:.0%} of the "
                           f"{swing * 1e3:.3g} mV swing")

    # Refuse a response that returns to its start, whose settled step is no base for a share
    step = settled - before
    if abs(step) < LEAST_SETTLED_SHARE * swing:
        raise MeasureError(f"the output common mode settles {step * 1e3:.3g} mV from its start, less than "
                           f"{LEAST_SETTLED_SHARE:.0%} of its {swing * 1e3:.3g} mV swing, so no overshoot "
                           "against the settled step can be given")

    # Take the largest excursion past the settled value
    sense = 1.0 if step > 0 else -1.0
    beyond = max(sense * (value - settled) for value in values[count:])
    overshoot = 100 * max(beyond, 0.0) / abs(step)

    # Follow the deviation in the sense of the peak
    sense = 1.0 if peak > before else -1.0
    deviations = [sense * (value - before) for value in values[count:]]
    return {
        "before": before,
        "settled": settled,
        "peak": peak,
        "peak_time": times[peak_index],
        "swing": swing,
        "overshoot_pct": overshoot,
        "half_time": half_time(times[count:], deviations, swing) - step_time,
        "drawdown_pct": drawdown_pct(deviations, swing),
    }


def half_time(times, deviations, swing):
    """Time at which the deviation first reaches half the swing, interpolated."""
    level = 0.5 * swing
    for index, deviation in enumerate(deviations):
        if deviation >= level:
            if index == 0:
                return times[0]
            low = deviations[index - 1]
            fraction = (level - low) / (deviation - low)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise MeasureError(f"the deviation never reaches half of its {swing * 1e3:.3g} mV swing")


def drawdown_pct(deviations, swing):
    """Largest fall of the deviation below its running peak, in % of the swing.

    For a second-order step response it equals the step overshoot, and a slow
    drift towards the settled value lowers it only by the drift over one ring.
    """
    peak = deviations[0]
    largest = 0.0
    for deviation in deviations:
        peak = max(peak, deviation)
        largest = max(largest, peak - deviation)
    return 100 * largest / swing


def responses(records):
    """Step response of each code, naming the code of a record that cannot be measured."""
    found = {}
    for code, (times, values) in records.items():
        try:
            found[code] = step_response(times, values)
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
    return found


def figures(records):
    """Figures of the cmstep bench from the records of all its codes."""
    return {"overshoot_pct": max(response["overshoot_pct"] for response in responses(records).values())}


def measure(folder):
    path = folder / COMMON_MODE_FILE
    records = read_records(path)
    print(f"measure cmstep: {len(records)} codes from {path}", flush=True)
    for code, response in responses(records).items():
        print(f"measure cmstep: code {code} moves {(response['settled'] - response['before']) * 1e3:.3f} mV, "
              f"peak {(response['peak'] - response['before']) * 1e3:.3f} mV at "
              f"{(response['peak_time'] - STEP_DELAY) * 1e9:.1f} ns after the step, half of it at "
              f"{response['half_time'] * 1e9:.2f} ns, drawdown {response['drawdown_pct']:.2f} %, "
              f"overshoot {response['overshoot_pct']:.3f} %", flush=True)
    return figures(records)

"""Noise bench measurement tests."""

import math
import re
import tomllib
from pathlib import Path

import pytest

from pennant import cli
from pennant.benches import noise as noise_deck
from pennant.kit import model_library, spice_init
from pennant.measure import MeasureError, noise
from pennant.operating import Launcher, find_ngspice

REPOSITORY = Path(__file__).resolve().parents[1]
LIMITS = REPOSITORY / "signoff" / "pga.limits.toml"
NETLIST = REPOSITORY / "netlist" / "pga.spice"

# Common mode of the committed sizing, as doc/pga_sizing.rst gives it
VCM = 1.268

# Sweep of the deck: 10 points a decade from 100 kHz to 100 MHz
FREQUENCIES = [1e5 * 10 ** (index / 10) for index in range(31)]


# Plot name ngspice gives the densities under sqrnoise, in V^2/Hz
SQUARED_PLOT = f"{noise_deck.DENSITY_PLOT} - (V^2 or A^2)/Hz"


def write_noise(folder, densities=None, frequencies=None, header=True, extra_line=None,
                plot=noise_deck.DENSITY_PLOT):
    """Write the noise file as wrdata does, from densities in V/rtHz, and the plot name file unless plot is None."""
    frequencies = FREQUENCIES if frequencies is None else frequencies
    if densities is None:
        densities = [3.5e-9 * (1 + 1e5 / frequency) for frequency in frequencies]
    lines = [f" {' '.join(noise_deck.NOISE_HEADER)} "] if header else []
    lines += [f" {frequency:.10e}  {density:.10e} " for frequency, density in zip(frequencies, densities)]
    if extra_line is not None:
        lines.append(extra_line)
    (folder / noise_deck.NOISE_FILE).write_text("\n".join(lines) + "\n")
    if plot is not None:
        (folder / noise_deck.PLOT_FILE).write_text(plot + "\n")
    return folder


def input_noise_limit():
    # Read the stretch row of the specification
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row for row in rows if row["figure"] == "noise.input_nv_rthz")["max"]


# Normal figures

def test_density_on_the_1_mhz_point(tmp_path):
    print("density of 3.85 nV/rtHz on the 1 MHz point")
    densities = [3.85e-9 if abs(frequency / 1e6 - 1) < 1e-9 else 9e-9 for frequency in FREQUENCIES]
    assert noise.measure(write_noise(tmp_path, densities))["input_nv_rthz"] == pytest.approx(3.85, abs=1e-9)


def test_density_between_points_is_interpolated_in_log_frequency(tmp_path):
    print("4 nV/rtHz at 0.5 MHz and 6 nV/rtHz at 2 MHz give 5 nV/rtHz at 1 MHz, on a sweep that ends at 100 MHz")
    folder = write_noise(tmp_path, [4e-9, 6e-9, 6e-9], frequencies=[0.5e6, 2e6, 1e8])
    assert noise.measure(folder)["input_nv_rthz"] == pytest.approx(5.0, abs=1e-9)


def test_uneven_interval_is_interpolated_in_log_frequency():
    print("0.1 MHz to 10 MHz, a third of the way in log f")
    fraction = math.log(1e6 / 1e5) / math.log(3e7 / 1e5)
    expected = 2e-9 + fraction * (8e-9 - 2e-9)
    assert noise.density_at([1e5, 3e7], [2e-9, 8e-9]) == pytest.approx(expected, rel=1e-12)


# Limit just past

@pytest.mark.parametrize("value, meets", [(4.99, True), (5.01, False)])
def test_density_just_past_the_row(tmp_path, value, meets):
    print(f"{value} nV/rtHz at 1 MHz against the row of at most {input_noise_limit()} nV/rtHz")
    densities = [value * 1e-9 if abs(frequency / 1e6 - 1) < 1e-9 else 1e-9 for frequency in FREQUENCIES]
    figure = noise.measure(write_noise(tmp_path, densities))["input_nv_rthz"]
    assert figure == pytest.approx(value, abs=1e-9)
    assert (figure <= input_noise_limit()) == meets


# Missing, truncated and garbled input

def test_missing_file_fails(tmp_path):
    print("empty run folder")
    with pytest.raises(MeasureError, match="does not exist"):
        noise.measure(tmp_path)


def test_file_with_only_its_header_fails(tmp_path):
    print("run that stopped after the header")
    with pytest.raises(MeasureError, match="holds no rows"):
        noise.measure(write_noise(tmp_path, [], frequencies=[]))


def test_truncated_file_fails(tmp_path):
    print("noise file cut in the middle of a line")
    write_noise(tmp_path)
    path = tmp_path / noise_deck.NOISE_FILE
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rsplit("  ", 1)[0] + "\n")
    with pytest.raises(MeasureError, match="columns"):
        noise.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    print("an error line in the noise file")
    with pytest.raises(MeasureError, match="columns"):
        noise.measure(write_noise(tmp_path, extra_line="Error: no such vector inoise_spectrum"))


def test_file_without_header_fails(tmp_path):
    print("noise file without its header line")
    with pytest.raises(MeasureError, match="not the header"):
        noise.measure(write_noise(tmp_path, header=False))


def test_value_that_is_not_a_number_fails(tmp_path):
    print("a density written as text")
    with pytest.raises(MeasureError, match="not numbers"):
        noise.measure(write_noise(tmp_path, extra_line=" 2.0e+08  inf-ish "))


def test_negative_density_fails(tmp_path):
    print("a negative density, as a switch with negative thermal noise gives")
    densities = [-1e-9] * len(FREQUENCIES)
    with pytest.raises(MeasureError, match="must be positive"):
        noise.measure(write_noise(tmp_path, densities))


def test_frequencies_out_of_order_fail(tmp_path):
    print("the sweep written twice")
    with pytest.raises(MeasureError, match="out of order"):
        noise.measure(write_noise(tmp_path, frequencies=FREQUENCIES + FREQUENCIES,
                                  densities=[2e-9] * (2 * len(FREQUENCIES))))


def test_sweep_without_1_mhz_fails(tmp_path):
    print("sweep from 2 MHz up")
    with pytest.raises(MeasureError, match="does not hold 1 MHz"):
        noise.measure(write_noise(tmp_path, [2e-9, 2e-9], frequencies=[2e6, 3e6]))


def test_sweep_that_stops_just_after_1_mhz_fails(tmp_path):
    print("sweep cut at 1.26 MHz, the first point after 1 MHz")
    frequencies = [frequency for frequency in FREQUENCIES if frequency < 1.3e6]
    with pytest.raises(MeasureError, match="sweeps to 1258925 Hz, and the deck sweeps to 1e\\+08 Hz"):
        noise.measure(write_noise(tmp_path, frequencies=frequencies))


@pytest.mark.parametrize("offset, passes", [(-2e-6, False), (-0.5e-6, True), (0.5e-6, True), (2e-6, False)])
def test_upper_frequency_just_past_the_deck(tmp_path, offset, passes):
    print(f"sweep that ends {offset:+g} of 100 MHz away from the deck's upper frequency")
    frequencies = FREQUENCIES[:-1] + [noise_deck.STOP_HZ * (1 + offset)]
    folder = write_noise(tmp_path, frequencies=frequencies)
    if passes:
        assert noise.measure(folder)["input_nv_rthz"] == pytest.approx(3.5 * 1.1)
    else:
        with pytest.raises(MeasureError, match="and the deck sweeps to 1e\\+08 Hz"):
            noise.measure(folder)


def test_command_on_a_short_sweep_fails_in_one_line(tmp_path, capsys):
    print("pennant measure noise on a sweep cut at 1.26 MHz")
    folder = write_noise(tmp_path, frequencies=[frequency for frequency in FREQUENCIES if frequency < 1.3e6])
    assert cli.main(["measure", "noise", "--folder", str(folder)]) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert error.count("\n") == 1 and error.startswith("pennant measure: error: noise file")


# Unit of the densities

def test_densities_under_a_squared_plot_name_fail(tmp_path):
    print("the densities of 3.5 nV/rtHz written in V^2/Hz, under the plot name of sqrnoise")
    densities = [(3.5e-9 * (1 + 1e5 / frequency)) ** 2 for frequency in FREQUENCIES]
    with pytest.raises(MeasureError, match=r"so the densities are in V\^2/Hz"):
        noise.measure(write_noise(tmp_path, densities, plot=SQUARED_PLOT))


def test_squared_plot_name_fails_above_the_floor(tmp_path):
    print("densities of 5 uV/rtHz written in V^2/Hz, 2.5e-11, which the floor alone lets through")
    densities = [2.5e-11] * len(FREQUENCIES)
    with pytest.raises(MeasureError, match=r"so the densities are in V\^2/Hz"):
        noise.measure(write_noise(tmp_path, densities, plot=SQUARED_PLOT))


def test_squared_densities_under_the_plain_plot_name_fail(tmp_path):
    print("densities in V^2/Hz under the plot name of V/rtHz, as the probe wrote them")
    densities = [1.75e-17] * len(FREQUENCIES)
    with pytest.raises(MeasureError, match="under the floor of 1e-11 V/rtHz"):
        noise.measure(write_noise(tmp_path, densities))


@pytest.mark.parametrize("value, passes", [(0.99e-11, False), (1.01e-11, True)])
def test_density_just_past_the_floor(tmp_path, value, passes):
    print(f"one density of {value:g} V/rtHz at 10 MHz against the floor of {noise.DENSITY_FLOOR:g}")
    densities = [value if abs(frequency / 1e7 - 1) < 1e-9 else 4e-9 for frequency in FREQUENCIES]
    folder = write_noise(tmp_path, densities)
    if passes:
        assert noise.measure(folder)["input_nv_rthz"] == pytest.approx(4.0)
    else:
        with pytest.raises(MeasureError, match="at 1e\\+07 Hz, under the floor"):
            noise.measure(folder)


def test_missing_plot_file_fails(tmp_path):
    print("noise file without the plot name file beside it")
    with pytest.raises(MeasureError, match="unit of the densities is not known"):
        noise.measure(write_noise(tmp_path, plot=None))


@pytest.mark.parametrize("plot, message", [
    ("", "holds 0 lines, not the one plot name"),
    ("Integrated Noise", "names the plot 'Integrated Noise', not 'Noise Spectral Density Curves'"),
    ("Noise Spectral Density Curves\nIntegrated Noise", "holds 2 lines, not the one plot name"),
])
def test_other_plot_name_fails(tmp_path, plot, message):
    print(f"plot name file holding {plot!r}")
    with pytest.raises(MeasureError, match=message):
        noise.measure(write_noise(tmp_path, plot=plot))


def test_command_on_squared_densities_fails_in_one_line(tmp_path, capsys):
    print("pennant measure noise on densities in V^2/Hz")
    densities = [1.75e-17] * len(FREQUENCIES)
    folder = write_noise(tmp_path, densities, plot=SQUARED_PLOT)
    assert cli.main(["measure", "noise", "--folder", str(folder)]) == 1
    error = capsys.readouterr().err
    print(error, end="")
    assert error.count("\n") == 1 and error.startswith("pennant measure: error: noise plot file")


def divider_deck(text):
    """Deck of a 1 kohm over 1 kohm divider with the sqrnoise, plot name and write lines of a noise deck."""
    lines = text.splitlines()
    clear = [line for line in lines if line == "unset sqrnoise"]
    write = [line for line in lines if line.startswith(("echo $curplotname", "wrdata"))]
    assert len(write) == 2
    return "\n".join(["* divider for the unit of the noise file", "vdiff in 0 dc 0 ac 1", "r1 in out 1k",
                      "r2 out 0 1k", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *clear,
                      f"noise v(out) vdiff dec {noise_deck.POINTS_PER_DECADE} {noise_deck.START_HZ:g} "
                      f"{noise_deck.STOP_HZ:g}",
                      "setplot noise1", *write, ".endc", ".end"]) + "\n"


def test_deck_lines_undo_sqrnoise_of_a_start_up_file(tmp_path):
    print("divider run with the deck's lines under a start-up file that sets sqrnoise")
    launcher = Launcher(find_ngspice(), "set sqrnoise\n")
    launcher.run(tmp_path / "unset", "noise", divider_deck(noise_deck.deck(VCM)))
    assert (tmp_path / "unset" / noise_deck.PLOT_FILE).read_text().strip() == noise_deck.DENSITY_PLOT

    # Expect 4kT of 2 kohm, the 500 ohm of the divider referred through its gain of 1/2
    expected = math.sqrt(4 * BOLTZMANN * TEMPERATURE * 2000) * 1e9
    figure = noise.measure(tmp_path / "unset")["input_nv_rthz"]
    print(f"divider input noise {figure:.4f} nV/rtHz against {expected:.4f} nV/rtHz")
    assert figure == pytest.approx(expected, rel=1e-3)


def test_squared_run_of_ngspice_fails(tmp_path):
    print("divider run without unset sqrnoise under a start-up file that sets it")
    text = noise_deck.deck(VCM).replace("\nunset sqrnoise\n", "\n")
    launcher = Launcher(find_ngspice(), "set sqrnoise\n")
    launcher.run(tmp_path / "squared", "noise", divider_deck(text))
    print((tmp_path / "squared" / noise_deck.PLOT_FILE).read_text(), end="")
    with pytest.raises(MeasureError, match=r"so the densities are in V\^2/Hz"):
        noise.measure(tmp_path / "squared")


# Deck text

def test_deck_text():
    print("noise deck at vcm 1.268 V")
    text = noise_deck.deck(VCM)
    lines = text.splitlines()
    assert lines[0].startswith("* Noise bench of pga")
    assert "xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 vcm ibias pga" in lines
    assert "vdiff diff 0 dc 0 ac 1" in lines
    assert "einp inp vcm diff 0 0.5" in lines and "einn inn vcm diff 0 -0.5" in lines
    assert "noise v(outp,outn) vdiff dec 10 100000 1e+08" in lines
    assert "let code = 31" in lines
    assert f"wrdata {noise_deck.NOISE_FILE} inoise_spectrum" in lines
    assert "set num_threads=1" in lines

    # Keep the sparse solver and the models out
    assert not any(line.lower().startswith((".options klu", ".lib", ".include")) for line in lines)

    # Clear sqrnoise before the analysis and name the plot before the densities
    noise_line = lines.index("noise v(outp,outn) vdiff dec 10 100000 1e+08")
    assert lines.index("unset sqrnoise") < noise_line
    assert lines.index(f"echo $curplotname > {noise_deck.PLOT_FILE}") == noise_line + 2
    assert lines.index(f"wrdata {noise_deck.NOISE_FILE} inoise_spectrum") == noise_line + 3

    # Hold 1 MHz on the grid of the sweep
    decades = math.log10(1e6 / noise_deck.START_HZ) * noise_deck.POINTS_PER_DECADE
    assert decades == pytest.approx(round(decades), abs=1e-9)


# Against a hand referral of the devices' noise at code 31

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15

# Devices on the outp side at code 31, where every array 1 group is the input and
# only the fixed array 2 units are the load: one instance of each kind, with the
# pattern of slice names that counts its copies
SIDE_DEVICES = {
    "input": ("xarrays.xs1f_001.xmb", "nfet_01v8", r"XS1\w_\d+"),
    "load": ("xarrays.xs2f_001.xmb", "nfet_01v8", r"XS2F_\d+"),
    "trim": ("xcmfb.xmtrp", "pfet_01v8_lvt", None),
}
SEGMENTS = ("xmp1fp", "xmp10p", "xmp11p", "xmp12p", "xmp13p", "xmp2fp")
SWITCHES = {"input_switch": "xswitches.xmi1p", "diode_switch": "xswitches.xmd2p"}


def kit_deck(title, body):
    """Deck at tt with the kit's models and the committed netlist, as signoff would run it."""
    return "\n".join([f"* {title}", f'.lib "{model_library("sky130")}" tt', ".temp 27", ".param vdd=1.8",
                      f'.include "{NETLIST}"', body, ".end"]) + "\n"


def run_ngspice(folder, name, text):
    # Run one deck on one thread and keep its log
    output, _ = Launcher(find_ngspice(), spice_init("sky130")).run(folder, name, text)
    return output


def copies(pattern):
    # Count the slices of a kind in the committed netlist
    if pattern is None:
        return 1
    return len(re.findall(rf"^{pattern} outp outn ", NETLIST.read_text(), re.MULTILINE))


def instance(path, model):
    return f"@m.xdut.{path}.msky130_fd_pr__{model}"


def netlist_device(name):
    """Model and parameters of one device line of the committed netlist, continuations joined."""
    text = re.sub(r"\n\+", " ", NETLIST.read_text())
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == name.lower():
            return words[5], " ".join(words[6:])
    raise AssertionError(f"{name} is not in {NETLIST}")


def segment_total_width(parameters):
    # Multiply the finger width by the copies, since the netlist writes a device as one finger times m
    width = re.search(r"\bW=(\S+)", parameters)
    copies = re.search(r"\bm=(\d+)\b", parameters)
    assert width and copies, f"no W or m in {parameters!r}"
    return float(width.group(1)) * int(copies.group(1))


def device_noise(folder, name, bias):
    """Thermal and flicker drain current density in A2/Hz at 1 MHz of one device alone at its bias."""
    model, parameters = netlist_device(name)

    # Turn the PMOS voltages back, since ngspice gives them in the NMOS sense
    sign = -1 if "pfet" in model else 1
    body = "\n".join([
        f"vg g 0 dc {sign * bias['vgs']:.9g} ac 1",
        f"vd d 0 dc {sign * bias['vds']:.9g}",
        f"vb b 0 dc {sign * bias['vbs']:.9g}",
        "vsense d drain 0",
        "hsense out 0 vsense 1",
        f"x1 drain g 0 b {model} {parameters}",
        ".control",
        "set num_threads=1",
        "noise v(out) vg lin 1 1e6 1e6 1",
        "setplot noise1",
        "print all",
        ".endc",
    ])
    output = run_ngspice(folder / name, "device", kit_deck(f"noise of {name} alone", body))
    parts = {}
    for part in ("id", "1overf"):
        match = re.search(rf"^onoise\.m\.x1\.\S+\.{part} = (\S+)$", output, re.MULTILINE)
        assert match, f"no {part} noise of {name} in the log"
        parts[part] = float(match.group(1)) ** 2
    return parts


def test_simulated_density_against_hand_referral(tmp_path):
    print("noise deck at code 31 at tt, with the operating point of the devices that set it")
    lines = noise_deck.deck(VCM).splitlines()
    noise_line = next(index for index, line in enumerate(lines) if line.startswith("noise "))

    # Read the operating point in the same run, before the noise analysis
    probes = {name: instance(path, model) for name, (path, model, _) in SIDE_DEVICES.items()}
    probes.update({name: instance(f"xloads.{name}", "pfet_01v8") for name in SEGMENTS})
    probes.update({name: instance(path, "pfet_01v8_lvt") for name, path in SWITCHES.items()})
    prints = ["op"]
    for name, probe in probes.items():
        for quantity in ("gm", "gds", "vgs", "vds", "vbs"):
            prints += [f"let {name}_{quantity} = {probe}[{quantity}]", f"echo op {name} {quantity} $&{name}_{quantity}"]
    lines[noise_line:noise_line] = prints
    body = "\n".join(line for line in lines[1:] if line != ".end")
    output = run_ngspice(tmp_path / "bench", "noise", kit_deck("noise bench with its operating point", body))
    simulated = noise.measure(tmp_path / "bench")["input_nv_rthz"]

    values = {}
    for name, quantity, value in re.findall(r"^op (\w+) (\w+) (\S+)$", output, re.MULTILINE):
        values.setdefault(name, {})[quantity] = float(value)
    assert sorted(values) == sorted(probes)

    # Drain noise of one device of each kind, alone at its bias
    thermal = 4 * BOLTZMANN * TEMPERATURE
    side = {"id": 0.0, "1overf": 0.0}
    reference_segment = "xmp13p"
    segment_width = {name: segment_total_width(netlist_device(name)[1]) for name in SEGMENTS}
    alone = {name: device_noise(tmp_path, path.split(".")[-1], values[name])
             for name, (path, _, _) in SIDE_DEVICES.items()}
    alone[reference_segment] = device_noise(tmp_path, reference_segment, values[reference_segment])
    counts = {name: copies(pattern) for name, (_, _, pattern) in SIDE_DEVICES.items()}
    print(f"{counts['input']} input slices and {counts['load']} load slices conduct at code 31")
    for name, count in counts.items():
        for part in side:
            side[part] += count * alone[name][part]
    for name in SEGMENTS:
        scale = segment_width[name] / segment_width[reference_segment]
        assert values[name]["gm"] == pytest.approx(scale * values[reference_segment]["gm"], rel=0.01)
        for part in side:
            side[part] += scale * alone[reference_segment][part]

    # Refer both sides to the input, with the switches as resistors of 1/gds
    gm_input = counts["input"] * values["input"]["gm"]
    gm_load = counts["load"] * values["load"]["gm"]
    switches = (thermal / values["input_switch"]["gds"]
                + thermal / values["diode_switch"]["gds"] * (gm_load / gm_input) ** 2)
    hand_thermal = math.sqrt(2 * (side["id"] / gm_input ** 2 + switches)) * 1e9
    hand_total = math.sqrt(2 * ((side["id"] + side["1overf"]) / gm_input ** 2 + switches)) * 1e9

    # Print the textbook value beside it, with gamma = 2/3 for every channel
    gm_side = gm_input + gm_load + values["trim"]["gm"] + sum(values[name]["gm"] for name in SEGMENTS)
    textbook = math.sqrt(2 * (thermal * 2 / 3 * gm_side / gm_input ** 2 + switches)) * 1e9
    gamma_input = alone["input"]["id"] / (thermal * values["input"]["gm"])
    print(f"gm of the input array {gm_input * 1e3:.3f} mS, of the load array {gm_load * 1e3:.3f} mS, "
          f"of the segments {sum(values[name]['gm'] for name in SEGMENTS) * 1e3:.3f} mS, "
          f"of the trim {values['trim']['gm'] * 1e3:.3f} mS")
    print(f"input switch {1 / values['input_switch']['gds']:.1f} ohm, gamma of an input device {gamma_input:.2f}")
    print(f"textbook thermal {textbook:.3f} nV/rtHz, kit thermal {hand_thermal:.3f} nV/rtHz, "
          f"kit thermal and flicker {hand_total:.3f} nV/rtHz, bench {simulated:.3f} nV/rtHz")
    assert simulated == pytest.approx(hand_total, rel=0.03)
    assert hand_thermal < simulated

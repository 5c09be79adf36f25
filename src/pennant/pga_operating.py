"""PGA operating point and first gain comparison."""

from pathlib import Path

from pennant import law, operating
from pennant.cells import load_cells, read_sizing_file
from pennant.kit import KitError, load_corners
from pennant.pga import Law
from pennant.pga_cells import expectations

# Roles the operating point judges, the others switch with the code
JUDGED = ("array", "tail", "load", "trim", "cmfb", "bias")

# Difference of the first comparison above which the report asks for a reason
COMPARISON_DB = 0.3


def register(subparsers):
    parser = subparsers.add_parser("operating", help="run the PGA schematic's operating point and gain at tt")
    parser.add_argument("--sizing", default="build/pga/sizing.json", help="sizing file of 'pennant size pga'")
    parser.add_argument("--netlist", default="build/views/netlist/pga.spice", help="netlist of the pga cell")
    parser.add_argument("--limits", default="signoff/pga.limits.toml", help="specification with the corners")
    parser.add_argument("--pending", default="signoff/pending", help="open items, with op:CORNER:DEVICE rows")
    parser.add_argument("--out", default="build/pga/operating", help="folder for runs and reports")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.set_defaults(run=run)


def read_sizing(path):
    # Read the cells and the figures the runs need
    cells = load_cells(path)
    data = read_sizing_file(path)
    for key in ("vcm", "law", "prediction"):
        if key not in data:
            raise KitError(f"sizing file {path} has no '{key}'")
    try:
        found = data["law"]
        size_law = Law(bits=int(found["bits"]), k=int(found["k"]), fingers=tuple(found["fingers"]),
                       codes=int(found["codes"]))
        predicted = [float(value) for value in data["prediction"]["tt"]["gain_db"]]
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"sizing file {path} has a garbled law or tt prediction: {error}") from error
    if len(predicted) != size_law.codes:
        raise KitError(f"sizing file {path} predicts {len(predicted)} gains for {size_law.codes} codes")
    return cells, float(data["vcm"]), size_law, predicted


def judged_only(results, wanted):
    # Keep the devices the check judges
    return {corner: {code: {path: values for path, values in by_device.items() if path in wanted}
                     for code, by_device in by_code.items()}
            for corner, by_code in results.items()}


def common_mode_text(results, corners):
    # Read the output common mode from the drain voltage of the fixed PMOS segments, which every code keeps on
    lines = ["", "Output common mode, from the fixed array 1 PMOS segments on both outputs", ""]
    supply = {corner.name: corner.vdd for corner in corners}
    for corner, by_code in results.items():
        levels = {}
        for code, by_device in by_code.items():
            try:
                drops = [abs(by_device[f"xdut.xloads.xmp1f{side}"]["vds"]) for side in ("p", "n")]
            except KeyError as error:
                raise KitError(f"the operating point at {corner} has no fixed PMOS segment {error}") from error
            levels[code] = supply[corner] - sum(drops) / 2
        low = min(levels, key=levels.get)
        high = max(levels, key=levels.get)
        lines.append(f"{corner:8} {levels[low]:.3f} V at code {low} to {levels[high]:.3f} V at code {high}")
    return "\n".join(lines) + "\n"


def region(values, largest):
    # Name the region of one device at one code
    if not operating.conducts(abs(values["id"]), largest):
        return "off"
    return "saturation" if abs(values["vds"]) >= abs(values["vdsat"]) else "triode"


def device_text(results, wanted):
    # List every judged device at every corner with its regions over the codes and its least margin
    lines = ["Region and margin of every judged device, over the 32 codes",
             "", f"{'corner':8} {'device':34} {'role':6} {'off':>4} {'sat':>4} {'triode':>6} {'least mV':>9} {'code':>4}"]
    for corner, by_code in results.items():
        for path in sorted(wanted):
            role = wanted[path][0]
            missing = [code for code in by_code if path not in by_code[code]]
            if missing:
                raise KitError(f"the operating point at {corner} has no values of {path} at code {missing[0]}")
            largest = max(abs(by_code[code][path]["id"]) for code in by_code)
            counts = {"off": 0, "saturation": 0, "triode": 0}
            least = None
            for code, by_device in by_code.items():
                values = by_device[path]
                found = region(values, largest)
                counts[found] += 1
                if found == "off":
                    continue
                margin = abs(values["vds"]) - abs(values["vdsat"])
                if least is None or margin < least[0]:
                    least = (margin, code)
            margin_text = f"{least[0] * 1e3:9.1f} {least[1]:4d}" if least else f"{'':>9} {'':>4}"
            lines.append(f"{corner:8} {path:34} {role:6} {counts['off']:4d} {counts['saturation']:4d} "
                         f"{counts['triode']:6d} {margin_text}")
    return "\n".join(lines) + "\n"


def comparison_text(predicted, simulated, corner):
    # Put the simulated gain beside the predicted gain of each code
    lines = [
        f"Gain at 1 MHz of the PGA schematic at {corner}, simulated beside the prediction of pennant size pga",
        "",
        f"{'code':>4} {'predicted':>10} {'simulated':>10} {'difference':>10}",
    ]
    flagged = []
    for code, (guess, found) in enumerate(zip(predicted, simulated)):
        difference = found - guess
        mark = " *" if abs(difference) > COMPARISON_DB else ""
        if mark:
            flagged.append(code)
        lines.append(f"{code:4d} {guess:10.3f} {found:10.3f} {difference:10.3f}{mark}")
    for name, gains in (("predicted", predicted), ("simulated", simulated)):
        summary = law.summary(gains)
        lines.append(f"{name}: span {summary['span_db']:.2f} dB, gain error {summary['gain_error_db']:.3f} dB, "
                     f"{summary['monotonic']} of {len(gains)} codes rising")
    if flagged:
        lines.append(f"Codes {', '.join(map(str, flagged))} (marked *) differ by more than {COMPARISON_DB} dB; "
                     "doc/pga_sizing.rst says why.")
    else:
        lines.append(f"Every code agrees within {COMPARISON_DB} dB.")
    return "\n".join(lines) + "\n", flagged


def run(args):
    out = Path(args.out)
    reports = {"op": out / "op_report.txt", "devices": out / "op_devices.txt", "gain": out / "gain_report.txt"}
    for path in reports.values():
        path.unlink(missing_ok=True)

    # Read the sizing, the corners and the expectations
    cells, vcm, size_law, predicted = read_sizing(args.sizing)
    corners = load_corners(args.limits)
    wanted = {path: value for path, value in expectations(cells, size_law).items() if value[0] in JUDGED}
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        raise KitError(f"netlist {netlist} does not exist")

    # Run the operating point at every corner and judge it
    results = operating.run_op(netlist, cells, corners, vcm, out / "op", args.jobs)
    judged = judged_only(results, wanted)
    findings, least = operating.judge(judged, wanted)
    uncovered, stale = operating.covered(findings, args.pending)
    out.mkdir(parents=True, exist_ok=True)
    reports["op"].write_text(operating.op_report(results, findings, least) + common_mode_text(results, corners))
    reports["devices"].write_text(device_text(judged, wanted))
    print(f"operating: {len(findings)} findings, {len(uncovered)} not in {args.pending}, wrote {reports['op']}", flush=True)

    # Run the gain at the nominal corner and compare it with the prediction
    nominal = corners[0]
    simulated = operating.run_gain(netlist, nominal, vcm, out / "gain")
    text, flagged = comparison_text(predicted, simulated, nominal.name)
    reports["gain"].write_text(text)
    print(text, end="", flush=True)

    # Fail on a finding no pending row covers, and on a row that covers nothing
    for finding in uncovered:
        print(f"operating: {finding.corner} code {finding.code} {finding.device} ({finding.role}) "
              f"{finding.describe()}, not in {args.pending}", flush=True)
    for row in stale:
        print(f"operating: {args.pending} line {row.line} ({row.key}) covers no finding; remove it", flush=True)
    if uncovered or stale:
        return 1
    return 0

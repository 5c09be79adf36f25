"""PGA cell set from the sizing."""

import math

from pennant import law

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"

# Logic and bias switches at minimum size, since they only charge gates
LOGIC_LENGTH = 0.15
NFET_LOGIC = 0.42
PFET_LOGIC = 0.84

# Role switches are drawn at the shortest lvt pfet the kit models
SWITCH_LENGTH = 0.35

# Widest finger of a split device, in um
FINGER_MAX = 5.0

TOP_PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "g4", "g3", "g2", "g1", "g0", "vcm", "ibias"]

# Groups of each array: the fixed units, then one group per LSB
FIXED = "f"


def device(name, model, width, length, fingers, d, g, s, b, role):
    # One device with w the width of a finger
    return {"name": name, "model": model, "w": round(width, 3), "l": length, "nf": fingers,
            "d": d, "g": g, "s": s, "b": b, "role": role}


def split(name, model, total, length, d, g, s, b, role, finger_max=FINGER_MAX):
    # Split a total width into equal fingers no wider than finger_max
    fingers = max(1, math.ceil(total / finger_max - 1e-9))
    return device(name, model, total / fingers, length, fingers, d, g, s, b, role)


def groups(bits):
    return [FIXED] + list(range(bits))


def group_units(group, k):
    return k if group == FIXED else 2 ** group


def tail_net(array, group):
    return "vbn" if group == FIXED else f"t{array}_{group}"


def load_net(array, group):
    return "vbp" if group == FIXED else f"p{array}_{group}"


def on_signal(array, bit):
    # Array 1 unit i is on when a[i] = 1, array 2 unit i when a[i] = 0
    return f"a{bit}" if array == 1 else f"ab{bit}"


def off_signal(array, bit):
    return f"ab{bit}" if array == 1 else f"a{bit}"


def slice_cell(choice):
    # Two fingers of each pair side and two tail fingers on the slice's own source
    width, tail = choice.width, choice.tail_width
    return {
        "ports": ["outp", "outn", "gp", "gn", "tg", "vss"],
        "devices": [
            device("MA", NFET, width, choice.length, 2, "outn", "gp", "source", "vss", "array"),
            device("MB", NFET, width, choice.length, 2, "outp", "gn", "source", "vss", "array"),
            device("MT", NFET, tail, choice.length, 2, "source", "tg", "vss", "vss", "tail"),
        ],
        "instances": [],
    }


def slice_names(law_):
    # Name every slice by array, group and count, in the order of the slice list
    names = []
    for array, slices in ((1, law_.slices[0]), (2, law_.slices[1])):
        for group in groups(law_.bits):
            count = group_units(group, law_.k) * slices
            for index in range(count):
                names.append((f"XS{array}{str(group).upper()}_{index + 1:03d}", array, group))
    return names


def arrays_cell(law_):
    # Every slice of both arrays and one switch pair per switched tail-gate net
    bits = law_.bits
    ports = ["outp", "outn", "g1p", "g1n", "g2p", "g2n", "vbn"]
    ports += [f"a{bit}" for bit in range(bits)] + [f"ab{bit}" for bit in range(bits)] + ["vss"]
    instances = []
    for name, array, group in slice_names(law_):
        instances.append({"name": name, "cell": "pga_slice", "pins": {
            "outp": "outp", "outn": "outn", "gp": f"g{array}p", "gn": f"g{array}n",
            "tg": tail_net(array, group), "vss": "vss"}})
    devices = []
    # Pass vbn through an lvt nfet, since vbn sits near 0.9 V where a standard nfet's body effect at ss_cold leaves it weak
    for array in (1, 2):
        for bit in range(bits):
            net = tail_net(array, bit)
            devices.append(device(f"MTON{array}_{bit}", NFET_LVT, NFET_LOGIC, LOGIC_LENGTH, 1, "vbn",
                                  on_signal(array, bit), net, "vss", "switch"))
            devices.append(device(f"MTOFF{array}_{bit}", NFET, NFET_LOGIC, LOGIC_LENGTH, 1, net,
                                  off_signal(array, bit), "vss", "vss", "switch"))
    return {"ports": ports, "devices": devices, "instances": instances}


def loads_cell(choice):
    # One PMOS segment a side for each group of each array, switched with it
    law_ = choice.law
    bits = law_.bits
    finger, fingers = load_finger(choice)
    ports = ["outp", "outn", "vbp"] + [f"a{bit}" for bit in range(bits)] + [f"ab{bit}" for bit in range(bits)]
    ports += ["vdd", "vss"]
    devices = []
    for array, slices in ((1, law_.slices[0]), (2, law_.slices[1])):
        for group in groups(bits):
            count = group_units(group, law_.k) * slices * fingers
            gate = load_net(array, group)
            label = str(group).upper()
            devices.append(device(f"MP{array}{label}P", PFET, finger, choice.load_length, count, "outp", gate, "vdd", "vdd", "load"))
            devices.append(device(f"MP{array}{label}N", PFET, finger, choice.load_length, count, "outn", gate, "vdd", "vdd", "load"))
        # Pass vbp through an nfet, since vbp sits near 0.36 V at ss_cold where a pfet with its gate at 0 V is off
        for bit in range(bits):
            gate = load_net(array, bit)
            devices.append(device(f"MPON{array}_{bit}", NFET, NFET_LOGIC, LOGIC_LENGTH, 1, gate,
                                  on_signal(array, bit), "vbp", "vss", "switch"))
            devices.append(device(f"MPOFF{array}_{bit}", PFET, PFET_LOGIC, LOGIC_LENGTH, 1, gate,
                                  on_signal(array, bit), "vdd", "vdd", "switch"))
    return {"ports": ports, "devices": devices, "instances": []}


def cmfb_cell(choice, design):
    # Two NMOS source-coupled pairs against vcm, lvt diode loads and the trim pair
    targets = design["pga"]
    cmfb = choice.cmfb
    sense_length = targets["cmfb_length_um"]
    trim_length = targets["trim_length_um"]
    tail_fingers = max(1, round(cmfb["tail_width"] / choice.tail_width))
    tail_finger = cmfb["tail_width"] / tail_fingers
    devices = [
        split("MC1", NFET, cmfb["pair_width"], sense_length, "x", "outp", "c1", "vss", "cmfb"),
        split("MC1R", NFET, cmfb["pair_width"], sense_length, "y", "vcm", "c1", "vss", "cmfb"),
        split("MC2", NFET, cmfb["pair_width"], sense_length, "x", "outn", "c2", "vss", "cmfb"),
        split("MC2R", NFET, cmfb["pair_width"], sense_length, "y", "vcm", "c2", "vss", "cmfb"),
        device("MCT1", NFET, tail_finger, choice.length, tail_fingers, "c1", "vbn", "vss", "vss", "cmfb"),
        device("MCT2", NFET, tail_finger, choice.length, tail_fingers, "c2", "vbn", "vss", "vss", "cmfb"),
        split("MCX", PFET_LVT, cmfb["diode_width"], trim_length, "x", "x", "vdd", "vdd", "cmfb"),
        split("MCY", PFET_LVT, cmfb["diode_width"], trim_length, "y", "y", "vdd", "vdd", "cmfb"),
        split("MTRP", PFET_LVT, cmfb["trim_width"], trim_length, "outp", "y", "vdd", "vdd", "trim"),
        split("MTRN", PFET_LVT, cmfb["trim_width"], trim_length, "outn", "y", "vdd", "vdd", "trim"),
    ]
    return {"ports": ["outp", "outn", "vcm", "vbn", "vdd", "vss"], "devices": devices, "instances": []}


def load_finger(choice):
    # Finger of the PMOS segments, no wider than 2.5 um
    fingers = max(1, math.ceil(choice.load_width / 2.5 - 1e-9))
    return choice.load_width / fingers, fingers


def bias_branch(choice, design):
    """Current of the PMOS bias branch in A, a whole number of segment fingers at their density."""
    finger, _ = load_finger(choice)
    finger_current = finger * choice.nominal["load_density"]
    return max(1, round(design["pga"]["bias_branch_ua"] * 1e-6 / finger_current)) * finger_current


def bias_cell(choice, design):
    # Mirror ibias into the PMOS unit bias, and let its diode be the tail bias line
    targets = design["pga"]
    reference = targets["ibias_ua"] * 1e-6
    tail_density = choice.nominal["tail_density"]
    fingers = max(1, round(reference / (tail_density * choice.tail_width)))
    finger = reference / (tail_density * fingers)
    branch = bias_branch(choice, design)
    branch_fingers = max(1, round(branch / (tail_density * finger)))

    # Draw the PMOS diode from the segments' own finger, since the kit's corner shift of the
    # threshold follows the finger width and a wider diode finger moved every segment's current
    load, _ = load_finger(choice)
    diode_fingers = max(1, round(branch / (choice.nominal["load_density"] * load)))
    devices = [
        device("MBN", NFET, finger, choice.length, fingers, "ibias", "ibias", "vss", "vss", "bias"),
        device("MBM", NFET, branch / (tail_density * branch_fingers), choice.length, branch_fingers, "vbp", "ibias", "vss", "vss", "bias"),
        device("MBP", PFET, load, choice.load_length, diode_fingers, "vbp", "vbp", "vdd", "vdd", "bias"),
    ]
    return {"ports": ["ibias", "vbp", "vdd", "vss"], "devices": devices, "instances": []}


def decoder_bit_cell():
    # XNOR in static CMOS: an inverter, an AOI22 that gives the XOR, and an output inverter
    n, p = NFET, PFET
    devices = [
        device("MIN", n, NFET_LOGIC, LOGIC_LENGTH, 1, "gb", "g", "vss", "vss", "logic"),
        device("MIP", p, PFET_LOGIC, LOGIC_LENGTH, 1, "gb", "g", "vdd", "vdd", "logic"),
        device("MN1", n, NFET_LOGIC, LOGIC_LENGTH, 1, "ab", "g", "n1", "vss", "logic"),
        device("MN2", n, NFET_LOGIC, LOGIC_LENGTH, 1, "n1", "m", "vss", "vss", "logic"),
        device("MN3", n, NFET_LOGIC, LOGIC_LENGTH, 1, "ab", "gb", "n2", "vss", "logic"),
        device("MN4", n, NFET_LOGIC, LOGIC_LENGTH, 1, "n2", "mb", "vss", "vss", "logic"),
        device("MP1", p, PFET_LOGIC, LOGIC_LENGTH, 1, "p1", "g", "vdd", "vdd", "logic"),
        device("MP2", p, PFET_LOGIC, LOGIC_LENGTH, 1, "p1", "m", "vdd", "vdd", "logic"),
        device("MP3", p, PFET_LOGIC, LOGIC_LENGTH, 1, "ab", "gb", "p1", "vdd", "logic"),
        device("MP4", p, PFET_LOGIC, LOGIC_LENGTH, 1, "ab", "mb", "p1", "vdd", "logic"),
        device("MON", n, NFET_LOGIC, LOGIC_LENGTH, 1, "a", "ab", "vss", "vss", "logic"),
        device("MOP", p, PFET_LOGIC, LOGIC_LENGTH, 1, "a", "ab", "vdd", "vdd", "logic"),
    ]
    return {"ports": ["g", "m", "mb", "a", "ab", "vdd", "vss"], "devices": devices, "instances": []}


def decoder_cell(bits):
    # Buffer the MSB into both senses and decode a[i] = g[i] XNOR g[msb]
    msb = f"g{bits}"
    ports = [f"g{bit}" for bit in range(bits + 1)] + [f"a{bit}" for bit in range(bits)]
    ports += [f"ab{bit}" for bit in range(bits)] + ["s", "sb", "vdd", "vss"]
    devices = [
        device("MSBN", NFET, NFET_LOGIC, LOGIC_LENGTH, 1, "sb", msb, "vss", "vss", "logic"),
        device("MSBP", PFET, PFET_LOGIC, LOGIC_LENGTH, 1, "sb", msb, "vdd", "vdd", "logic"),
        device("MSN", NFET, NFET_LOGIC, LOGIC_LENGTH, 1, "s", "sb", "vss", "vss", "logic"),
        device("MSP", PFET, PFET_LOGIC, LOGIC_LENGTH, 1, "s", "sb", "vdd", "vdd", "logic"),
    ]
    instances = [
        {"name": f"XD{bit}", "cell": "pga_decoder_bit", "pins": {
            "g": f"g{bit}", "m": "s", "mb": "sb", "a": f"a{bit}", "ab": f"ab{bit}", "vdd": "vdd", "vss": "vss"}}
        for bit in range(bits)
    ]
    return {"ports": ports, "devices": devices, "instances": instances}


def switches_cell(choice, partner):
    # Tie each array's gate lines to the inputs or to its own drains
    width = choice.switch_width
    lines = (
        ("MI1", "input1", "g1", "inp", "inn", "sb"),
        ("MD1", "diode1", "g1", "outn", "outp", "s"),
        ("MI2", "input2", "g2", "inp", "inn", "s"),
        ("MD2", "diode2", "g2", "outn", "outp", "sb"),
    )
    devices = []
    for name, key, line, positive, negative, gate in lines:
        for suffix, node, source in (("P", f"{line}p", positive), ("N", f"{line}n", negative)):
            devices.append(split(f"{name}{suffix}", PFET_LVT, width[key], SWITCH_LENGTH, node, gate, source, "vdd", "switch"))
            if partner:
                partner_gate = "s" if gate == "sb" else "sb"
                devices.append(split(f"{name}{suffix}X", NFET_LVT, partner * width[key], LOGIC_LENGTH, node,
                                     partner_gate, source, "vss", "switch"))
    ports = ["inp", "inn", "outp", "outn", "g1p", "g1n", "g2p", "g2n", "s", "sb", "vdd"]
    if partner:
        ports.append("vss")
    return {"ports": ports, "devices": devices, "instances": []}


def top_cell(bits, partner):
    # Join the blocks on their nets
    lsb = [f"a{bit}" for bit in range(bits)] + [f"ab{bit}" for bit in range(bits)]
    same = lambda names: {name: name for name in names}
    switch_pins = same(["inp", "inn", "outp", "outn", "g1p", "g1n", "g2p", "g2n", "s", "sb", "vdd"])
    if partner:
        switch_pins["vss"] = "vss"
    # Feed the tails from the ibias diode, which is the tail bias line
    arrays_pins = same(["outp", "outn", "g1p", "g1n", "g2p", "g2n", *lsb, "vss"])
    arrays_pins["vbn"] = "ibias"
    cmfb_pins = same(["outp", "outn", "vcm", "vdd", "vss"])
    cmfb_pins["vbn"] = "ibias"
    instances = [
        {"name": "XARRAYS", "cell": "pga_arrays", "pins": arrays_pins},
        {"name": "XLOADS", "cell": "pga_loads", "pins": same(["outp", "outn", "vbp", *lsb, "vdd", "vss"])},
        {"name": "XCMFB", "cell": "pga_cmfb", "pins": cmfb_pins},
        {"name": "XBIAS", "cell": "pga_bias", "pins": same(["ibias", "vbp", "vdd", "vss"])},
        {"name": "XDECODER", "cell": "pga_decoder", "pins": same([f"g{bit}" for bit in range(bits + 1)] + lsb + ["s", "sb", "vdd", "vss"])},
        {"name": "XSWITCHES", "cell": "pga_role_switches", "pins": switch_pins},
    ]
    return {"ports": list(TOP_PORTS), "devices": [], "instances": instances}


def build(choice, design, partner):
    """The cell set of the whole block, children first."""
    law_ = choice.law
    if law_.bits != 4:
        raise ValueError(f"the top cell has ports for 4 LSBs, not {law_.bits}")
    return {
        "pga_slice": slice_cell(choice),
        "pga_arrays": arrays_cell(law_),
        "pga_loads": loads_cell(choice),
        "pga_cmfb": cmfb_cell(choice, design),
        "pga_bias": bias_cell(choice, design),
        "pga_decoder_bit": decoder_bit_cell(),
        "pga_decoder": decoder_cell(law_.bits),
        "pga_role_switches": switches_cell(choice, partner),
        "pga": top_cell(law_.bits, partner),
    }


def on_codes(law_, array, group):
    # Codes at which a group of an array conducts
    if group == FIXED:
        return None
    found = set()
    for code in range(law_.codes):
        u1, u2, msb = law.code_counts(code, law_.k, law_.bits)
        lsb = code & law_.top
        x = lsb if msb else law_.top - lsb
        bit_on = bool(x >> group & 1)
        if bit_on == (array == 1):
            found.add(code)
    return found


def expectations(cells, law_, prefix="xdut"):
    """Role and conducting codes of every device under the top, by ngspice path."""
    found = {}
    groups_of = {name.lower(): (array, group) for name, array, group in slice_names(law_)}
    for cell_name, instance in (("pga_arrays", "xarrays"), ("pga_loads", "xloads"), ("pga_cmfb", "xcmfb"),
                                ("pga_bias", "xbias"), ("pga_role_switches", "xswitches")):
        for item in cells[cell_name]["devices"]:
            path = f"{prefix}.{instance}.x{item['name'].lower()}"
            codes = None
            if item["role"] == "load":
                array = int(item["name"][2])
                label = item["name"][3]
                group = FIXED if label == FIXED.upper() else int(label)
                codes = on_codes(law_, array, group)
            found[path] = (item["role"], codes)
        for child in cells[cell_name]["instances"]:
            array, group = groups_of[child["name"].lower()]
            for item in cells[child["cell"]]["devices"]:
                path = f"{prefix}.{instance}.{child['name'].lower()}.x{item['name'].lower()}"
                found[path] = (item["role"], on_codes(law_, array, group))
    for child in cells["pga_decoder"]["instances"]:
        for item in cells["pga_decoder_bit"]["devices"]:
            found[f"{prefix}.xdecoder.{child['name'].lower()}.x{item['name'].lower()}"] = (item["role"], None)
    for item in cells["pga_decoder"]["devices"]:
        found[f"{prefix}.xdecoder.x{item['name'].lower()}"] = (item["role"], None)
    return found

#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from benches.decks import runnable  # noqa: E402
from model.budget import z_of  # noqa: E402
from model.cell import TERMS, ModelError, kit_mismatch, one_sigma  # noqa: E402
from model.cell_deck import SimulationError, kit_models, run_deck  # noqa: E402
from model.devices import NetlistError, alter_path, cell_roles, parse_subckt, subckt_body  # noqa: E402
from model.margin import LogError, last_values  # noqa: E402

COLUMN_DECK = ROOT / "benches" / "sense_column.sp"
OFFSET_DECK = ROOT / "benches" / "sense_offset.sp"

# the column deck reads a 0 on bit 0 and a 1 on bit 1, each cell on column 0 of its mux
READS = {"0": ("xcell0", "xmux0", "q"), "1": ("xcell1", "xmux1", "qb")}
MUX_SIDE = {"q": ("bl0", "sa"), "qb": ("blb0", "sab")}
MUX_SELECT = "rsel0_b"
COLUMN_PAIRS = ("access", "pull_down", "mux")

# offset deck probing
AMPLIFIER = "xsa"
INPUT_STEP = 2e-3
PROBE_LEVEL = 0.04
LINEAR_LIMIT = 0.25
NOISE_BAND_START = 1e3

CASE_LINE = re.compile(r"^case: (\S+)\s*$", re.MULTILINE)


class SensingError(ValueError):
    pass


def kit_coefficients(header_text):
    """Pelgrom coefficients of sg13_lv by type and term, from the kit that the header loads."""
    try:
        return kit_mismatch(kit_models(header_text))
    except ModelError as error:
        raise SensingError(str(error)) from None


def opposite(steps, term):
    nominal, stepped = steps[term]
    return 2 * nominal - stepped


def quadrature(values):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise SensingError(f"a quadrature sum needs finite terms, got {values}")
    return math.sqrt(sum(value * value for value in values))


def sensing_z(split_mv, split_sigma_mv, offset_sigma_mv, noise_mv, offset_mv=0.0, data="0"):
    """Z of one polarity: its margin over the quadrature of the split's, the offset's and the noise's sigma.

    The offset is signed toward a 1, so it lowers the margin of a 0 and raises that of a 1.
    """
    if data not in ("0", "1"):
        raise SensingError(f"data must be '0' or '1', got {data!r}")
    if not math.isfinite(split_mv) or split_mv <= 0:
        raise SensingError(f"the split reading a {data} is {split_mv} mV: the read went the wrong way"
                           " or did not happen")
    margin = split_mv - offset_mv if data == "0" else split_mv + offset_mv
    sigma = quadrature([split_sigma_mv, offset_sigma_mv, noise_mv])
    return float(z_of(margin, sigma))


def control_block(text, deck):
    found = re.search(r"^\.control[ \t]*\n(.*?)^\.endc[ \t]*$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise SensingError(f"{deck.name} has no .control block")
    return text[:found.start()], found.group(1), text[found.end():]


def instance_nets(deck_text, instance, netlist_text, deck):
    """Port to net map of one subcircuit instance of a deck."""
    for line in deck_text.lower().splitlines():
        fields = line.split()
        if fields and fields[0] == instance:
            ports, _ = subckt_body(netlist_text, fields[-1])
            nets = fields[1:-1]
            if len(nets) != len(ports):
                raise SensingError(f"{deck.name}: {instance} has {len(nets)} nets, {fields[-1]} {len(ports)} ports")
            return fields[-1], dict(zip(ports, nets))
    raise SensingError(f"{deck.name} has no instance {instance}")


def deck_net(instance, ports, net):
    if net in ("0", "gnd"):
        return "0"
    return ports.get(net, f"{instance}.{net}")


def mux_device(netlist_text, side):
    ends = set(MUX_SIDE[side])
    found = [device for device in parse_subckt(netlist_text, "alpzet_colmux")
             if device.kind == "pmos" and device.channel == ends and device.gate == MUX_SELECT]
    if len(found) != 1:
        raise SensingError(f"alpzet_colmux: {len(found)} pmos between {' and '.join(sorted(ends))}"
                           f" gated by {MUX_SELECT}, expected one")
    return found[0]


def psp_path(instance, model, parameter):
    return f"@n.{instance}.n{model}[{parameter}]"


def simulate(folder, name, text):
    """Runs one deck in folder. Returns its log and the CPU seconds that ngspice took."""
    try:
        return run_deck(folder, name, text)
    except SimulationError as error:
        raise SensingError(str(error)) from None


def cases(text, names, where):
    """Figures of each case of a log, in the order the cases ran."""
    marks = list(CASE_LINE.finditer(text))
    if not marks:
        raise SensingError(f"{where}: no case in the log")
    found = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        block = text[mark.end():following.start() if following else len(text)]
        try:
            found[mark.group(1)] = last_values(block, names)
        except LogError as error:
            raise SensingError(f"{where}, case {mark.group(1)}: {error}") from None
    return found


def require(found, wanted, where):
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SensingError(f"{where}: case {', '.join(missing)} is not in the log")


# column read

def column_probes(deck_text, netlist_text, kit):
    """Read-side and high-side device of each pair stepped in the column read, by bit, with the read side's nets."""
    roles = cell_roles(netlist_text)
    probes = {}
    for data, (cell, mux, side) in READS.items():
        _, cell_ports = instance_nets(deck_text, cell, netlist_text, COLUMN_DECK)
        _, mux_ports = instance_nets(deck_text, mux, netlist_text, COLUMN_DECK)
        high = "qb" if side == "q" else "q"
        members = {
            "access": ((cell, roles[f"pg_{side}"], cell_ports), (cell, roles[f"pg_{high}"], cell_ports)),
            "pull_down": ((cell, roles[f"pd_{side}"], cell_ports), (cell, roles[f"pd_{high}"], cell_ports)),
            "mux": ((mux, mux_device(netlist_text, side), mux_ports), (mux, mux_device(netlist_text, high), mux_ports)),
        }
        for pair, ((read_instance, read, read_ports), (high_instance, other, _)) in members.items():
            probes[data, pair] = {
                "name": f"probe{data}_{pair}",
                "read": (read_instance, read, one_sigma(read, kit)),
                "high": (high_instance, other, one_sigma(other, kit)),
                "nets": {end: deck_net(read_instance, read_ports, getattr(read, end))
                         for end in ("drain", "gate", "source", "bulk")},
            }
    return probes


def probe_circuit(probe):
    """Copies of the read-side device, one a term, driven by the voltages its original sees.

    The copies stand beside the circuit on voltage-controlled sources, so they load nothing, and the
    charge each passes until sense enable gives the equivalent threshold step of its term.
    """
    name, (_, device, steps), nets = probe["name"], probe["read"], probe["nets"]
    lines = []
    copied = {}
    for end in ("drain", "gate", "source", "bulk"):
        if nets[end] == "0":
            copied[end] = "0"
            continue
        copied[end] = f"{name}_{end}"
        lines.append(f"e{name}_{end} {name}_{end} 0 {nets[end]} 0 1")
    for term in ("nominal",) + TERMS:
        width = steps["w"][1] if term == "w" else steps["w"][0]
        length = steps["l"][1] if term == "l" else steps["l"][0]
        lines.append(f"v{name}_{term} {copied['drain']} {name}_{term}_drain 0")
        lines.append(f"x{name}_{term} {name}_{term}_drain {copied['gate']} {copied['source']} {copied['bulk']}"
                     f" {device.model} w={width:.6g} l={length:.6g} ng={device.ng}")
    return lines


def column_deck(header, netlist, netlist_text, kit):
    """The column deck's own read, repeated with alter lines between the transients.

    Each read-side device is stepped by its equivalent threshold sigma, the root sum square of its four
    terms taken to threshold through the charge its copies pass, and the high-side device of its pair
    the other way by its threshold sigma. A run thus gives one pair's share of the split's sigma, and
    the split's sigma is the root sum square of the three shares.
    """
    deck_text = runnable(COLUMN_DECK, header, netlist)
    circuit, body, end = control_block(deck_text, COLUMN_DECK)
    probes = column_probes(deck_text, netlist_text, kit)

    lines = []
    for probe in probes.values():
        lines += probe_circuit(probe)
    control = [".control", "set num_threads=1"]
    for probe in probes.values():
        _, device, steps = probe["read"]
        control += [f"alter {psp_path('x' + probe['name'] + '_' + term, device.model, term)}={steps[term][1]:.9g}"
                    for term in ("delvto", "factuo")]
        control.append("save " + " ".join(f"i(v{probe['name']}_{term})" for term in ("nominal",) + TERMS))

    # nominal read, then the equivalent step of each read-side device from its copies
    control += ["echo \"case: nominal\"", *body.splitlines(), "let probe_end = -1",
                "meas tran probe_end when v(sae)=$&half rise=1",
                "if probe_end < 0", "  echo \"error: sae never rose in the nominal read\"", "  quit 1", "end"]
    for probe in probes.values():
        name, (_, device, steps) = probe["name"], probe["read"]
        for term in ("nominal",) + TERMS:
            control.append(f"meas tran {name}_{term}_charge integ i(v{name}_{term}) from=0 to=$&probe_end")
        ratios = [f"(({name}_{term}_charge - {name}_nominal_charge) / ({name}_delvto_charge - {name}_nominal_charge))^2"
                  for term in TERMS[1:]]
        control += [f"let {name}_step = {steps['delvto'][1]:.9g} * sqrt(1 + {' + '.join(ratios)})",
                    f"let {name}_step_mv = 1000 * {name}_step",
                    f"echo \"{name}_step_mv = $&{name}_step_mv\"",
                    f"set {name}_step = \"$&{name}_step\""]

    # one read for each pair, both bits at once
    for pair in COLUMN_PAIRS:
        setting, resetting = [], []
        for data in READS:
            probe = probes[data, pair]
            read_instance, read, _ = probe["read"]
            high_instance, high, high_steps = probe["high"]
            setting += [f"alter {alter_path(read_instance, read)}=${probe['name']}_step",
                        f"alter {alter_path(high_instance, high)}={opposite(high_steps, 'delvto'):.9g}"]
            resetting += [f"alter {alter_path(read_instance, read)}=0", f"alter {alter_path(high_instance, high)}=0"]
        control += ["destroy all", *setting, f"echo \"case: {pair}\"", *body.splitlines(), *resetting]
    control.append(".endc")
    return circuit + "\n".join(lines) + "\n" + "\n".join(control) + "\n" + end, probes


def column_terms(text, probes, where="column log"):
    """Nominal split and the split's sigma of each polarity, with each pair's share, all in mV."""
    found = cases(text, ("split0_mv", "split1_mv"), where)
    require(found, ("nominal",) + COLUMN_PAIRS, where)
    try:
        steps = last_values(text, [f"{probe['name']}_step_mv" for probe in probes.values()])
    except LogError as error:
        raise SensingError(f"{where}: {error}") from None
    terms = {}
    for data in READS:
        name = f"split{data}_mv"
        nominal = found["nominal"][name]
        shares = {pair: found[pair][name] - nominal for pair in COLUMN_PAIRS}
        terms[name] = nominal
        terms[f"split_sigma{data}_mv"] = quadrature(shares.values())
        for pair, share in shares.items():
            terms[f"split_sigma{data}_{pair}_mv"] = abs(share)
    for (data, pair), probe in probes.items():
        terms[f"{pair}{data}_step_mv"] = steps[f"{probe['name']}_step_mv"]
    return terms


# sense amplifier offset

def mirror_pairs(devices, first, second):
    """Devices of a differential circuit paired with their mirror images, from one pair of mirrored nets."""
    mirror = {first: second, second: first}
    pairs = []
    paired = set()

    def extension(device, other):
        ends = [(getattr(device, end), getattr(other, end)) for end in ("drain", "gate", "source", "bulk")]
        added = {}
        anchored = False
        for mine, theirs in ends:
            if mine in mirror or mine in added:
                if {**mirror, **added}[mine] != theirs:
                    return None
                anchored = anchored or mine != theirs
            elif theirs in mirror or theirs in added:
                return None
            else:
                added[mine] = theirs
                added[theirs] = mine
        return added if anchored else None

    changed = True
    while changed:
        changed = False
        for device in devices:
            if device.name in paired:
                continue
            fits = []
            for other in devices:
                if other.name == device.name or other.name in paired:
                    continue
                if (other.model, other.w_um, other.l_um, other.ng) != (device.model, device.w_um, device.l_um, device.ng):
                    continue
                added = extension(device, other)
                if added is not None:
                    fits.append((other, added))
            if len(fits) == 1:
                other, added = fits[0]
                mirror.update(added)
                pairs.append((device, other))
                paired.update((device.name, other.name))
                changed = True
    return pairs, [device for device in devices if device.name not in paired]


def amplifier_groups(netlist_text):
    """Mirrored pairs and single devices of the latch's decision path, and the devices after it."""
    ports, _ = subckt_body(netlist_text, "alpzet_sense")
    if len(ports) < 2:
        raise SensingError("alpzet_sense has fewer than two ports")
    inputs = ports[:2]
    devices = parse_subckt(netlist_text, "alpzet_sense")
    pair_gated = [device for device in devices if device.gate in inputs]
    if len(pair_gated) != 2:
        raise SensingError(f"alpzet_sense: {len(pair_gated)} devices gated by {' and '.join(inputs)}, expected two")

    # decision nodes, the pair's channel nets and those one channel further on
    start = set().union(*(device.channel for device in pair_gated)) - set(ports)
    nodes = set(start)
    for device in devices:
        if device.channel & start:
            nodes |= device.channel - set(ports)
    core = [device for device in devices if {device.drain, device.gate, device.source} & nodes]
    outer = [device for device in devices if device not in core]
    pairs, single = mirror_pairs(core, *inputs)
    return pairs, single, outer, pair_gated


def offset_stimulus(control, deck):
    """The deck's tran line and its two alter lines that set the sources of the pair's sides."""
    tran = [line.strip() for line in control.splitlines() if line.strip().startswith("tran ")]
    bl = [line.strip() for line in control.splitlines() if line.strip().startswith("alter @") and "$&bl_level" in line]
    blb = [line.strip() for line in control.splitlines() if line.strip().startswith("alter @") and "$&blb_level" in line]
    if len(tran) != 1 or len(bl) != 1 or len(blb) != 1:
        raise SensingError(f"{deck.name}: expected one tran line and one alter line for each side's level,"
                           f" found {len(tran)}, {len(bl)} and {len(blb)}")
    fields = tran[0].split()
    if len(fields) < 3:
        raise SensingError(f"{deck.name}: {tran[0]!r} has no stop time")
    return fields, bl[0], blb[0]


def offset_deck(header, netlist, netlist_text, kit):
    """The offset deck's circuit and stimulus with first-order steps in place of its trim search.

    Every run is read as the latch's differential response at one probe time, and a step's equivalent
    input is the input that would null that response.
    """
    deck_text = runnable(OFFSET_DECK, header, netlist)
    circuit, control_text, end = control_block(deck_text, OFFSET_DECK)
    tran, bl_alter, blb_alter = offset_stimulus(control_text, OFFSET_DECK)
    pairs, single, outer, _ = amplifier_groups(netlist_text)
    short_tran = " ".join([tran[0], tran[1], "$probe_stop", *tran[3:]])
    latch = f"v({AMPLIFIER}.qb) - v({AMPLIFIER}.qa)"

    def levels(bl_level, blb_level):
        return [f"let bl_level = {bl_level}", f"let blb_level = {blb_level}", bl_alter, blb_alter]

    def measure(case):
        return [
            "let fired = -1",
            "meas tran fired when v(sae)=$&half rise=1",
            "if fired < 0", f"  echo \"error: sae never rose in case {case}\"", "  quit 1", "end",
            "meas tran sa_fired find v(sa) at=$&fired",
            "meas tran sab_fired find v(sab) at=$&fired",
            "let seen_mv = 1000 * (sa_fired - sab_fired)",
            f"let latch = {latch}",
        ]

    def respond(case):
        return ["meas tran latch_probe find latch at=$probe_time", "let y_mv = 1000 * latch_probe",
                f"echo \"case: {case}\"", "echo \"seen_mv = $&seen_mv\"", "echo \"y_mv = $&y_mv\"", "destroy all"]

    control = [".control", "set num_threads=1",
               f"save v(sae) v(sa) v(sab) v({AMPLIFIER}.qa) v({AMPLIFIER}.qb) v({AMPLIFIER}.da) v({AMPLIFIER}.db)",
               "let top = 2 * half", f"let probe_level = {PROBE_LEVEL} * top", "let top_mv = 1000 * top",
               "echo \"top_mv = $&top_mv\""]

    # a small known input sets the probe time, while the latch's response is still linear
    control += levels("top", f"top - {INPUT_STEP}")
    control += [" ".join(tran), *measure("input"),
                "let probe_at = -1", "meas tran probe_at when latch=$&probe_level rise=1",
                "let decide_at = -1", "meas tran decide_at when latch=$&half rise=1",
                "if probe_at < 0", "  echo \"error: the latch never reached the probe level\"", "  quit 1", "end",
                "if decide_at < 0", "  echo \"error: the latch did not decide within the run\"", "  quit 1", "end",
                "set probe_time = \"$&probe_at\"",
                "let probe_stop_at = probe_at + 0.25e-9", "set probe_stop = \"$&probe_stop_at\"",
                "let window_ns = 1e9 * (decide_at - fired)", "echo \"window_ns = $&window_ns\"",
                "let middle = (fired + decide_at) / 2"]
    for node in ("sa", "sab", f"{AMPLIFIER}.da", f"{AMPLIFIER}.db"):
        label = node.replace(f"{AMPLIFIER}.", "")
        control += [f"meas tran middle_{label} find v({node}) at=$&middle", f"echo \"middle_{label}_v = $&middle_{label}\""]
    control += respond("input")

    control += levels("top", "top") + [short_tran, *measure("nominal"), *respond("nominal")]

    def stepped(case, settings):
        on = [f"alter {alter_path(AMPLIFIER, device, term)}={value:.9g}" for device, term, value, _ in settings]
        off = [f"alter {alter_path(AMPLIFIER, device, term)}={nominal:.9g}" for device, term, _, nominal in settings]
        return on + [short_tran, *measure(case), *respond(case)] + off

    # a mirrored pair is stepped in opposite directions, so the two halves' shares add
    for first, second in pairs:
        first_steps, second_steps = one_sigma(first, kit), one_sigma(second, kit)
        for term in TERMS:
            control += stepped(f"pair:{first.name}:{second.name}:{term}", [
                (first, term, first_steps[term][1], first_steps[term][0]),
                (second, term, opposite(second_steps, term), second_steps[term][0]),
            ])
    for device in single:
        steps = one_sigma(device, kit)
        for term in TERMS:
            control += stepped(f"single:{device.name}:{term}", [(device, term, steps[term][1], steps[term][0])])
    # The devices after the latch reach the decision only through the gates they load, and each moved
    # the offset by less than 1 uV at sf, so every term of all of them is stepped in one run.
    if outer:
        settings = []
        for device in outer:
            steps = one_sigma(device, kit)
            settings += [(device, term, steps[term][1], steps[term][0]) for term in TERMS]
        control += stepped("outer", settings)
    control.append(".endc")
    return circuit + "\n".join(control) + "\n" + end


def offset_terms(text, where="offset log"):
    """Offset sigma, its share by term, the nominal offset and the operating point for the noise estimate."""
    found = cases(text, ("seen_mv", "y_mv"), where)
    require(found, ("input", "nominal"), where)
    try:
        head = last_values(text, ("top_mv", "window_ns", "middle_sa_v", "middle_sab_v", "middle_da_v", "middle_db_v"))
    except LogError as error:
        raise SensingError(f"{where}: {error}") from None
    input_case, nominal = found["input"], found["nominal"]

    # equivalent input of each case
    rise = input_case["seen_mv"] - nominal["seen_mv"]
    if abs(rise) < 0.5 * INPUT_STEP * 1e3:
        raise SensingError(f"{where}: the input step reached the sense nodes as {rise:.4f} mV,"
                           f" not about {INPUT_STEP * 1e3:g} mV")
    gain = (input_case["y_mv"] - nominal["y_mv"]) / rise
    if gain <= 0:
        raise SensingError(f"{where}: the latch answers a positive input with {gain:.3g} mV/mV;"
                           " a positive gain is needed, so its sides are swapped")

    def offset(case):
        return -(case["seen_mv"] - case["y_mv"] / gain)

    limit = LINEAR_LIMIT * head["top_mv"]
    shares = {}
    for case, values in found.items():
        if case in ("input", "nominal"):
            continue
        if abs(values["y_mv"]) > limit:
            raise SensingError(f"{where}, case {case}: the latch has moved {values['y_mv']:.1f} mV at the probe"
                               f" time, beyond its linear range of {limit:.0f} mV")
        share = offset(values) - offset(nominal)
        shares[case] = share / math.sqrt(2) if case.startswith("pair:") else share
    if not shares:
        raise SensingError(f"{where}: no device step in the log")

    terms = {"offset_mv": offset(nominal), "offset_sigma_mv": quadrature(shares.values()),
             "latch_gain": gain, "sense_window_ns": head["window_ns"]}
    for term in TERMS:
        chosen = [share for case, share in shares.items() if case.endswith(f":{term}")]
        terms[f"offset_sigma_{term}_mv"] = quadrature(chosen) if chosen else 0.0
    terms["offset_sigma_outer_mv"] = abs(shares.get("outer", 0.0))
    return terms, shares, head


# noise estimate
# ngspice's devices are silent in transient, so the amplifier's noise is estimated from .noise of its
# input pair at the middle of the sensing window, over a band of 1/(2T) where T is that window.

def noise_deck(header, netlist_text, point, window_ns):
    _, _, _, pair = amplifier_groups(netlist_text)
    ports, _ = subckt_body(netlist_text, "alpzet_sense")
    enable = ports[2]
    sources = {device.source for device in pair} | {device.drain for device in pair}
    common = [net for net in sources if all(net in device.channel for device in pair)]
    if len(common) != 1:
        raise SensingError("alpzet_sense: the input pair shares no single source net")
    tails = [device for device in parse_subckt(netlist_text, "alpzet_sense")
             if device.gate == enable and common[0] in device.channel]
    if len(tails) != 1:
        raise SensingError(f"alpzet_sense: {len(tails)} devices gated by {enable} on the pair's source, expected one")
    tail = tails[0]

    def instance(name, device, drain, gate, source, bulk):
        return f"{name} {drain} {gate} {source} {bulk} {device.model} w={device.w_um:g}u l={device.l_um:g}u ng={device.ng}"

    common_mode = (point["middle_sa_v"] + point["middle_sab_v"]) / 2
    drains = (point["middle_da_v"] + point["middle_db_v"]) / 2
    band_end = 1 / (2 * window_ns * 1e-9)
    first, second = sorted(pair, key=lambda device: ports.index(device.gate))
    lines = [
        "input pair noise at the sensing operating point",
        f'.include "{header}"',
        "venable enable 0 {vdd}",
        f"vcommon common 0 {common_mode:.6g}",
        "vinput side common dc 0 ac 1",
        f"vdrain drain 0 {drains:.6g}",
        f"vdrain_mirror drain_mirror 0 {drains:.6g}",
        instance("xfirst", first, "drain", "side", "tail", "0"),
        instance("xsecond", second, "drain_mirror", "common", "tail", "0"),
        instance("xtail", tail, "tail", "enable", "0", "0"),
        "* the difference of the drain currents, read by a noiseless source",
        "bdifference difference 0 v=i(vdrain)-i(vdrain_mirror)",
        "* no klu here, since it breaks .noise",
        ".control",
        "set num_threads=1",
        f"noise v(difference) vinput dec 20 {NOISE_BAND_START:g} {band_end:.6g}",
        "setplot noise2",
        "let noise_estimate_mv = 1000 * inoise_total",
        "echo \"noise_estimate_mv = $&noise_estimate_mv\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_terms(text, where="noise log"):
    try:
        value = last_values(text, ("noise_estimate_mv",))["noise_estimate_mv"]
    except LogError as error:
        raise SensingError(f"{where}: {error}") from None
    if value <= 0:
        raise SensingError(f"{where}: noise estimate {value} mV is not positive")
    return value


def sensing_terms(folder, header, netlist):
    """Split, its spread, offset and noise of both read polarities at this corner, and their Z-scores."""
    folder = Path(folder)
    try:
        netlist_text = Path(netlist).read_text()
        kit = kit_coefficients(Path(header).read_text())
        column_text, probes = column_deck(header, netlist, netlist_text, kit)
        offset_text = offset_deck(header, netlist, netlist_text, kit)
    except OSError as error:
        raise SensingError(f"{error.filename}: cannot read ({error.strerror})") from None
    except NetlistError as error:
        raise SensingError(str(error)) from None

    log, column_cpu = simulate(folder, "sensing_column", column_text)
    terms = column_terms(log, probes, folder / "sensing_column.log")
    log, offset_cpu = simulate(folder, "sensing_offset", offset_text)
    offset, _, point = offset_terms(log, folder / "sensing_offset.log")
    terms.update(offset)
    log, noise_cpu = simulate(folder, "sensing_noise", noise_deck(header, netlist_text, point, offset["sense_window_ns"]))
    terms["noise_estimate_mv"] = noise_terms(log, folder / "sensing_noise.log")

    for data in READS:
        terms[f"z{data}"] = sensing_z(terms[f"split{data}_mv"], terms[f"split_sigma{data}_mv"], terms["offset_sigma_mv"],
                                      terms["noise_estimate_mv"], terms["offset_mv"], data)
    terms["sensing_cpu_s"] = column_cpu + offset_cpu + noise_cpu
    return terms


# trim search check

def trim_offset(folder, header, netlist, name, alters=()):
    text = runnable(OFFSET_DECK, header, netlist)
    if text.count("set num_threads=1") != 1:
        raise SensingError(f"{OFFSET_DECK.name}: no single control block to add the steps to")
    text = text.replace("set num_threads=1", "\n".join(["set num_threads=1", *alters]))
    log, cpu = simulate(folder, name, text)
    try:
        return last_values(log, ("offset_mv", "offset_resolution_mv")), cpu
    except LogError as error:
        raise SensingError(f"{folder / name}.log: {error}") from None


def trim_check(folder, header, netlist, device_name, term="delvto", sigmas=3.0):
    """Offset moved by a step of sigmas on one amplifier device: from the trim search and from first order."""
    folder = Path(folder)
    netlist_text = Path(netlist).read_text()
    kit = kit_coefficients(Path(header).read_text())
    log, _ = simulate(folder, "sensing_offset", offset_deck(header, netlist, netlist_text, kit))
    _, shares, _ = offset_terms(log, folder / "sensing_offset.log")

    pairs, single, _, _ = amplifier_groups(netlist_text)
    device, predicted = None, None
    for first, second in pairs:
        share = shares[f"pair:{first.name}:{second.name}:{term}"] * math.sqrt(2) / 2
        if device_name in (first.name, second.name):
            device, predicted = (first, share) if device_name == first.name else (second, -share)
    for candidate in single:
        if candidate.name == device_name:
            device, predicted = candidate, shares[f"single:{candidate.name}:{term}"]
    if device is None:
        raise SensingError(f"alpzet_sense: {device_name} is not on the decision path")
    # A step either way keeps both searches clear of the balance point, where a latch without
    # mismatch does not resolve within the run.
    nominal, stepped = one_sigma(device, kit)[term]
    found, cpu = {}, 0.0
    for sign, name in ((1, "trim_up"), (-1, "trim_down")):
        value = nominal + sign * sigmas * (stepped - nominal)
        found[sign], used = trim_offset(folder, header, netlist, name,
                                        [f"alter {alter_path(AMPLIFIER, device, term)}={value:.9g}"])
        cpu += used
    return {
        "trim_shift_mv": (found[1]["offset_mv"] - found[-1]["offset_mv"]) / 2,
        "trim_resolution_mv": max(found[1]["offset_resolution_mv"], found[-1]["offset_resolution_mv"]),
        "first_order_shift_mv": sigmas * predicted,
        "trim_cpu_s": cpu,
    }


def main(arguments):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set; the sensing terms run inside a signoff command bench",
              file=sys.stderr)
        return 1
    try:
        if arguments[:1] == ["--trim-check"]:
            if len(arguments) < 2:
                print("usage: sensing.py [--trim-check DEVICE [TERM [SIGMAS]]]", file=sys.stderr)
                return 2
            term = arguments[2] if len(arguments) > 2 else "delvto"
            sigmas = float(arguments[3]) if len(arguments) > 3 else 3.0
            figures = trim_check(folder, header, netlist, arguments[1], term, sigmas)
        else:
            figures = sensing_terms(folder, header, netlist)
    except (SensingError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

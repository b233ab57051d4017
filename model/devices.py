import re
from dataclasses import dataclass

KIT_MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*")

# channel ends, gate and type of each role in the cell, in its port names
ROLES = {
    "pd_q": ("nmos", {"q", "vss"}, "qb"),
    "pd_qb": ("nmos", {"qb", "vss"}, "q"),
    "pu_q": ("pmos", {"q", "vdd"}, "qb"),
    "pu_qb": ("pmos", {"qb", "vdd"}, "q"),
    "pg_q": ("nmos", {"bl", "q"}, "wl"),
    "pg_qb": ("nmos", {"blb", "qb"}, "wl"),
}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float
    l_um: float
    ng: int

    @property
    def kind(self):
        return KIT_MOS.fullmatch(self.model).group(2)

    @property
    def channel(self):
        return {self.drain, self.source}


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip().lower()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            continue
        joined.append((number, stripped))
    return joined


def subckt_body(text, name):
    name = name.lower()
    bodies = []
    body = None
    for number, line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if body is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt {body[0]}")
            if len(fields) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            body = (fields[1], number, fields[2:], [])
        elif fields[0] == ".ends":
            if body is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            if body[0] == name:
                bodies.append(body)
            body = None
        elif body is not None:
            body[3].append((number, line))
    if body is not None:
        raise NetlistError(f"subcircuit {body[0]} (line {body[1]}) has no .ends")
    if not bodies:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    if len(bodies) > 1:
        lines = ", ".join(str(found[1]) for found in bodies)
        raise NetlistError(f"subcircuit {name} is defined {len(bodies)} times (lines {lines})")
    _, _, ports, lines = bodies[0]
    return ports, lines


def number(value, where):
    match = VALUE.fullmatch(value)
    if not match:
        raise NetlistError(f"{where}: {value!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parse_device(line_number, line):
    fields = line.replace(" = ", "=").split()
    where = f"line {line_number} ({fields[0]})"
    positional = [field for field in fields[1:] if "=" not in field]
    if any("=" in field for field in fields[1 : len(positional) + 1]):
        raise NetlistError(f"{where}: a net or model follows a parameter")
    model = positional[-1] if positional else ""
    if not KIT_MOS.fullmatch(model):
        return None

    nets = positional[:-1]
    if len(nets) != 4:
        raise NetlistError(f"{where}: {model} needs drain, gate, source and bulk, got {len(nets)} nets")
    parameters = dict(field.split("=", 1) for field in fields[len(positional) + 1 :])
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: no {key}= on the device")
    ng = number(parameters.get("ng", "1"), where)
    if ng < 1 or ng != int(ng):
        raise NetlistError(f"{where}: ng={parameters['ng']} is not a finger count")
    drain, gate, source, bulk = nets
    return Device(
        name=fields[0],
        model=model,
        drain=drain,
        gate=gate,
        source=source,
        bulk=bulk,
        w_um=round(number(parameters["w"], where) * 1e6, 9),
        l_um=round(number(parameters["l"], where) * 1e6, 9),
        ng=int(ng),
    )


def parse_subckt(netlist_text, name):
    """The kit MOS devices of one subcircuit, as the netlist writes them."""
    _, lines = subckt_body(netlist_text, name)
    devices = []
    for line_number, line in lines:
        if line[0] == "m":
            raise NetlistError(f"line {line_number}: bare MOS {line.split()[0]}, the kit's devices are subcircuits")
        if line[0] != "x":
            continue
        device = parse_device(line_number, line)
        if device is not None:
            devices.append(device)
    names = [device.name for device in devices]
    doubled = sorted({name_ for name_ in names if names.count(name_) > 1})
    if doubled:
        raise NetlistError(f"subcircuit {name}: device {', '.join(doubled)} appears twice")
    return devices


def cell_roles(netlist_text, cell="alpzet_bitcell"):
    """The six devices of the cell by role, picked by type and nets, never by name."""
    ports, _ = subckt_body(netlist_text, cell)
    missing_ports = sorted({"bl", "blb", "wl", "q", "qb", "vdd", "vss"} - set(ports))
    if missing_ports:
        raise NetlistError(f"subcircuit {cell} has no port {', '.join(missing_ports)}")

    devices = parse_subckt(netlist_text, cell)
    found = {role: [] for role in ROLES}
    for device in devices:
        # no two roles share type, channel and gate, so a device fits one role at most
        fits = [
            role for role, (kind, channel, gate) in ROLES.items()
            if device.kind == kind and device.channel == channel and device.gate == gate
        ]
        if not fits:
            raise NetlistError(
                f"{cell}: {device.name} ({device.model}, d {device.drain} g {device.gate} s {device.source})"
                " fits no role of the 6T cell"
            )
        found[fits[0]].append(device)

    roles = {}
    for role, candidates in found.items():
        if not candidates:
            raise NetlistError(f"{cell}: no device for {role}")
        if len(candidates) > 1:
            names = ", ".join(device.name for device in candidates)
            raise NetlistError(f"{cell}: {role} is ambiguous, {len(candidates)} devices fit it ({names})")
        roles[role] = candidates[0]
    return roles


def alter_path(instance_path, device, parameter="delvto"):
    """ngspice vector of the device's PSP instance inside the kit subcircuit."""
    path = instance_path.strip().strip(".").lower()
    if not path or not re.fullmatch(r"[a-z0-9_.]+", path):
        raise NetlistError(f"bad instance path {instance_path!r}")
    if not KIT_MOS.fullmatch(device.model):
        raise NetlistError(f"{device.name}: {device.model} is not a kit MOS")
    return f"@n.{path}.{device.name}.n{device.model}[{parameter}]"

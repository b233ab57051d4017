import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from model.cell import TERMS, ModelError
from model.devices import alter_path
from model.raw import RawFileError, read_raw
from model.snm import largest_square

SUPPLIES = (0.9, 1.08, 1.32)
SWEEP_STEP = 2e-3
INSTANCES = ("xforced_q", "xforced_qb")
VECTORS = ("v(force)", "v(qb_read)", "v(q_read)")
CORNER_LIB = re.compile(r"^\s*\.lib\s+\"?([^\s\"]+)\"?\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*(error|fatal|warning from checkvalid)\b.*$|^.*(simulation\(s\) aborted|timestep too small"
                        r"|no such vector|no such variable).*$", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def tag(supply):
    return f"{supply:.2f}".replace(".", "v")


def case_name(supply, role=None, term=None):
    return f"s{tag(supply)}" + (f"_{role}_{term}" if role else "")


def kit_models(header_text):
    """Folder of the kit's model files, from the header's MOS corner library."""
    for path, section in CORNER_LIB.findall(header_text):
        if Path(path).name.lower() != "cornermoslv.lib":
            continue
        if "mismatch" in section.lower() or "stat" in section.lower():
            raise ModelError(f"the header loads {section}, but the model steps nominal devices")
        return Path(path).parent
    raise ModelError("the header loads no cornerMOSlv.lib section")


def set_supply(supply):
    return [f"alter {source} dc={supply:.6g}" for source in ("vdd", "vwl", "vbl", "vblb")]


def sweep(supply, name):
    # a failed sweep must leave no plot behind, or write would save the one before it
    return ["destroy all", f"dc vforce 0 {supply:.6g} {SWEEP_STEP}", f"write {name}.raw {' '.join(VECTORS)}"]


def set_term(roles, role, term, value):
    # both instances get the same value, so the two halves of a butterfly share one draw
    return [f"alter {alter_path(instance, roles[role], term)}={value:.9g}" for instance in INSTANCES]


def deck(header, netlist, roles, steps, supplies=SUPPLIES, prefix="", draws=None):
    """Butterflies at each supply, nominal and with each term of each device stepped by one sigma.

    With draws (samples x devices x terms, in one-sigma units) every sample follows the steps at each
    supply, with every term of every device set to its draw.
    """
    values = None if draws is None else draw_values(steps, draws)
    lines = [
        "model bench: cell butterflies at each supply, every device term stepped by one sigma",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* read condition, with q forced in one cell and qb in the other by the same source",
        "vdd vdd 0 1.08",
        "vwl wl 0 1.08",
        "vbl bl 0 1.08",
        "vblb blb 0 1.08",
        "vforce force 0 0",
        "xforced_q bl blb wl force qb_read vdd 0 alpzet_bitcell",
        "xforced_qb bl blb wl q_read force vdd 0 alpzet_bitcell",
        "",
        ".control",
        "set num_threads=1",
    ]
    for supply in supplies:
        lines += set_supply(supply)
        lines += sweep(supply, prefix + case_name(supply))
        for role in roles:
            for term in TERMS:
                nominal, stepped = steps[role][term]
                lines += set_term(roles, role, term, stepped)
                lines += sweep(supply, prefix + case_name(supply, role, term))
                lines += set_term(roles, role, term, nominal)
        if values is None:
            continue
        for index in range(len(draws)):
            for role in roles:
                for term in TERMS:
                    lines += set_term(roles, role, term, values[role][term][index])
            lines += sweep(supply, prefix + sample_name(supply, index))
        for role in roles:
            for term in TERMS:
                lines += set_term(roles, role, term, steps[role][term][0])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def draw_values(steps, draws):
    """Each term of each device at the draws, given in one-sigma units, as {role: {term: values}}."""
    draws = np.asarray(draws, dtype=float)
    shape = (len(steps), len(TERMS))
    if draws.ndim != 3 or draws.shape[1:] != shape or draws.shape[0] < 1:
        raise ModelError(f"draws must be samples x {shape[0]} devices x {shape[1]} terms, got {draws.shape}")
    if not np.all(np.isfinite(draws)):
        raise ModelError("a draw is not finite")
    values = {}
    for row, role in enumerate(steps):
        values[role] = {}
        for column, term in enumerate(TERMS):
            nominal, stepped = steps[role][term]
            values[role][term] = nominal + draws[:, row, column] * (stepped - nominal)
    return values


def sample_name(supply, index):
    return f"s{tag(supply)}_sample{index:03d}"


def check_log(text, path):
    found = [match.group(0).strip() for match in ERROR_LINE.finditer(text)]
    if found:
        more = f" and {len(found) - 1} more" if len(found) > 1 else ""
        raise SimulationError(f"{path}: {found[0]}{more}")


def cpu_seconds():
    """CPU of this process and of the children it has waited for, user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_deck(folder, name, text):
    """Runs one deck in folder, and returns its log and the CPU seconds that ngspice took."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = log.read_text(errors="replace")
    if done.returncode:
        found = [match.group(0).strip() for match in ERROR_LINE.finditer(output)]
        raise SimulationError(f"{log}: ngspice stopped with {done.returncode}" + (f": {found[0]}" if found else ""))
    # ngspice exits 0 after a failed alter, write, let or measure, so its log is read as well
    check_log(output, log)
    return output, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def lobes(folder, name):
    """Largest square of each lobe, (q0, q1) in volts, from one case's raw file."""
    path = Path(folder) / f"{name}.raw"
    vectors = read_raw(path)
    missing = [key for key in VECTORS if key not in vectors]
    if missing:
        raise RawFileError(f"{path}: no vector {', '.join(missing)}")
    force = vectors["v(force)"]
    return np.array(largest_square(force, vectors["v(qb_read)"], force, vectors["v(q_read)"]))

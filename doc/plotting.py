import io
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
from PIL import Image, PngImagePlugin

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CONFIG = "signoff/alpzet.toml"
SIZE_LIMIT = 80_000
DESIGN_FOLDERS = ("spice", "layout", "benches", "model", "signoff")
# signoff sim exits 1 when a row is missed, which a plot over a supply sweep expects; these lines mean a run failed
RUN_FAILED = re.compile(r"not measured|gave no value|exited with|\berror\b", re.IGNORECASE)

plt.rcParams.update({
    "font.size": 8,
    "axes.titlesize": 8,
    "axes.labelsize": 8,
    "legend.fontsize": 7,
    "xtick.labelsize": 7,
    "ytick.labelsize": 7,
    "lines.linewidth": 1.2,
    "axes.grid": True,
    "grid.linewidth": 0.4,
    "grid.alpha": 0.5,
})


class PlotError(RuntimeError):
    pass


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN_FOLDERS], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"git cannot name the commit: {error}") from None
    if not head:
        raise PlotError("git rev-parse printed no commit")
    return head + ("+changes" if changes else "")


def simulate(bench, corners, out, supplies=(), cores=2, samples=0):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", str(samples),
               "-j", str(cores), "--out", str(out)]
    if supplies:
        command += ["--at", "vdd=" + ",".join(f"{supply:g}" for supply in supplies)]
    print("$ " + " ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"signoff cannot start: {error}") from None
    output = done.stdout + done.stderr
    failed = [line for line in output.splitlines() if RUN_FAILED.search(line)]
    if done.returncode not in (0, 1) or failed:
        raise PlotError(f"signoff sim {bench} failed (exit {done.returncode}): {failed[0] if failed else output[-400:]}")
    return Path(out)


def run_folder(out, bench, corner, supply=None):
    runs = Path(out) / "spec" / bench
    if supply is None:
        folder = runs / corner
    else:
        found = [path for path in runs.glob(f"{corner}_vdd_*") if suffix_value(path.name) == round(supply, 6)]
        folder = found[0] if len(found) == 1 else runs / f"{corner}_vdd_{supply:g}"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run of {bench} at {corner}" + (f", {supply:g} V" if supply else ""))
    if supply is not None:
        deck = (folder / "run.sp").read_text()
        found = re.search(r"^\.param vdd=(\S+)", deck, re.MULTILINE)
        if not found or abs(float(found.group(1)) - supply) > 1e-6:
            raise PlotError(f"{folder}/run.sp: the deck does not set vdd={supply:g}")
    return folder


def temperature(folder):
    """Temperature of the decks in a run folder, which every deck there must agree on."""
    decks = [path for path in Path(folder).rglob("*") if path.suffix in (".sp", ".spice")]
    found = {float(value) for deck in decks
             for value in re.findall(r"^\.temp\s+(\S+)", deck.read_text(errors="replace"), re.MULTILINE)}
    if len(found) != 1:
        raise PlotError(f"{folder}: {len(found)} temperatures in its decks, one expected")
    return found.pop()


def suffix_value(name):
    try:
        return round(float(name.rsplit("_", 1)[1]), 6)
    except ValueError:
        return None


def netlist_kind(out, cell):
    netlists = Path(out) / "netlists"
    if (netlists / f"{cell}.spice").is_file():
        return "extracted"
    if (netlists / f"{cell}.schematic.spice").is_file():
        return "schematic"
    raise PlotError(f"{netlists}: no netlist of {cell}")


def save(figure, path, script, description):
    path = Path(path)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=150)
    plt.close(figure)

    # a 128-colour palette keeps antialiased line plots near a third of their RGBA size
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    metadata = PngImagePlugin.PngInfo()
    metadata.add_text("Software", f"{script} (alpzet, commit {commit()})")
    metadata.add_text("Description", description)
    image.save(path, pnginfo=metadata, optimize=True)

    size = path.stat().st_size
    print(f"wrote {path.relative_to(ROOT)}, {size / 1000:.1f} kB")
    if size > SIZE_LIMIT:
        raise PlotError(f"{path}: {size} bytes, more than {SIZE_LIMIT}")


def main(body):
    try:
        body()
    except (PlotError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0

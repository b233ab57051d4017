"""Plain bench decks made runnable inside a command bench, on the corner and cells that signoff gives."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ".include ../spice/alpzet.sp"


def top_level():
    """spice/alpzet.sp without its includes, since the cells come from the netlist signoff writes."""
    text = (ROOT / "spice" / "alpzet.sp").read_text()
    return "\n".join(line for line in text.splitlines() if not line.startswith(".include "))


def runnable(deck, header, netlist):
    """The deck with this corner's models and the cells under test in place of its own cell files."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        if line.strip() == TOP:
            out.append(top_level())
            continue
        if line.startswith(".include ../spice/"):
            continue
        if line.startswith(".include "):
            line = f'.include "{deck.parent / line.split()[1]}"'
        out.append(line)
    return "\n".join(out) + "\n"

#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import ROOT, PlotError, commit, main, netlist_kind, plt, run_folder, save, simulate, temperature  # noqa: E402

from benches.make_stimulus import PERIOD_NS, access_cycles, edge_ns  # noqa: E402
from model.cell_deck import check_log  # noqa: E402
from model.raw import read_raw  # noqa: E402

# this script draws doc/alpzet_waveforms.png
OUTPUT = ROOT / "doc" / "alpzet_waveforms.png"
CORNER = "tt"
SUPPLY = 1.08
READ_CYCLE = 3
BIT = 0
WAVES = "waves.raw"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def cell_of(word, bit):
    return word >> 1, 2 * bit + (word & 1)


def written_cells():
    """(cycle, word, bit, data bit) of every bit that the bench writes."""
    return [(cycle, word, bit, data >> bit & 1) for cycle, (we, word, data, _) in enumerate(access_cycles()) if we
            for bit in range(8)]


def vectors():
    names = ["clk", "xdut.sae", f"dout{BIT}"]
    names += [f"xdut.wl{row}" for row in sorted({word >> 1 for _, word, _, _ in access_cycles()})]
    names += [f"xdut.{side}{column}" for column in range(16) for side in ("bl", "blb")]
    for _, word, bit, _ in written_cells():
        row, column = cell_of(word, bit)
        names += [f"xdut.xarray.q{row}_{column}", f"xdut.xarray.qb{row}_{column}"]
    return [f"v({name})" for name in dict.fromkeys(names)]


def rerun(source, folder):
    """Runs the bench's own deck again in folder, with the cell nodes saved and every vector written out."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        stale.unlink()
    deck = (source / "run.sp").read_text().splitlines()
    transient = [index for index, line in enumerate(deck) if line.lower().startswith("tran ")]
    if len(transient) != 1:
        raise PlotError(f"{source}/run.sp: {len(transient)} tran lines, one expected")
    index = transient[0]
    names = " ".join(vectors())
    deck[index:index + 1] = [f"save {names}", deck[index], f"write {WAVES} {names}"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    # ngspice takes the kit's device models from .spiceinit in its working folder
    shutil.copy(source.parents[2] / "spice" / ".spiceinit", folder / ".spiceinit")

    log = folder / "run.log"
    print(f"$ cd {folder} && ngspice -b run.sp", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    if done.returncode:
        raise PlotError(f"{log}: ngspice stopped with {done.returncode}")
    check_log(output, log)

    # the copy must reproduce the bench's figures, since only saves and a write were added
    ours = dict(FIGURE.findall(output))
    bench = dict(FIGURE.findall((source / "run.log").read_text(errors="replace")))
    if "access_ns" not in bench or ours.get("access_ns") != bench["access_ns"]:
        raise PlotError(f"{log}: access_ns {ours.get('access_ns')} against the bench's {bench.get('access_ns')}")
    return read_raw(folder / WAVES), float(ours["access_ns"])


def crossing(time, values, level, rising, start):
    """First time after start at which values cross level in the given direction."""
    after = time >= start
    above = values >= level
    edges = np.flatnonzero(after[1:] & (above[1:] != above[:-1]) & (above[1:] == rising))
    if edges.size == 0:
        raise PlotError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {1e9 * start:.2f} ns")
    index = edges[0]
    return float(np.interp(level, *(([values[index], values[index + 1]], [time[index], time[index + 1]])
                                    if rising else ([values[index + 1], values[index]],
                                                    [time[index + 1], time[index]]))))


def flipping_write(waves, time, supply):
    """First bit written against the state it held, with the wordline that writes it."""
    for cycle, word, bit, data in written_cells():
        row, column = cell_of(word, bit)
        q = waves[f"v(xdut.xarray.q{row}_{column})"]
        qb = waves[f"v(xdut.xarray.qb{row}_{column})"]
        wordline = waves[f"v(xdut.wl{row})"]
        opened = crossing(time, wordline, 0.5 * supply, True, 1e-9 * edge_ns(cycle))
        before = np.interp(opened, time, q) > np.interp(opened, time, qb)
        if before != bool(data):
            return cycle, word, bit, data
    raise PlotError("every written bit already held its data, so no write flips a cell")


def stack(column, time, start, traces, labels):
    for axes, group in zip(column, traces):
        for name, values, colour, style in group:
            axes.plot(1e9 * time - start, values, style, color=colour, label=name)
        axes.set_ylabel("V")
        axes.set_ylim(-0.1, 1.25)
        axes.legend(loc="center right", ncols=1, handlelength=1.5)
    column[0].set_title(labels)
    column[-1].set_xlabel(f"time from the clock edge at {start:g} ns (ns)")


def draw():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, help="output folder of signoff sim access --corner tt")
    arguments = parser.parse_args()
    out = arguments.run or simulate("access", [CORNER], ROOT / "build" / "plots" / "access", cores=1)

    source = run_folder(out, "access", CORNER, SUPPLY)
    kind = netlist_kind(out, "alpzet_array")
    waves, access_ns = rerun(source, ROOT / "build" / "plots" / "waveforms")
    time = waves["time"]
    supply = SUPPLY
    print(f"run: access bench, {CORNER}, {SUPPLY:g} V, {kind} array with schematic periphery, commit {commit()},"
          f" deck of {source} with saves and a write added")

    # read of the bench's first timed cycle
    _, read_word, _, read_data = access_cycles()[READ_CYCLE]
    read_row, read_column = cell_of(read_word, BIT)
    read_edge = edge_ns(READ_CYCLE)
    clock = crossing(time, waves["v(clk)"], 0.5 * supply, True, 1e-9 * (read_edge - 1))
    output = crossing(time, waves[f"v(dout{BIT})"], 0.5 * supply, bool(read_data >> BIT & 1), 1e-9 * read_edge)
    read_delay = 1e9 * (output - clock)
    print(f"  read of word {read_word} in cycle {READ_CYCLE}: CLK to DOUT{BIT} {read_delay:.3f} ns"
          f" (access_ns of the bench, slowest bit of two reads: {access_ns:.3f} ns)")

    # a write that flips its cell
    write_cycle, write_word, write_bit, write_data = flipping_write(waves, time, supply)
    write_row, write_column = cell_of(write_word, write_bit)
    write_edge = edge_ns(write_cycle)
    q = waves[f"v(xdut.xarray.q{write_row}_{write_column})"]
    qb = waves[f"v(xdut.xarray.qb{write_row}_{write_column})"]
    opened = crossing(time, waves[f"v(xdut.wl{write_row})"], 0.5 * supply, True, 1e-9 * write_edge)
    flipped = crossing(time, q - qb, 0.0, bool(write_data), opened)
    print(f"  write of word {write_word} bit {write_bit} in cycle {write_cycle}: wordline at half VDD to Q = QB"
          f" {1e9 * (flipped - opened):.3f} ns")

    figure, axes = plt.subplots(3, 2, figsize=(6.5, 5.4), sharex="col", layout="constrained")
    for column in axes.T:
        for panel in column:
            panel.set_xlim(-1, PERIOD_NS / 2 + 1)

    def trace(name):
        return waves[f"v({name})"]

    stack(axes[:, 0], time, read_edge, [
        [("CLK", trace("clk"), "black", "-"), (f"WL{read_row}", trace(f"xdut.wl{read_row}"), "tab:green", "-")],
        [(f"BL{read_column}", trace(f"xdut.bl{read_column}"), "tab:blue", "-"),
         (f"BLB{read_column}", trace(f"xdut.blb{read_column}"), "tab:red", "--")],
        [("SAE", trace("xdut.sae"), "tab:purple", "-"), (f"DOUT{BIT}", trace(f"dout{BIT}"), "tab:orange", "-")],
    ], f"read of word {read_word}, bit {BIT} (row {read_row}, column {read_column}), CLK to DOUT {read_delay:.2f} ns")
    stack(axes[:, 1], time, write_edge, [
        [("CLK", trace("clk"), "black", "-"), (f"WL{write_row}", trace(f"xdut.wl{write_row}"), "tab:green", "-")],
        [(f"BL{write_column}", trace(f"xdut.bl{write_column}"), "tab:blue", "-"),
         (f"BLB{write_column}", trace(f"xdut.blb{write_column}"), "tab:red", "--")],
        [("Q", q, "tab:blue", "-"), ("QB", qb, "tab:red", "--")],
    ], f"write of {write_data} to word {write_word}, bit {write_bit} (row {write_row}, column {write_column})")
    figure.suptitle(f"Access bench, {CORNER}, VDD = {SUPPLY:g} V, {temperature(source):g} \u00b0C, {kind} array",
                    fontsize=8)

    description = (f"Read and write waveforms of the alpzet macro ({kind} array) at {CORNER}, {SUPPLY:g} V, "
                   f"from the access bench's deck; drawn by doc/plot_waveforms.py")
    save(figure, OUTPUT, "doc/plot_waveforms.py", description)


if __name__ == "__main__":
    sys.exit(main(draw))

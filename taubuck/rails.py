"""Excursions of a block's internal nodes beyond their rails, printed as 'name = number' for sign-off.

Usage: python3 -m taubuck.rails INSTANCE... [--folder FOLDER]
FOLDER (default $SIGNOFF_DIR, or the current folder) holds the bench's rails.txt, run.sp and cells.spice.
"""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from taubuck.waveform import WaveformError, header

TABLE = "rails.txt"
DECK = "run.sp"
CELLS = "cells.spice"
GROUND = "0"
INLINE_COMMENT = re.compile(r"\s[$;].*$")


class NetlistError(Exception):
    """A netlist that is missing or that does not hold the instances asked for."""


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = INLINE_COMMENT.sub("", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuits as {name: (ports, instance lines)} and the instance lines outside them."""
    subckts, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = ([word for word in words[2:] if "=" not in word], [])
            subckts[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif words[0][0] == "x":
            (current[1] if current else top).append(words)
    return subckts, top


def flatten(subckts, top, instances):
    """MOS devices as (is_pmos, drain, gate, source, bulk) with ngspice's flat net names,
    and the internal nets of each instance asked for."""
    devices = []
    internal = {instance: set() for instance in instances}

    def place(words, nets, prefix, block):
        cell = [word for word in words[1:] if "=" not in word][-1]
        if cell in subckts:
            child_ports, child_lines = subckts[cell]
            expand(child_lines, f"{prefix}{words[0]}.", dict(zip(child_ports, nets)), block)
        elif cell.endswith(("_pmos", "_nmos")) and len(nets) == 4:
            devices.append((cell.endswith("_pmos"), *nets))

    def expand(lines, prefix, ports, block):
        for words in lines:
            nets = []
            for pin in [word for word in words[1:] if "=" not in word][:-1]:
                if pin in ports:
                    nets.append(ports[pin])
                elif pin in (GROUND, "gnd"):
                    nets.append(GROUND)
                else:
                    nets.append(prefix + pin)
                    internal[block].add(prefix + pin)
            place(words, nets, prefix, block)

    for words in top:
        if words[0] in internal:
            pins = [word for word in words[1:] if "=" not in word][:-1]
            place(words, [GROUND if pin == "gnd" else pin for pin in pins], "", words[0])
    missing = [instance for instance in instances if not internal[instance]]
    if missing:
        raise NetlistError(f"no instance {', '.join(missing)} with internal nets in the deck")
    return devices, internal


def supplies(devices, internal):
    """The rail of each internal net, as the name of a net.

    A net that a PMOS drain or source touches is held to the lowest of those wells, whose
    junction it would forward-bias. Any other net takes the highest well reached through
    MOS channels, without passing a rail, or else the highest well of its own instance."""
    wells = defaultdict(set)
    channels = defaultdict(set)
    for is_pmos, drain, _, source, bulk in devices:
        if is_pmos:
            wells[drain].add(bulk)
            wells[source].add(bulk)
        channels[drain].add(source)
        channels[source].add(drain)
    rails = {GROUND} | {bulk for is_pmos, *_, bulk in devices if is_pmos}

    result = {}
    for block, nets in internal.items():
        block_wells = set().union(*(wells[net] for net in nets)) & rails
        for net in nets:
            if wells[net]:
                result[net] = ("lowest", wells[net])
                continue
            seen, frontier, found = {net}, [net], set()
            while frontier:
                step = []
                for node in frontier:
                    for neighbour in channels[node] - seen - rails:
                        seen.add(neighbour)
                        found |= wells[neighbour]
                        step.append(neighbour)
                frontier = step
            result[net] = ("highest", found or block_wells)
    return result


def column(waves, net):
    return waves.get(net)


def excursions(waves, rails):
    """(lowest voltage, net, time) and (highest excursion above the rail, net, time)."""
    time = waves["time"]
    low = (np.inf, None, None)
    high = (-np.inf, None, None)
    absent = []
    for net, (rule, wells) in sorted(rails.items()):
        voltage = column(waves, net)
        if voltage is None:
            absent.append(net)
            continue
        index = int(np.argmin(voltage))
        if voltage[index] < low[0]:
            low = (voltage[index], net, time[index])
        levels = [column(waves, well) for well in wells]
        if not wells or any(level is None for level in levels):
            raise WaveformError(f"the rail of {net} ({', '.join(sorted(wells)) or 'none'}) is not in the table")
        stack = np.vstack(levels)
        rail = stack.min(axis=0) if rule == "lowest" else stack.max(axis=0)
        above = voltage - rail
        index = int(np.argmax(above))
        if above[index] > high[0]:
            high = (above[index], net, time[index])
    if absent:
        shown = ", ".join(absent[:5]) + (" ..." if len(absent) > 5 else "")
        raise WaveformError(f"{len(absent)} internal nodes are not in the table: {shown}")
    return low, high


def read_table(path, wanted):
    """The wanted columns of a wrdata table that holds every vector of the run.

    Columns outside wanted are only counted, since the table also carries the devices'
    internal nodes and the time scale twice."""
    path = Path(path)
    lines, names = header(path, lambda name: re.sub(r"^v\((.*)\)$", r"\1", name.lower()))
    index = {}
    for position, name in enumerate(names):
        if name in wanted:
            index.setdefault(name, position)
    positions = list(index.values())

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where {len(names)} were named")
        try:
            rows.append([float(fields[position]) for position in positions])
        except ValueError:
            raise WaveformError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    columns = {name: table[:, column] for column, name in enumerate(index)}
    if np.any(np.diff(columns["time"]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return columns


def judge(folder, instances):
    folder = Path(folder)
    texts = []
    for name in (DECK, CELLS):
        path = folder / name
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        texts.append(path.read_text(errors="replace"))
    subckts, top = parse("\n".join(texts))
    devices, internal = flatten(subckts, top, instances)
    rails = supplies(devices, internal)
    wanted = {"time"} | set(rails) | set().union(*(wells for _, wells in rails.values()))
    return excursions(read_table(folder / TABLE, wanted), rails)


def main(argv):
    args = argv[1:]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "--folder" in args:
        at = args.index("--folder")
        if at + 1 >= len(args):
            args = []
        else:
            folder = Path(args[at + 1])
            del args[at:at + 2]
    if not args:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        low, high = judge(folder, [instance.lower() for instance in args])
    except (WaveformError, NetlistError) as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1
    print(f"node_low_mv = {1e3 * low[0]:.1f}")
    print(f"node_high_mv = {1e3 * high[0]:.1f}")
    print(f"lowest node: {low[1]} at {1e6 * low[2]:.4f} us")
    print(f"highest above its rail: {high[1]} at {1e6 * high[2]:.4f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

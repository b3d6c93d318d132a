"""Extracted coupling between nets"""

import math
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from eggtimer.netlist import NetlistError, logical_lines, spice_number

# terminals of the elements other than capacitors and instances
TERMINALS = {"r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4}


class CouplingError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    nets: tuple
    farads: float


@dataclass(frozen=True)
class Coupling:
    net_a: str
    net_b: str
    farads: float
    count: int

    def describe(self):
        plural = "" if self.count == 1 else "s"
        return f"{self.net_a} to {self.net_b}: {self.farads * 1e15:.3f} fF ({self.count} capacitor{plural})"


@dataclass
class Extraction:
    path: str
    capacitors: list
    spellings: dict


def net_of(node):
    """Net key of a node; with wire resistance Magic names the pieces of net N as N__suffix."""
    return node.split("__", 1)[0].lower()


def parse_capacitor(words, where, number):
    name = words[0]
    if len(words) < 4:
        raise CouplingError(f"{where}:{number}: {name} needs two nodes and a value, has {len(words) - 1} fields")
    if len(words) > 4:
        raise CouplingError(f"{where}:{number}: {name} has fields after its value: {' '.join(words[4:])}")

    # read the value in farads
    try:
        farads = spice_number(words[3])
    except ValueError:
        raise CouplingError(f"{where}:{number}: cannot read the value {words[3]} of {name}") from None
    if farads < 0:
        raise CouplingError(f"{where}:{number}: {name} has a negative value {words[3]}")
    return Capacitor((net_of(words[1]), net_of(words[2])), farads)


def element_nodes(words):
    keyword = words[0].lower()
    positional = [word for word in words[1:] if "=" not in word]
    if keyword == ".subckt":
        return positional[1:]
    if keyword.startswith("."):
        return []
    if keyword[0] == "x":
        return positional[:-1]
    return positional[:TERMINALS.get(keyword[0], 0)]


def read_extraction(path):
    """Capacitors of a flat extracted netlist, and the nets its nodes belong to."""
    path = Path(path)
    where = str(path)
    if not path.is_file():
        raise CouplingError(f"{where}: no such netlist")
    try:
        lines = list(logical_lines(path.read_text(), where))
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"{where}: cannot read the netlist ({error})") from None
    except NetlistError as error:
        raise CouplingError(str(error)) from None

    # sort capacitors from the other lines
    capacitors = []
    spellings = {}
    for number, line in lines:
        words = line.split()
        if words[0][0] in "Cc":
            capacitor = parse_capacitor(words, where, number)
            capacitors.append(capacitor)
            nodes = words[1:3]
        else:
            nodes = element_nodes(words)
        for node in nodes:
            spellings.setdefault(net_of(node), node.split("__", 1)[0])

    if not capacitors:
        raise CouplingError(f"{where}: no capacitor in the netlist")
    return Extraction(where, capacitors, spellings)


def between(path, net_a, net_b):
    """Total capacitance from any piece of net_a to any piece of net_b."""
    if net_a.lower() == net_b.lower():
        raise CouplingError(f"{path}: {net_a} and {net_b} are the same net")
    extraction = read_extraction(path)

    # check both names against the nodes
    for net in (net_a, net_b):
        if "__" in net:
            raise CouplingError(f"{path}: {net} is a piece of {net.split('__', 1)[0]}, name the whole net")
        if net.lower() not in extraction.spellings:
            raise CouplingError(f"{path}: no node of net {net}")

    # sum the capacitors that join the two
    wanted = {net_a.lower(), net_b.lower()}
    chosen = [capacitor.farads for capacitor in extraction.capacitors if set(capacitor.nets) == wanted]
    return Coupling(extraction.spellings[net_a.lower()], extraction.spellings[net_b.lower()],
                    math.fsum(chosen), len(chosen))


def all_pairs(path):
    """Coupling of every pair of distinct nets joined by a capacitor, largest first."""
    extraction = read_extraction(path)
    values = defaultdict(list)
    for capacitor in extraction.capacitors:
        first, second = sorted(capacitor.nets)
        if first != second:
            values[first, second].append(capacitor.farads)
    pairs = [Coupling(extraction.spellings[first], extraction.spellings[second], math.fsum(farads), len(farads))
             for (first, second), farads in values.items()]
    return sorted(pairs, key=lambda pair: (-pair.farads, pair.net_a.lower(), pair.net_b.lower()))

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_compare.py  device-for-device compare of two subcircuits
# ----------------------------------------------------------------------------

import math
import re
import sys

from command_line import Parser


class NetlistError(Exception):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")
TOKEN  = re.compile(r"\{[^{}]*\}|'[^']*'|\"[^\"]*\"|[^\s{}'\"]+|\S")
NAME   = re.compile(r"[A-Za-z][^\s=(){}'\"]*")
NET    = re.compile(r"[^\s=(){}'\"]+")
KEY    = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# nets that keep their names whatever the sheet, besides the ports
GLOBAL_NETS = {"0", "vdd", "vss"}


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def spice_number(text):
    """Value of a SPICE number such as 1u, 1e-6 or 10pF, or None."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def same_value(first, second):
    a, b = spice_number(first), spice_number(second)
    if a is not None and b is not None:
        return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-30)
    return first.strip() == second.strip()


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read_lines(path):
    """Logical lines of a netlist, continuation lines joined, with numbers."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read: {error.strerror}")
    except UnicodeDecodeError:
        raise NetlistError("not a text file")
    if not text.strip():
        raise NetlistError("empty file")
    if "\0" in text:
        raise NetlistError("not a text file")

    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number} continues nothing")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def tokens(number, line):
    words = TOKEN.findall(line)
    if any(word in "{}'\"" for word in words):
        raise NetlistError(f"line {number} has an unbalanced brace or quote")

    # a parameter written as 'w = 1u' is joined into one word
    joined = []
    for word in words:
        if joined and (word == "=" or word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def split_words(number, words):
    """Bare words and a dict of key=value parameters of one statement."""
    bare, params = [], {}
    for word in words:
        if "=" not in word:
            bare.append(word)
            continue
        key, value = word.split("=", 1)
        if not KEY.fullmatch(key) or not value or "=" in value.strip("{}'\""):
            raise NetlistError(f"line {number} has a bad parameter '{word}'")
        key = key.lower()
        if key in params:
            raise NetlistError(f"line {number} gives {key} twice")
        params[key] = value
    return bare, params


def read_netlist(path, subckt=None):
    """The first subcircuit, or the one named, of an xschem netlist."""
    lines = read_lines(path)
    global_nets = set(GLOBAL_NETS)
    for number, line in lines:
        words = line.split()
        if words and words[0].lower() == ".global":
            global_nets.update(words[1:])

    cell = None
    for number, line in lines:
        if not line or line.startswith("*"):
            continue
        words = tokens(number, line)
        head = words[0].lower()

        if cell is None:
            if head == ".subckt":
                bare, params = split_words(number, words[1:])
                if not bare or not NAME.fullmatch(bare[0]):
                    raise NetlistError(f"line {number} is a .subckt with no name")
                if subckt is None or bare[0] == subckt:
                    cell = {"name": bare[0], "ports": bare[1:], "params": params,
                            "devices": {}, "statements": [], "globals": global_nets}
            continue

        if head == ".ends":
            return cell
        if head == ".subckt":
            raise NetlistError(f"line {number} opens a .subckt inside {cell['name']}")
        if head.startswith("."):
            cell["statements"].append(" ".join(words))
            continue

        if not NAME.fullmatch(words[0]):
            raise NetlistError(f"line {number} is not a device line")
        bare, params = split_words(number, words[1:])
        if len(bare) < 2:
            raise NetlistError(f"line {number} has no nodes or no model")
        for net in bare[:-1]:
            if not NET.fullmatch(net):
                raise NetlistError(f"line {number} has a bad node '{net}'")
        if words[0] in cell["devices"]:
            raise NetlistError(f"line {number} repeats the device {words[0]}")
        cell["devices"][words[0]] = {"nodes": bare[:-1], "model": bare[-1],
                                     "params": params}

    if cell is None:
        if subckt is None:
            raise NetlistError("no .subckt")
        raise NetlistError(f"no .subckt {subckt}")
    raise NetlistError(f"no .ends for {cell['name']} (file cut short)")


# ----------------------------------------------------------------------------
# Compare
# ----------------------------------------------------------------------------

def compare_params(name, first, second, where):
    differences = []
    for key in sorted(set(first) | set(second)):
        if key not in second:
            differences.append(f"{name} {key}={first[key]} only in {where[0]}")
        elif key not in first:
            differences.append(f"{name} {key}={second[key]} only in {where[1]}")
        elif not same_value(first[key], second[key]):
            differences.append(f"{name} {key} is {first[key]} in {where[0]} "
                               f"and {second[key]} in {where[1]}")
    return differences


def compare(first, second, where=("A", "B")):
    """Differences between two subcircuits, one line each."""
    differences = []
    if first["name"] != second["name"]:
        differences.append(f"subckt is {first['name']} in {where[0]} "
                           f"and {second['name']} in {where[1]}")
    if first["ports"] != second["ports"]:
        differences.append(f"ports are '{' '.join(first['ports'])}' in {where[0]} "
                           f"and '{' '.join(second['ports'])}' in {where[1]}")
    differences += compare_params(".subckt", first["params"], second["params"], where)

    fixed = set(first["ports"]) | set(second["ports"]) | first["globals"] | second["globals"]
    forward, backward = {}, {}
    for name, device in first["devices"].items():
        if name not in second["devices"]:
            differences.append(f"{name} only in {where[0]}")
            continue
        other = second["devices"][name]
        if device["model"] != other["model"] and not same_value(device["model"], other["model"]):
            differences.append(f"{name} is {device['model']} in {where[0]} "
                               f"and {other['model']} in {where[1]}")
        differences += compare_params(name, device["params"], other["params"], where)
        if len(device["nodes"]) != len(other["nodes"]):
            differences.append(f"{name} has {len(device['nodes'])} pins in {where[0]} "
                               f"and {len(other['nodes'])} in {where[1]}")
            continue

        for pin, (a, b) in enumerate(zip(device["nodes"], other["nodes"]), start=1):
            if a in fixed or b in fixed:
                if a != b:
                    differences.append(f"{name} pin {pin} is on {a} in {where[0]} "
                                       f"and on {b} in {where[1]}")
                continue
            if forward.setdefault(a, b) != b:
                differences.append(f"{name} pin {pin}: net {a} of {where[0]} is both "
                                   f"{forward[a]} and {b} in {where[1]}")
            if backward.setdefault(b, a) != a:
                differences.append(f"{name} pin {pin}: net {b} of {where[1]} is both "
                                   f"{backward[b]} and {a} in {where[0]}")

    for name in second["devices"]:
        if name not in first["devices"]:
            differences.append(f"{name} only in {where[1]}")

    for statement in sorted(set(first["statements"]) ^ set(second["statements"])):
        side = where[0] if statement in first["statements"] else where[1]
        differences.append(f"'{statement}' only in {side}")
    return differences


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(description="Compare two netlists of one subcircuit device for device.")
    parser.add_argument("reference", help="netlist to match")
    parser.add_argument("netlist", help="netlist under check")
    parser.add_argument("--subckt", help="subcircuit to compare (default the first in each file)")
    args = parser.parse_args(argv)

    cells = []
    for path in (args.reference, args.netlist):
        try:
            cells.append(read_netlist(path, args.subckt))
        except NetlistError as error:
            sys.exit(f"netlist_compare.py: {path}: {error}")

    differences = compare(*cells, where=(args.reference, args.netlist))
    for line in differences:
        print(f"{cells[0]['name']}: {line}")
    if differences:
        sys.exit(1)
    print(f"{cells[0]['name']}: same netlist, {len(cells[0]['devices'])} devices")


if __name__ == "__main__":
    main()

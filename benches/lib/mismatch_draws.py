#!/usr/bin/env python3
"""Transistor lists and delvtrand draws for the mismatch benches"""
import argparse
import math
import random
import re
import sys


# run k of 1 to mismatch_runs
def seed_of(run, seed_base):
    return run + 1000 * seed_base


# The generator is seeded with the seed and the device's flattened path, so a device keeps its
# draw whatever else the deck holds.
def delvtrand(seed, path, fins, sigma):
    return random.Random(f"{seed}:{path}").gauss(0.0, sigma / math.sqrt(fins))


def logical_lines(path):
    joined = []
    for raw in open(path):
        line = raw.split(" $ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.lower().split() for line in joined]


def read_blocks(paths):
    blocks, top, current = {}, [], None
    for path in paths:
        control = False
        for words in logical_lines(path):
            if words[0] in (".control", ".endc"):
                control = words[0] == ".control"
            elif control:
                continue
            elif words[0] == ".subckt":
                current = blocks.setdefault(words[1], {"ports": words[2:], "lines": []})["lines"]
            elif words[0] == ".ends":
                current = None
            elif not words[0].startswith("."):
                (top if current is None else current).append(words)
    return blocks, top


def nodes_of(words):
    # instance nodes: every word after the name up to the cell, parameters excluded
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


class Rule:
    """CELL, CELL:gate=PORT,PORT or CELL:name=REGEX

    Takes the transistors below every instance of CELL, only those whose gate is on one of the
    cell's named ports, or only those whose own name matches REGEX.
    """

    def __init__(self, text):
        self.text = text
        parts = text.lower().split(":")
        self.cell, self.gates, self.name = parts[0], None, None
        for part in parts[1:]:
            key, _, value = part.partition("=")
            if key == "gate" and value:
                self.gates = set(value.split(","))
            elif key == "name" and value:
                self.name = re.compile(value)
            else:
                raise SystemExit(f"mismatch_draws.py: rule {text!r} is not CELL, CELL:gate=PORTS or CELL:name=REGEX")
        self.count = 0


def list_devices(deck, kit, sources, rules):
    """Yields (path, fins, rule) for every transistor of the deck that a rule takes (all without rules)"""
    blocks, _ = read_blocks(sources)
    kit_blocks, _ = read_blocks([kit]) if kit else ({}, [])
    deck_blocks, top = read_blocks([deck])
    for name, block in deck_blocks.items():
        blocks.setdefault(name, block)
    for rule in rules:
        if rule.cell not in blocks:
            raise SystemExit(f"mismatch_draws.py: rule {rule.text!r} names cell {rule.cell}, which is in no source")

    def walk(lines, path, nets, active):
        prefix = "".join(name + "." for name in path)

        def net(node):
            return nets.get(node, prefix + node)

        for words in lines:
            name = words[0]
            if name.startswith("n"):
                fins = [word.split("=")[1] for word in words if word.startswith("nfin=")]
                if len(fins) != 1:
                    raise SystemExit(f"mismatch_draws.py: {prefix + name} has no single nfin")
                full = "n." + prefix + name
                if not rules:
                    yield full, int(fins[0]), None
                    continue
                for rule, ports in active:
                    if rule.gates is not None and ports.get(net(words[2])) not in rule.gates:
                        continue
                    if rule.name is not None and not rule.name.search(name):
                        continue
                    rule.count += 1
                    yield full, int(fins[0]), rule
                    break
            elif name.startswith("x"):
                nodes, target = nodes_of(words)
                if target not in blocks:
                    if target in kit_blocks:
                        continue
                    raise SystemExit(f"mismatch_draws.py: {prefix + name} is an instance of unknown cell {target}")
                block = blocks[target]
                if len(nodes) != len(block["ports"]):
                    raise SystemExit(f"mismatch_draws.py: {prefix + name} has {len(nodes)} nodes for the "
                                     f"{len(block['ports'])} ports of {target}")
                outer = {port: net(node) for port, node in zip(block["ports"], nodes)}
                # A rule on this cell judges a gate by the port it sits on, at this level.
                inner = active + [(rule, {outer[port]: port for port in reversed(block["ports"])})
                                  for rule in rules if rule.cell == target]
                yield from walk(block["lines"], path + [name], outer, inner)

    yield from walk(top, [], {}, [])


def devices_command(arguments):
    rules = [Rule(text) for text in arguments.take]
    for path, fins, rule in list_devices(arguments.deck, arguments.kit, arguments.sources, rules):
        print(path, fins)
    for rule in rules:
        if rule.count == 0:
            raise SystemExit(f"mismatch_draws.py: rule {rule.text!r} takes no transistor")
        print(f"mismatch_draws.py: rule {rule.text!r} takes {rule.count} transistors", file=sys.stderr)


def draws_command(arguments):
    devices = [line.split() for line in open(arguments.devices) if line.strip()]
    if not devices:
        raise SystemExit(f"mismatch_draws.py: no transistors in {arguments.devices}")
    only = re.compile(arguments.only)
    print("run,seed,device,nfin,delvtrand_v")
    for run in range(1, arguments.runs + 1):
        seed = seed_of(run, arguments.seed_base)
        for path, fins in devices:
            value = delvtrand(seed, path, int(fins), arguments.sigma) if only.search(path) else 0.0
            print(f"{run},{seed},{path},{fins},{value:.6e}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    devices = commands.add_parser("devices", help="list transistors as 'n.PATH FINS'")
    devices.add_argument("deck")
    devices.add_argument("sources", nargs="*", help="files that define the deck's cells")
    devices.add_argument("--kit", help="kit cells, left nominal")
    devices.add_argument("--take", action="append", default=[], metavar="RULE",
                         help="CELL, CELL:gate=PORT,PORT or CELL:name=REGEX; every transistor without one")
    devices.set_defaults(run=devices_command)
    draws = commands.add_parser("draws", help="CSV of run, seed, device, nfin, delvtrand_v")
    draws.add_argument("devices")
    draws.add_argument("--sigma", type=float, required=True)
    draws.add_argument("--runs", type=int, required=True)
    draws.add_argument("--seed-base", type=int, default=0)
    draws.add_argument("--only", default=".", help="pattern on the path; other devices stay at 0")
    draws.set_defaults(run=draws_command)
    arguments = parser.parse_args()
    arguments.run(arguments)


if __name__ == "__main__":
    main()

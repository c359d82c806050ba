#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# routes.py   route capacitance between cells, pushed into the leaves
# ---------------------------------------------------------------------------
# The sign-off benches take each leaf cell as its own extraction, and the
# levels above (digota, lerbio) as written in ip/. The wires that join the
# cells are drawn in those levels, so a leaf extraction alone misses them.
# This script compares the flat extraction of the whole core with its
# leaves and adds what the routes carry to the leaf netlists: a coupling
# inside the leaf that holds both nets, or else a capacitor to vss at each
# end. Pairs that the routes shield (a lower figure in context) are left as
# extracted and reported.
# The leaves are drawn with parallel units (1,000 in the strong vmid copy),
# which Magic lists one by one. Units with the same nets and size are
# written back as one device with m, as LVS merges them, with the mean
# diffusion area and perimeter of the units, so the benches simulate the
# schematic's device count. The drawn-core configuration takes every cell
# so merged, with no routes added, from build/layout/merged.

import collections
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
ROUTED = ROOT / "build" / "layout" / "routed"
MERGED = ROOT / "build" / "layout" / "merged"
CELLS = ["inv2", "cmx", "d2s", "cpair", "fbnet", "digota", "lerbio"]
LEAVES = ["fbnet", "cpair", "inv2", "cmx", "d2s"]      # first one takes a shared route
LEVELS = {"lerbio": ROOT / "ip" / "lerbio.sp", "digota": ROOT / "ip" / "digota.sp"}
SUPPLIES = ("vdd", "vss")
SMALLEST = 1e-18
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
DIFFUSION = ("ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class RouteError(RuntimeError):
    """An extraction that does not fit the hierarchy of ip/."""


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def subckt_lines(path):
    lines = [line.split("$")[0].split() for line in Path(path).read_text().splitlines()]
    return [tokens for tokens in lines if tokens and not tokens[0].startswith("*")]


def ports(path, name):
    for tokens in subckt_lines(path):
        if tokens[0].lower() == ".subckt" and tokens[1] == name:
            return tokens[2:]
    raise RouteError(f"{path}: no .subckt {name}")


def instances(path):
    """(instance, nets, cell) of a hand-written level."""
    found = []
    for tokens in subckt_lines(path):
        if tokens[0].lower().startswith("x"):
            plain = [token for token in tokens if "=" not in token]
            found.append((plain[0], plain[1:-1], plain[-1]))
    return found


def couplings(path):
    """Extracted capacitance between each pair of nets, in farads."""
    pairs = collections.Counter()
    for tokens in subckt_lines(path):
        if tokens[0].startswith("Cw"):
            if len(tokens) != 4:
                raise RouteError(f"{path}: unread line {' '.join(tokens)}")
            pairs[frozenset(tokens[1:3])] += float(tokens[3])
    if not pairs:
        raise RouteError(f"{path}: no extracted capacitance")
    return pairs


# ---------------------------------------------------------------------------
# Hierarchy
# ---------------------------------------------------------------------------

def flat_names(cell, prefix, binding, leaf_nets, found):
    """Map (leaf, net) of every leaf below CELL to its net in the flat core."""
    for instance, nets, child in instances(LEVELS[cell]):
        child_ports = ports(LEVELS[child] if child in LEVELS else EXTRACTED / f"{child}.spice", child)
        if len(child_ports) != len(nets):
            raise RouteError(f"{cell}.{instance}: {len(nets)} nets for {len(child_ports)} ports")
        path = f"{prefix}{instance}_"
        inner = {port: binding.get(net, f"{prefix}{net}") for port, net in zip(child_ports, nets)}
        if child in LEVELS:
            flat_names(child, path, inner, leaf_nets, found)
            continue
        for net in leaf_nets[child]:
            found[(child, net)] = inner.get(net, f"{path}{net}")


def leaf_owners(found):
    owners = collections.defaultdict(dict)
    for (leaf, net), flat in found.items():
        owners[flat][leaf] = net
    return owners


# ---------------------------------------------------------------------------
# Routes
# ---------------------------------------------------------------------------

def route_shares(top, leaves, found):
    """Capacitors to add to each leaf, and the shielded pairs left out."""
    owners = leaf_owners(found)
    in_leaves = collections.Counter()
    for leaf, pairs in leaves.items():
        for pair, value in pairs.items():
            in_leaves[frozenset(found[(leaf, net)] for net in pair)] += value

    added = collections.defaultdict(list)
    shielded = collections.Counter()
    for pair, value in top.items():
        extra = value - in_leaves.get(pair, 0.0)
        nets = sorted(pair)
        for net in nets:
            if net not in owners:
                raise RouteError(f"net {net} of the flat core is in no leaf")
        if abs(extra) < SMALLEST:
            continue
        if extra < 0:
            for net in nets:
                shielded[net] += -extra
            continue
        if len(nets) == 1 or set(nets) == set(SUPPLIES):
            continue
        common = [leaf for leaf in LEAVES if all(leaf in owners[net] for net in nets)]
        if common:
            leaf = common[0]
            added[leaf].append((owners[nets[0]][leaf], owners[nets[1]][leaf], extra))
            continue
        for net in nets:
            if net in SUPPLIES:
                continue
            leaf = next(leaf for leaf in LEAVES if leaf in owners[net])
            added[leaf].append((owners[net][leaf], "vss", extra))
    return added, shielded


def totals(pairs):
    total = collections.Counter()
    for pair, value in pairs.items():
        for net in pair:
            total[net] += value
    return total


# ---------------------------------------------------------------------------
# Parallel units
# ---------------------------------------------------------------------------

def si(token):
    """A SPICE number with its scale suffix, as Magic writes it."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if token[-1] in scale:
        return float(token[:-1]) * scale[token[-1]]
    return float(token)


def merge_units(text):
    """Devices of one size on the same nets, written as one device with m."""
    groups, kept = {}, []
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].startswith("X") or len(tokens) < 6 or tokens[5] not in MOS:
            kept.append(line)
            continue
        name, drain, gate, source, body, model = tokens[:6]
        params = dict(token.split("=", 1) for token in tokens[6:])
        if "m" in params or any(key not in params for key in DIFFUSION):
            raise RouteError(f"unread device line {line}")
        size = tuple(sorted((key, value) for key, value in params.items() if key not in DIFFUSION))
        key = (frozenset((drain, source)), gate, body, model, size)
        if key not in groups:
            groups[key] = (name, drain, gate, source, body, model, size, [])
            kept.append(key)
        first_drain = groups[key][1]
        diffusion = {key_: si(params[key_]) for key_ in DIFFUSION}
        if drain != first_drain:
            diffusion = {SWAP[key_]: value for key_, value in diffusion.items()}
        groups[key][7].append(diffusion)
    lines = []
    for item in kept:
        if isinstance(item, str):
            lines.append(item)
            continue
        name, drain, gate, source, body, model, size, units = groups[item]
        mean = {key: sum(unit[key] for unit in units) / len(units) for key in DIFFUSION}
        fields = [f"{key}={mean[key]:.6g}" for key in DIFFUSION] + [f"{k}={v}" for k, v in size]
        if len(units) > 1:
            fields.append(f"m={len(units)}")
        lines.append(" ".join([name, drain, gate, source, body, model] + fields))
    return "\n".join(lines) + "\n"


def write_leaf(leaf, text, extra):
    end = text.rindex(".ends")
    lines = [f"* route capacitance between cells, added by layout/routes.py"]
    lines += [f"Cr{index} {first} {second} {value:.6g}" for index, (first, second, value)
              in enumerate(extra)]
    ROUTED.mkdir(parents=True, exist_ok=True)
    (ROUTED / f"{leaf}.spice").write_text(text[:end] + "\n".join(lines) + "\n" + text[end:])


def main():
    leaves = {leaf: couplings(EXTRACTED / f"{leaf}.spice") for leaf in LEAVES}
    leaf_nets = {leaf: set(ports(EXTRACTED / f"{leaf}.spice", leaf)) |
                 {net for pair in pairs for net in pair} for leaf, pairs in leaves.items()}
    top = couplings(EXTRACTED / "lerbio.spice")
    found = {}
    flat_names("lerbio", "", {port: port for port in ports(LEVELS["lerbio"], "lerbio")},
               leaf_nets, found)
    added, shielded = route_shares(top, leaves, found)
    merged = {cell: merge_units((EXTRACTED / f"{cell}.spice").read_text()) for cell in CELLS}
    for leaf in LEAVES:
        write_leaf(leaf, merged[leaf], added.get(leaf, []))
    MERGED.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        (MERGED / f"{cell}.spice").write_text(merged[cell])

    core, parts = totals(top), collections.Counter()
    for leaf, pairs in leaves.items():
        for net, value in totals(pairs).items():
            parts[found[(leaf, net)]] += value
    print("routes: net, whole core, leaves alone, routes added (fF)")
    routes = collections.Counter()
    for leaf, extra in added.items():
        for first, second, value in extra:
            for net in (first, second):
                if net != "vss":
                    routes[found[(leaf, net)]] += value
    for net in sorted(core, key=lambda name: -core[name] + parts[name]):
        if net in SUPPLIES or core[net] - parts[net] < 2e-15:
            continue
        print(f"  {net:18s} {core[net] * 1e15:8.1f} {parts[net] * 1e15:8.1f} "
              f"{routes[net] * 1e15:8.1f}")
    print(f"routes: {sum(len(extra) for extra in added.values())} capacitors added, "
          f"{sum(shielded.values()) / 2 * 1e15:.1f} fF shielded in context left as extracted")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RouteError, OSError, ValueError) as error:
        print(f"routes: {error}", file=sys.stderr)
        sys.exit(1)

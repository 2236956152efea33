"""Merge the shared parallel fingers of Magic's extracted netlist into one device each.

Magic writes every finger as its own transistor. Fingers with the same gate, bulk, model,
width and length whose drain and source join the same two nets are one device in parallel,
and PSP's mult scales such a device exactly: the merged line has m = the finger count, the
finger's width and length, and the mean drain and source areas and perimeters per finger
(each finger's taken with its own orientation), so every junction keeps its total area and
perimeter. Every capacitor and every other line is copied as it stands.

Only fingers that both halves of the comparator share are merged: a group whose nets map to
themselves when each mirror pair (pp and pn, x and y, ...) is swapped, such as a tail source
or the switch between x and y. The kit draws one mismatch sample per device line, and its
width and length terms do not shrink with the device's size, so merging a matched device
would give its fingers one common length error where Magic's netlist gives each its own. A
shared device moves both halves alike, so its draw cannot unbalance them.

    python3 -m girt.pex_merge build/extracted/girt_core.spice build/pex/girt_core.spice \
        --mirror pp:pn,x:y,inp:inn
"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")
SIZE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class MergeError(Exception):
    pass


def value(text: str, where: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SIZE[match.group(2)]


def _join_continuations(lines: list[str]) -> list[str]:
    joined: list[str] = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise MergeError("the netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def _device(line: str, number: int) -> tuple[list[str], str, dict[str, str]]:
    fields = line.split()
    where = f"line {number}"
    if len(fields) < 6:
        raise MergeError(f"{where}: a transistor needs four nets and a model: {line!r}")
    nets, model = fields[1:5], fields[5]
    params: dict[str, str] = {}
    for field in fields[6:]:
        key, sep, text = field.partition("=")
        if not sep or not key or not text:
            raise MergeError(f"{where}: '{field}' is not key=value")
        params[key.lower()] = text
    for key in ("w", "l", *AREAS):
        if key not in params:
            raise MergeError(f"{where}: {model} has no {key}")
        value(params[key], where)
    if params.get("m", "1") not in ("1", "1.0"):
        raise MergeError(f"{where}: the device already has m={params['m']}, which the merge does not expect")
    return nets, model, params


def parse_mirror(text: str) -> dict[str, str]:
    mirror: dict[str, str] = {}
    for pair in filter(None, text.split(",")):
        left, sep, right = pair.partition(":")
        if not sep or not left or not right or left == right or left in mirror or right in mirror:
            raise MergeError(f"'{pair}' is not a mirror pair of two new nets, such as x:y")
        mirror[left], mirror[right] = right, left
    if not mirror:
        raise MergeError("no mirror pairs, so no device can be told to be shared")
    return mirror


def shared(nets: tuple[str, ...], mirror: dict[str, str]) -> bool:
    """A device that the mirror maps to itself: gate and bulk fixed, drain and source fixed or swapped."""
    drain, gate, source, bulk = nets
    image = [mirror.get(net, net) for net in nets]
    return (image[1] == gate and image[3] == bulk
            and sorted((image[0], image[2])) == sorted((drain, source)))


def merge(text: str, mirror: dict[str, str]) -> str:
    lines = _join_continuations(text.splitlines())
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt line, so this is not an extracted cell")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("no .ends line, so the netlist is cut short")

    groups: dict[tuple, list[tuple[str, dict[str, str], str]]] = {}
    out: list[str | tuple] = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS:
            (drain, gate, source, bulk), model, params = _device(line, number)
            first, second = sorted((drain, source))
            swapped = (drain, source) != (first, second)
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in AREAS))
            # A finger of a matched device keeps a line of its own, under its own name.
            key = (model, gate, bulk, first, second, rest) + (() if shared((drain, gate, source, bulk), mirror)
                                                             else (fields[0],))
            if key not in groups:
                groups[key] = []
                out.append(key)
            if swapped:
                params = dict(params, ad=params["as"], pd=params["ps"], **{"as": params["ad"], "ps": params["pd"]})
            groups[key].append((fields[0], params, line))
        elif fields and fields[0][0] in "Xx":
            raise MergeError(f"line {number}: {fields[0]} is not a transistor of {', '.join(MOS_MODELS)}")
        elif fields and fields[0][0] in "Mm":
            raise MergeError(f"line {number}: a bare MOSFET card {fields[0]}, where the kit's devices are subcircuits")
        else:
            out.append(line)

    written: list[str] = []
    for item in out:
        if isinstance(item, str):
            written.append(item)
            continue
        model, gate, bulk, first, second, rest = item[:6]
        members = groups[item]
        count = len(members)
        if count == 1:
            written.append(members[0][2])
            continue
        mean = {key: sum(value(p[key], members[0][0]) for _, p, _ in members) / count for key in AREAS}
        params = " ".join(f"{k}={v}" for k, v in rest)
        areas = " ".join(f"{key}={mean[key]:.6g}" for key in AREAS)
        names = ",".join(name for name, _, _ in members)
        written.append(f"* {names}")
        written.append(f"{members[0][0]} {first} {gate} {second} {bulk} {model} {params} {areas} m={count}")
    return "\n".join(written) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("source", type=Path, help="Magic's extracted netlist")
    parser.add_argument("target", type=Path, help="the merged netlist to write")
    parser.add_argument("--mirror", required=True, help="the mirror pairs of nets, as pp:pn,x:y")
    args = parser.parse_args(argv)
    try:
        text = args.source.read_text()
        merged = merge(text, parse_mirror(args.mirror))
    except (OSError, MergeError) as error:
        print(f"pex_merge: {args.source}: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in text.splitlines() if line[:1] in "Xx")
    after = sum(1 for line in merged.splitlines() if line[:1] in "Xx")
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(f"* merged from {args.source} by girt/pex_merge.py: {before} fingers into {after} devices\n"
                           + merged)
    print(f"pex_merge: {before} fingers into {after} devices, {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

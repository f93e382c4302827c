"""Offset of the nominal comparator per unit of deliberate mismatch in each matched group, and the trim step.

One device group of converter a (or the flip-flop's d input, or trim bit 7) is moved by a fixed
amount, a gate voltage in series for a transistor group and a relative size for a passive one,
and the residual at trim code 128 is bisected with the offset bench's deck. The trim step is
read from codes 128 and 144 of the nominal design. The run's temperature is the one signoff
set, so a sweep over temperature gives each group's drift.
"""
import dataclasses
import re
import sys
from collections import defaultdict

from measure import offset, rig

MID_CODE = 128

# bit 4 added to code 128, so no cell turns off and the offset stays inside the span
RAISED_CODE = 144

# 23 uV steps; the perturbations below are sized to stay inside this span
SPAN = (12e-3, 10)


@dataclasses.dataclass(frozen=True)
class Group:
    name: str
    cell: str
    kind: str       # "gate" shifts the gate by amount volts, "size" scales by 1 + amount
    amount: float
    models: tuple
    select: object  # the instance's nodes -> bool, or a (start, stop) pair of a resistor chain


GROUPS = [
    Group("mn2", "vtc_pair", "gate", 10e-3, ("nfet_01v8",), lambda n: n[1] == "rampa"),
    Group("mp3", "vtc_pair", "gate", 5e-3, ("pfet_01v8",), lambda n: n[1] == "fa" and n[2] == "v1a"),
    Group("mn3", "vtc_pair", "gate", 5e-3, ("nfet_01v8",), lambda n: n[1] == "ina"),
    Group("r1", "vtc_pair", "size", 0.01, ("res_high_po",), ("v1a", "vdd")),
    Group("r2", "vtc_pair", "size", 0.05, ("res_high_po",), ("fa", "vss")),
    Group("ramp_cap", "vtc_pair", "size", 0.01, ("cap_mim_m3_1",), lambda n: n[0] == "rampa"),
    Group("drain_cap", "vtc_pair", "size", 0.05, ("cap_mim_m3_1",), lambda n: n[0] == "xa"),
    Group("inverter_n", "vtc_pair", "gate", 20e-3, ("nfet_01v8",), lambda n: n[1] == "xa"),
    Group("inverter_p", "vtc_pair", "gate", 20e-3, ("pfet_01v8",), lambda n: n[1] == "xa"),
    Group("saff_pair", "saff", "gate", 20e-3, ("nfet_01v8",), lambda n: n[1] == "d"),
    Group("trim_bit7", "trimdac", "gate", 1e-3, ("nfet_01v8",), lambda n: n[0] == "cell7" and n[1] == "bias"),
]

NODES = {"nfet": 4, "pfet": 4, "res_high_po": 3, "cap_mim_m3_1": 2}


def subckt_span(lines, cell):
    """Indices of the lines between .subckt cell and its .ends."""
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\s", line)), None)
    if start is None:
        raise rig.RunError(f"the netlist defines no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[index])), None)
    if end is None:
        raise rig.RunError(f"subcircuit {cell} has no .ends")
    return start, end


def instances(lines, start, end, models):
    """(index, nodes) of the kit devices of the given model families inside a subcircuit."""
    found = []
    for model in models:
        count = next(count for family, count in NODES.items() if model.startswith(family))
        for index in range(start + 1, end):
            words = lines[index].split()
            if not words or not words[0].upper().startswith("X") or len(words) <= count + 1:
                continue
            if re.fullmatch(rf"sky130_fd_pr__{re.escape(model)}\w*", words[count + 1]):
                found.append((index, words[1:count + 1]))
    return found


def chain(devices, start, stop):
    """Resistors on every path from start to stop that passes through inner nets only."""
    edges = defaultdict(list)
    for index, nodes in devices:
        edges[nodes[0]].append((index, nodes[1]))
        edges[nodes[1]].append((index, nodes[0]))
    picked, seen, frontier = set(), {start}, [start]
    while frontier:
        net = frontier.pop()
        for index, other in edges[net]:
            picked.add(index)
            if other not in seen and other != stop:
                seen.add(other)
                frontier.append(other)
    if not any(stop in nodes for index, nodes in devices if index in picked):
        raise rig.RunError(f"no resistor chain from {start} to {stop}")
    return sorted(picked)


def perturbed(text, group, amount):
    """The netlist with one group moved by amount; fails when the group is not found exactly."""
    lines = text.splitlines()
    start, end = subckt_span(lines, group.cell)
    devices = instances(lines, start, end, group.models)
    if isinstance(group.select, tuple):
        chosen = chain(devices, *group.select)
    else:
        chosen = [index for index, nodes in devices if group.select(nodes)]
    if not chosen:
        raise rig.RunError(f"{group.name}: no device found in {group.cell}")

    if group.kind == "gate":
        gates = {lines[index].split()[2] for index in chosen}
        if len(gates) != 1:
            raise rig.RunError(f"{group.name}: devices on {len(gates)} gate nets")
        gate = gates.pop()
        shifted = f"{gate}_shifted"
        for index in chosen:
            words = lines[index].split()
            words[2] = shifted
            lines[index] = " ".join(words)
        lines.insert(end, f"Vshift_{group.name} {shifted} {gate} dc {amount:.6g}")
    else:
        size = "w" if group.models[0].startswith("cap") else "l"
        for index in chosen:
            found = re.search(rf"(?i)\s{size}=([0-9.eE+-]+k?)", lines[index])
            if not found:
                raise rig.RunError(f"{group.name}: {lines[index].split()[0]} has no {size}=")
            value = float(found[1][:-1]) * 1e3 if found[1].endswith("k") else float(found[1])
            lines[index] = (lines[index][:found.start(1)] + f"{value * (1 + amount):.6g}"
                            + lines[index][found.end(1):])
    return "\n".join(lines) + "\n"


def per_unit(group, moved, nominal):
    """Offset change per mV of gate shift or per percent of size."""
    scale = group.amount * (1e3 if group.kind == "gate" else 1e2)
    return (moved - nominal) / scale


def held(run, name, code=MID_CODE):
    log = rig.run(offset.bisect_deck(run, [(code, *SPAN, name)]), name, run.folder)
    try:
        return offset.residual(log, name, SPAN[1])
    except offset.OutsideSpan:
        wide = f"{name}_wide"
        log = rig.run(offset.bisect_deck(run, [(code, *offset.UNTRIMMED, wide)]), wide, run.folder)
        return offset.residual(log, wide, offset.UNTRIMMED[1])


def trim_step(mid, raised):
    step = (raised - mid) / (RAISED_CODE - MID_CODE)
    if not step > 0:
        raise rig.RunError(f"the trim step is {step * 1e3:.4g} mV, not positive")
    return step


def main():
    run = rig.corner()
    text = run.netlist.read_text()
    nominal = held(run, "nominal")
    step = trim_step(nominal, held(run, "raised", RAISED_CODE))

    print(f"temperature {run.temp:g} C")
    print(f"offset_mv = {nominal * 1e3:.4g}")
    print(f"trim_step_mv = {step * 1e3:.4g}")
    for group in GROUPS:
        path = run.folder / f"netlist_{group.name}.spice"
        path.write_text(perturbed(text, group, group.amount))
        moved = held(dataclasses.replace(run, netlist=path), group.name)
        unit = "mv_per_mv" if group.kind == "gate" else "mv_per_pct"
        print(f"{group.name}_{unit} = {per_unit(group, moved, nominal) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except rig.RunError as error:
        sys.exit(f"sensitivity: {error}")

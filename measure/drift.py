"""Residual offset over temperature with the trim code of a start-up search at 27 C held.

The controller's search runs at 27 C with the run's header copied and only its temperature
changed, so the mismatch draws stay the sample's. The code it ends on is then held and the
residual bisected at each temperature of the range with the offset bench's own deck.
"""
import dataclasses
import re
import sys

from measure import offset, rig

SEARCH_TEMP = 27
TEMPERATURES = (-40, 27, 85)
NAMES = {-40: "cold", 27: "room", 85: "hot"}

# 31 uV steps over four times the trimmed span, then the offset bench's untrimmed span
SPAN = (4e-3, 8)
WIDE = offset.UNTRIMMED


def header_at(text, temp):
    """The header with its one .temp line set to temp; anything else is left as signoff wrote it."""
    pattern = re.compile(r"(?im)^\s*\.temp\s+\S+\s*$")
    found = pattern.findall(text)
    if len(found) != 1:
        raise rig.RunError(f"the header holds {len(found)} .temp lines, one expected")
    return pattern.sub(f".temp {temp:g}", text)


def at_temperature(run, temp):
    """The run moved to temp: its own folder, supply, seed and netlist, a header of its own."""
    header = run.folder / f"header_{NAMES.get(temp, temp)}.spice"
    header.write_text(header_at(run.header.read_text(), temp))
    return dataclasses.replace(run, name=f"{run.name} at {temp:g} C", temp=float(temp), header=header)


def held_residual(run, trim, name):
    loops = [(trim, *SPAN, name)]
    log = rig.run(offset.bisect_deck(run, loops), f"bisect_{name}", run.folder)
    try:
        return offset.residual(log, name, SPAN[1])
    except offset.OutsideSpan:
        wide = [(trim, *WIDE, f"{name}_wide")]
        log = rig.run(offset.bisect_deck(run, wide), f"bisect_{name}_wide", run.folder)
        return offset.residual(log, f"{name}_wide", WIDE[1])


def drift(residuals):
    """Slope from the coldest to the hottest temperature, in V/K; residuals maps temperature to volts."""
    if len(residuals) < 2:
        raise rig.RunError("a drift needs residuals at two temperatures at least")
    cold, hot = min(residuals), max(residuals)
    return (residuals[hot] - residuals[cold]) / (hot - cold)


def worst(residuals):
    """The temperature and value of the largest |residual|."""
    if not residuals:
        raise rig.RunError("no residuals")
    temp = max(residuals, key=lambda key: abs(residuals[key]))
    return temp, residuals[temp]


def main():
    run = rig.corner()
    search = at_temperature(run, SEARCH_TEMP)
    rig.run(offset.search_deck(search), "search", run.folder)
    trim = offset.trim_code(rig.read_table(run.folder / "search.txt"), run.vdd)

    residuals = {}
    for temp in TEMPERATURES:
        residuals[temp] = held_residual(at_temperature(run, temp), trim, NAMES[temp])

    print(f"trim code from the search at {SEARCH_TEMP} C: {trim}")
    for temp, value in residuals.items():
        print(f"residual at {temp:g} C: {value * 1e3:+.4f} mV")
    hottest, largest = worst(residuals)
    print(f"largest residual at {hottest:g} C")
    print(f"trim_code = {trim}")
    for temp, value in residuals.items():
        print(f"residual_{NAMES[temp]}_mv = {value * 1e3:.4g}")
    print(f"drift_uv_per_k = {drift(residuals) * 1e6:.4g}")
    print(f"worst_residual_mv = {abs(largest) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except rig.RunError as error:
        sys.exit(f"drift: {error}")

"""CPU time of the sign-off runs, read from the folders that signoff leaves."""
import re
import sys
from pathlib import Path

# printed by rig.run for each ngspice process of a command bench
CHILD = re.compile(r"(?m)^cpu (\S+) (\S+) s$")

# ngspice's rusage in a deck's own log; only the last line counts, because both are running totals
ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = *(\S+)")
ELAPSED = re.compile(r"(?m)^Total elapsed time \(seconds\) = *(\S+)")


class Missing(Exception):
    pass


def seconds(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Missing(f"{where}: unreadable CPU time '{text}'") from None
    if not value >= 0:
        raise Missing(f"{where}: CPU time {value} is not a time")
    return value


def run_seconds(folder):
    """CPU seconds of one run: its script's ngspice children, else ngspice's rusage in the deck's log."""
    command, deck = folder / "command.log", folder / "run.log"
    if command.is_file():
        found = CHILD.findall(command.read_text(errors="replace"))
        if not found:
            raise Missing(f"{folder}: command.log prints no 'cpu NAME SECONDS s' line")
        return sum(seconds(value, folder) for _, value in found)
    if deck.is_file():
        text = deck.read_text(errors="replace")
        found = ANALYSIS.findall(text) or ELAPSED.findall(text)
        if not found:
            raise Missing(f"{folder}: run.log holds no ngspice rusage (add 'rusage time' to the deck)")
        return seconds(found[-1], folder)
    raise Missing(f"{folder}: neither command.log nor run.log")


def runs(out):
    """Every run folder of one sign-off, as BENCH/RUN."""
    if not (out / "report.json").is_file():
        raise Missing(f"{out} holds no report.json: signoff run has not finished there")
    folders = sorted(path.parent for path in (out / "spec").glob("*/*/*.log.cmd"))
    if not folders:
        raise Missing(f"{out} holds no bench runs")
    return sorted(set(folders))


def summary(outs):
    """Lines of the table, the total in minutes and the longest run; any run without a time fails."""
    times, missing = {}, []
    for out in outs:
        for folder in runs(out):
            name = f"{out.name}/{folder.parent.name}/{folder.name}"
            try:
                times[name] = run_seconds(folder) / 60
            except Missing as error:
                missing.append(str(error))
    if missing:
        raise Missing("no CPU time for these runs, which must print one:\n" + "\n".join(missing))
    longest = max(times, key=times.get)
    lines = [f"{name:48s} {minutes:7.1f}" for name, minutes in times.items()]
    lines.append(f"total {sum(times.values()):.1f} CPU-minutes over {len(times)} runs, "
                 f"longest {longest} at {times[longest]:.1f}")
    return lines, sum(times.values()), longest


def main(argv):
    if not argv:
        sys.exit("usage: python3 -m measure.cputime build/signoff/NAME ...")
    try:
        lines, _, _ = summary([Path(word) for word in argv])
    except Missing as error:
        sys.exit(f"cputime: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])

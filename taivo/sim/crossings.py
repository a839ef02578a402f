# ------------------------------------------------------------------
# crossings.py   pulse-bench table of the corner crossings
# ------------------------------------------------------------------
import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

BENCH   = "pulse"
FIGURES = ("rise_ratio_16", "rise_ps_16", "rise_off_least_ps_16", "overshoot_pct_8",
           "overshoot_pct_12", "overshoot_pct_16", "boost_energy_pct", "i_settled_a_16",
           "ldn_off_max_v")

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE    = re.compile(rf"(\w+) = ({NUMBER}|[-+]?(?:nan|inf))", re.IGNORECASE)

PASSED  = 0
MISSED  = 1
BROKEN  = 2


# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Limit:
    row:     str
    least:   float | None = None
    most:    float | None = None
    stretch: bool = False

    def margin(self, value):
        """How far inside the limit a value lies; negative outside, as signoff counts it."""
        sides = [sign * (value - bar) for sign, bar in ((1, self.least), (-1, self.most))
                 if bar is not None]
        return min(sides, default=0.0)

    def holds(self, value):
        """A lone positive max is not met by a value that is inside only by its sign."""
        if self.margin(value) < 0:
            return False
        if self.least is None and self.most is not None and self.most > 0:
            return abs(value) <= self.most
        return True

    def words(self):
        bars = [f"at {word} {bar:.7g}" for word, bar in (("least", self.least), ("most", self.most))
                if bar is not None]
        return ", ".join(bars) + " (stretch)" * self.stretch


def read_limits(path):
    """The [[spec]] rows on the pulse bench's figures, by figure.

    Raises ValueError for a file that cannot be read or parsed, a row whose
    bars are not numbers, or a file with no row on the pulse bench at all.
    """
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None

    found = {}
    for row in rows:
        bench, _, figure = str(row.get("figure", "")).rpartition(".")
        if bench != BENCH:
            continue
        bars = [row.get(key) for key in ("min", "max")]
        if any(bar is not None and (isinstance(bar, bool) or not isinstance(bar, (int, float)))
               for bar in bars) or bars == [None, None]:
            raise ValueError(f"{path}: row {row.get('name')} has no numeric min or max")
        found.setdefault(figure, []).append(Limit(str(row.get("name", figure)), bars[0], bars[1],
                                                  bool(row.get("stretch", False))))
    if not found:
        raise ValueError(f"{path}: no [[spec]] row on a {BENCH} figure")
    return found


def margin(limits, value):
    return min(limit.margin(value) for limit in limits)


# ------------------------------------------------------------------
# Post logs
# ------------------------------------------------------------------
@dataclass
class Crossing:
    name:    str
    log:     Path
    values:  dict = field(default_factory=dict)
    errors:  list = field(default_factory=list)
    void:    str = ""


def log_path(folder):
    """The post log of a run of signoff sim with --out folder and --corner named as the folder."""
    folder = Path(folder)
    return folder / "spec" / BENCH / folder.name / "post.log"


def read_crossing(folder, limits):
    """Figures of one crossing's post log, with the reasons it cannot be trusted.

    A line that is not 'name = number' voids the whole log, because such a line
    (a traceback, a warning) means the post script may not have finished. A figure
    printed more than once keeps its worst value against its limits; one with no
    limits must print the same value each time.
    """
    folder   = Path(folder)
    crossing = Crossing(folder.name, log_path(folder))
    output   = folder.with_name(folder.name + ".out")
    hint     = f"; see {output}" if output.is_file() else ""
    try:
        lines = crossing.log.read_text(errors="replace").splitlines()
    except OSError:
        crossing.errors.append(f"{crossing.log} is missing, so the run did not finish{hint}")
        crossing.void = "no log"
        return crossing

    printed, unread = {}, []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        if match := LINE.fullmatch(line.strip()):
            printed.setdefault(match[1], []).append(float(match[2]))
        else:
            unread.append((number, line.strip()))
    if unread:
        number, line = unread[0]
        more = f", and {len(unread) - 1} more lines" if len(unread) > 1 else ""
        crossing.errors.append(f"{crossing.log}:{number}: not 'name = number': {line[:60]}{more}")
        crossing.void = "void"
        return crossing

    for name in FIGURES:
        numbers = printed.get(name)
        if not numbers:
            crossing.errors.append(f"{crossing.log}: no figure {name}")
        elif not all(math.isfinite(number) for number in numbers):
            crossing.errors.append(f"{crossing.log}: {name} is not a finite number")
            crossing.values[name] = math.nan
        elif name in limits:
            crossing.values[name] = min(numbers, key=lambda number: margin(limits[name], number))
        elif len(set(numbers)) > 1:
            crossing.errors.append(f"{crossing.log}: {name} is printed {len(numbers)} times "
                                   "with different values and has no limit to choose by")
        else:
            crossing.values[name] = numbers[0]
    return crossing


# ------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------
def verdict(limits, value):
    """'pass', 'miss' or 'miss, stretch' for a figure with limits; '' without."""
    if not limits:
        return ""
    missed = [limit for limit in limits if not limit.holds(value)]
    if not missed:
        return "pass"
    return "miss" if any(not limit.stretch for limit in missed) else "miss, stretch"


def worst(crossings, name, limits):
    """The crossing whose value lies least inside the limits, or None while any lacks a number."""
    if not limits or any(not math.isfinite(crossing.values.get(name, math.nan))
                         for crossing in crossings):
        return None
    return min(crossings, key=lambda crossing: margin(limits, crossing.values[name]))


def status(crossings, limits):
    if any(crossing.errors for crossing in crossings):
        return BROKEN
    for crossing in crossings:
        for name in FIGURES:
            if verdict(limits.get(name), crossing.values[name]) == "miss":
                return MISSED
    return PASSED


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------
def cell(crossing, name, limits):
    if crossing.void:
        return crossing.void
    if name not in crossing.values:
        return "missing"
    value = crossing.values[name]
    if not math.isfinite(value):
        return "not a number"
    return f"{value:.4g} {verdict(limits.get(name), value)}".strip()


def table(crossings, limits):
    """The crossings in rows under a row of limits, with the worst of each limited figure last."""
    rows = [["Crossing", *FIGURES],
            ["limit", *("; ".join(limit.words() for limit in limits.get(name, [])) or "none"
                        for name in FIGURES)]]
    rows += [[crossing.name, *(cell(crossing, name, limits) for name in FIGURES)]
             for crossing in crossings]

    last = ["worst"]
    for name in FIGURES:
        if name not in limits:
            last.append("")
        elif (found := worst(crossings, name, limits[name])) is None:
            last.append("incomplete")
        else:
            last.append(f"{found.values[name]:.4g} {found.name}")
    rows.append(last)

    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines  = ["| " + " | ".join(text.ljust(width) for text, width in zip(row, widths)) + " |"
              for row in rows]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


# ------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m taivo.sim.crossings",
        description="Table of the pulse bench's figures at corner crossings, against the "
                    "limits file. Exit 0 when every figure passes, 1 on a miss, 2 when a "
                    "figure or a run's log is missing or unreadable.")
    parser.add_argument("--limits", required=True, help="limits file with the [[spec]] rows")
    parser.add_argument("folders", nargs="+", metavar="FOLDER",
                        help="--out folder of one signoff sim run, named as its corner")
    args = parser.parse_args(argv)

    names = [Path(folder).name for folder in args.folders]
    if len(set(names)) != len(names):
        print("crossings: two folders have the same name", file=sys.stderr)
        return BROKEN
    try:
        limits = read_limits(args.limits)
    except ValueError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return BROKEN

    crossings = [read_crossing(folder, limits) for folder in args.folders]
    print(f"Pulse bench at {len(crossings)} corner crossings, limits of {args.limits}")
    print()
    print(table(crossings, limits))
    errors = [f"{crossing.name}: {error}" for crossing in crossings for error in crossing.errors]
    if errors:
        print()
        print("\n".join(errors))

    result = status(crossings, limits)
    print()
    print({PASSED: "crossings: every figure passes",
           MISSED: "crossings: a figure misses its limit",
           BROKEN: "crossings: incomplete, a figure or a log is missing or unreadable"}[result])
    return result


if __name__ == "__main__":
    sys.exit(main())

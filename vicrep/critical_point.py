"""Critical point of the read race over process, supply and temperature, after A Novel Dummy Bitline Driver for Read Margin Improvement in an eSRAM, Section 4, Step 1."""

import argparse
import dataclasses
import os
import re
import sys

from vicrep import margin
from vicrep.trim import single_figures

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.62, 1.74, 1.86, 1.98)
TEMPERATURES = (-20, 27, 85)

# res and cap of the sign-off corner of each process; tt, sf and fs carry none
FILTERS = {"ss": ("high", "high"), "ff": ("low", "low")}

# ss_cold, the point that the design keeps critical
REFERENCE = ("ss", 1.62, -20)

FIGURES = ("path_a_ps", "path_b_ps", "split_mv")
FOLDER = "build/critical_point"
CONFIG = "signoff/vicrep.toml"
BENCH = "split"


class SweepError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: int

    @property
    def name(self):
        sign = "m" if self.temp < 0 else ""
        return f"{self.process}_{self.vdd:.2f}".replace(".", "v") + f"_{sign}{abs(self.temp)}c"

    @property
    def filters(self):
        return FILTERS.get(self.process)

    @property
    def key(self):
        return (self.process, self.vdd, self.temp)

    def label(self):
        return f"{self.process}, {self.vdd:.2f} V, {self.temp} C"


@dataclasses.dataclass
class Result:
    point: Point
    path_a: float = None
    path_b: float = None
    split: float = None
    failure: str = None

    @property
    def margin(self):
        return self.path_b - self.path_a

    @property
    def criterion(self):
        if self.failure:
            return None
        return margin.criterion(self.path_a, self.path_b)


def points():
    return [Point(process, vdd, temp) for process in PROCESSES for vdd in SUPPLIES for temp in TEMPERATURES]


def corners_toml(sweep, config=CONFIG):
    """A configuration that includes the sign-off one and adds a corner at every point."""
    lines = ["# written by python3 -m vicrep.critical_point corners; one corner a point", f'include = "{config}"']
    for point in sweep:
        lines += ["", "[[corner]]", f'name = "{point.name}"', f'process = "{point.process}"',
                  f"vdd = {point.vdd:.2f}", f"temp = {point.temp}"]
        if point.filters:
            lines += [f'res = "{point.filters[0]}"', f'cap = "{point.filters[1]}"']
    return "\n".join(lines) + "\n"


def run_log(folder, point):
    return os.path.join(folder, point.name, "spec", BENCH, point.name, "run.log")


def read_log(path, point):
    """path_a_ps, path_b_ps and split_mv from one run's ngspice log, which must be of this point's corner."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise SweepError(f"no run log ({error.strerror})") from None

    printed = {name: [] for name in FIGURES}
    circuit, failed, finished = None, [], False
    for line in text.splitlines():
        lowered = line.strip().lower()
        found = re.match(r"error: measure\s+(\w+)", lowered)
        if found:
            failed.append(found.group(1))
        elif "error" in lowered or "aborted" in lowered or "timestep too small" in lowered:
            raise SweepError(line.strip())
        if lowered.startswith("circuit:"):
            circuit = lowered
        found = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if found and found.group(1) in printed:
            printed[found.group(1)].append(found.group(2))
        finished = finished or line.startswith("Total analysis time")

    found = re.match(r"circuit: \* run at (\w+), ([\d.]+) v, (-?[\d.]+) c(?:, res (\w+), cap (\w+))?\s*$", circuit or "")
    corner = found and (found.group(1), float(found.group(2)), float(found.group(3)), found.group(4), found.group(5))
    if corner != (point.process, point.vdd, point.temp, *(point.filters or (None, None))):
        raise SweepError(f"log of another corner: {circuit!r}")
    if failed:
        raise SweepError(f"measure {', '.join(failed)} failed")
    if not finished:
        raise SweepError("the run did not finish")

    try:
        return single_figures(printed)
    except ValueError as error:
        raise SweepError(str(error)) from None


def read_status(folder, point):
    path = os.path.join(folder, f"{point.name}.rc")
    try:
        with open(path) as stream:
            status = stream.read().strip()
    except OSError:
        raise SweepError("no exit status, the run did not take place") from None
    if status != "0":
        raise SweepError(f"signoff exit {status or 'missing'}")


def read_point(folder, point):
    """The point's figures, or its failure and reason; the log's reason comes first, since it says more."""
    result, reasons = Result(point), []
    try:
        figures = read_log(run_log(folder, point), point)
    except SweepError as error:
        reasons.append(str(error))
    try:
        read_status(folder, point)
    except SweepError as error:
        reasons.append(str(error))
    if reasons:
        result.failure = ", ".join(reasons)
        return result

    result.path_a, result.path_b, result.split = (figures[name] for name in FIGURES)
    try:
        result.criterion
    except margin.MarginError:
        result.failure = "race lost in the mean"
    return result


def scored(results):
    return [result for result in results if not result.failure]


def critical(results):
    """The result of largest criterion, through vicrep.margin.critical_point."""
    by_name = {result.point.name: result for result in scored(results)}
    name, _ = margin.critical_point((name, result.path_a, result.path_b) for name, result in by_name.items())
    return by_name[name]


def per_process(results):
    """The largest criterion of each process corner that has a scored point, in the sweep's order."""
    largest = {}
    for process in PROCESSES:
        chosen = [result for result in scored(results) if result.point.process == process]
        if chosen:
            largest[process] = critical(chosen)
    return largest


def above_reference(results):
    """Scored points whose criterion is above the reference point's, largest first."""
    reference = [result for result in results if result.point.key == REFERENCE]
    if len(reference) != 1 or reference[0].failure:
        raise SweepError(f"the reference point {Point(*REFERENCE).label()} has no criterion")
    limit = reference[0].criterion
    above = [result for result in scored(results) if result.criterion > limit]
    return reference[0], sorted(above, key=lambda result: -result.criterion)


def _table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule]) + "\n"


def table(results):
    """reStructuredText table of every point, failures with their reason."""
    header = ("Process", "VDD, V", "Temp, C", "Path A, ps", "Path B, ps", "B - A, ps", "Split, mV", "Criterion")
    rows = []
    for result in results:
        point = result.point
        cells = [point.process, f"{point.vdd:.2f}", str(point.temp)]
        if result.path_a is None:
            cells += ["", "", "", ""]
        else:
            cells += [f"{result.path_a:.1f}", f"{result.path_b:.1f}", f"{result.margin:.1f}", f"{result.split:.1f}"]
        cells.append(f"failed: {result.failure}" if result.failure else _criterion(result.criterion))
        rows.append(cells)
    return _table(header, rows)


def _criterion(value):
    return f"{value:.0f}" if value >= 100 else f"{value:.1f}"


def _describe(result):
    return f"{result.point.label()} (criterion {_criterion(result.criterion)}, B - A {result.margin:.1f} ps)"


def _above(results, limit):
    """The points of one process above the limit, by supply."""
    with_criterion = scored(results)
    above = [result for result in with_criterion if result.criterion > limit]
    if not above:
        return "none"
    if len(above) == len(with_criterion):
        return f"all {len(above)}" + (" with a criterion" if len(above) < len(results) else "")
    temps = {}
    for result in above:
        temps.setdefault(result.point.vdd, []).append(result.point.temp)
    supplies = {}
    for vdd, each in temps.items():
        supplies.setdefault(tuple(each), []).append(f"{vdd:.2f}")
    return ", ".join(f"{_and(vdds)} V ({_and(map(str, each))} C)" for each, vdds in supplies.items())


def _and(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def summary(results):
    """Sentences and a table naming the critical point, each process corner's largest and the points above the reference."""
    lines = []
    failures = [result for result in results if result.failure]
    if failures:
        lines += [f"{len(failures)} of {len(results)} points failed:", ""]
        lines += [f"- {result.point.label()}: {result.failure}" for result in failures]
        lines.append("")

    if not scored(results):
        lines.append("No point has a criterion, so no critical point is named.")
        return "\n".join(lines) + "\n"

    lines += [f"The criterion is largest at {_describe(critical(results))}.", ""]
    try:
        reference, above = above_reference(results)
    except SweepError as error:
        reference = None
        lines += [f"No point is compared with ss_cold, because {error}.", ""]
    else:
        lines += [f"{len(above)} of the {len(scored(results))} points with a criterion lie above that of ss_cold ({_criterion(reference.criterion)}).", ""]

    header = ("Process", "Largest at", "Criterion", "B - A, ps", "Above ss_cold")
    rows = []
    for process, result in per_process(results).items():
        row = [process, f"{result.point.vdd:.2f} V, {result.point.temp} C", _criterion(result.criterion), f"{result.margin:.1f}"]
        if reference:
            row.append(_above([each for each in results if each.point.process == process], reference.criterion))
        else:
            row.append("")
        rows.append(row)
    lines += _table(header, rows).splitlines()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vicrep.critical_point", description="Criterion of the read race at every process, supply and temperature point.")
    commands = parser.add_subparsers(dest="command", required=True)
    corners = commands.add_parser("corners", help="write the configuration with a corner at every point")
    corners.add_argument("output")
    commands.add_parser("names", help="print the corner names, one a line")
    report = commands.add_parser("table", help="read the runs, write table.rst and summary.rst, exit 1 on any failure")
    report.add_argument("--folder", default=FOLDER)
    arguments = parser.parse_args(argv)

    sweep = points()
    if arguments.command == "corners":
        with open(arguments.output, "w") as stream:
            stream.write(corners_toml(sweep))
        return 0
    if arguments.command == "names":
        print("\n".join(point.name for point in sweep))
        return 0

    results = [read_point(arguments.folder, point) for point in sweep]
    text = summary(results)
    with open(os.path.join(arguments.folder, "table.rst"), "w") as stream:
        stream.write(table(results))
    with open(os.path.join(arguments.folder, "summary.rst"), "w") as stream:
        stream.write(text)
    print(text, end="")

    failures = [result for result in results if result.failure]
    for result in failures:
        print(f"vicrep.critical_point: {result.point.label()}: {result.failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

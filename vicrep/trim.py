"""IADJ trim search on the split netlist, run by signoff once per corner."""

import math
import os
import re
import subprocess
import sys

# mean split at SAE, Vicrep architecture, Operation (read)
WINDOW_LOW_FRACTION = 0.10
WINDOW_HIGH_MV = 300.0

# at the critical corner the split row asks mean minus 3 sigma of at least 100 mV,
# so there both edges rise until the floor is 100 mV plus 3 sigma. sigma is the
# split row's own, 50 samples at ss_cold, from the run named in benches/iadj.inc
SPLIT_ROW_MV = 100.0
SPLIT_SIGMA_MV = 39.4
CRITICAL = ("ss", 1.62, -20.0)

# thermometer codes IADJ4..IADJ1, one replica branch more at each step
CODES = (0, 1, 3, 7, 15)

SPLIT_DECK = "benches/split.sp"
IADJ_INCLUDE = "benches/iadj.inc"
NGSPICE = ("ngspice", "-b")
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""


class SimulationError(RuntimeError):
    pass


def window(vdd, critical=False):
    low, high = 1e3 * WINDOW_LOW_FRACTION * vdd, WINDOW_HIGH_MV
    raise_mv = max(0.0, SPLIT_ROW_MV + 3 * SPLIT_SIGMA_MV - low) if critical else 0.0
    return low + raise_mv, high + raise_mv


def room(splits, code, edges):
    """Smallest distance by which an inner code's split and both neighbours' lie inside the window."""
    index = CODES.index(code)
    low, high = edges
    return min(min(splits[near] - low, high - splits[near]) for near in CODES[index - 1:index + 2])


def choose(splits, vdd, critical=False):
    """The band's code and its room, from the split in mV at every code."""
    edges = window(vdd, critical)
    middle = sum(edges) / 2

    # an end code has no step of room on one side, so it is never chosen
    inner = CODES[1:-1]
    rooms = {code: room(splits, code, edges) for code in inner}
    inside = [code for code in inner if rooms[code] >= 0]

    # ties go to the weaker code, whose split is larger
    if inside:
        code = min(inside, key=lambda code: abs(splits[code] - middle))
    else:
        code = max(inner, key=lambda code: rooms[code])
    return code, rooms[code]


def band_code(iadj_text, vdd):
    """The code that the IADJ include ties for the band of vdd."""
    band = "low" if vdd < 1.74 else "mid" if vdd < 1.86 else "high"
    found = re.findall(rf"^\.param\s+iadj_code_{band}\s*=\s*(\d+)\s*$", iadj_text, re.M)
    if len(found) != 1:
        raise SimulationError(f"{IADJ_INCLUDE}: {len(found)} codes for the {band} band, not one")
    code = int(found[0])
    if code not in CODES[1:-1]:
        raise SimulationError(f"{IADJ_INCLUDE}: the {band} band's code {code} has no step of room both ways")
    return code


def figures(splits, vdd, critical=False, band=None):
    code, margin = choose(splits, vdd, critical)
    index = CODES.index(code)
    result = [
        ("trim_code", code),
        ("split_mv", round(splits[code], 1)),
        ("split_fewer_mv", round(splits[CODES[index - 1]], 1)),
        ("split_more_mv", round(splits[CODES[index + 1]], 1)),
        ("window_room_mv", round(margin, 1)),
    ]
    if band is not None:
        result += [("band_code", band), ("band_room_mv", round(room(splits, band, window(vdd, critical)), 1))]
    return result + [(f"split_code{each}_mv", round(splits[each], 1)) for each in CODES]


def local_deck(split_text, label, head, root, iadj=None):
    """The split deck behind the head lines, with absolute includes and the IADJ include replaced unless iadj is None."""
    title, *body = split_text.splitlines()
    lines = [f"{title}, {label}", *head]
    found = 0
    for line in body:
        words = line.split() + [""]
        if words[0] == ".include" and words[1] == IADJ_INCLUDE:
            found += 1
            if iadj is not None:
                lines += iadj
                continue
        if words[0] == ".include" and not os.path.isabs(words[1]):
            lines.append(f".include {os.path.join(root, words[1])}")
        else:
            lines.append(line)
    if found != 1:
        raise SimulationError(f"{SPLIT_DECK} includes {IADJ_INCLUDE} {found} times, not once")
    return "\n".join(lines) + "\n"


def deck(split_text, code, header, netlist, root):
    """The split deck with the IADJ include replaced by the code under test."""
    iadj = [f".param iadj{bit} = {'{vdd}' if code >> (bit - 1) & 1 else '0'}" for bit in range(1, 5)]
    return local_deck(split_text, f"IADJ {code:04b}", [f".include {header}", f".include {netlist}"], root, iadj)


def single_figures(printed):
    """One finite number for each name, from the texts printed for it; ValueError otherwise."""
    figures = {}
    for name, texts in printed.items():
        if len(texts) != 1:
            raise ValueError(f"{len(texts)} {name} lines, not one")
        try:
            figures[name] = float(texts[0])
        except ValueError:
            raise ValueError(f"{name} = {texts[0]}") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{name} = {texts[0]}")
    return figures


def read_figures(log, names):
    """The named figures from an ngspice log, refusing a log with an error other than a failed measure."""
    try:
        with open(log) as stream:
            text = stream.read()
    except OSError as error:
        raise SimulationError(f"{log}: {error}") from error
    values, finished = {name: [] for name in names}, False
    for line in text.splitlines():
        lowered = line.lower()
        if "error" in lowered and not lowered.startswith("error: measure"):
            raise SimulationError(f"{log}: {line.strip()}")
        if "aborted" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{log}: {line.strip()}")
        found = re.match(r"(\w+)\s*=\s*(\S+)\s*$", line)
        if found and found.group(1) in values:
            values[found.group(1)].append(found.group(2))
        finished = finished or any(values.values()) and line.startswith("Total analysis time")

    try:
        figures = single_figures(values)
    except ValueError as error:
        raise SimulationError(f"{log}: {error}") from None
    if not finished:
        raise SimulationError(f"{log}: the run did not finish")
    return figures


def read_split(log):
    """split_mv from an ngspice log."""
    return read_figures(log, ("split_mv",))["split_mv"]


def run(name, text, folder, command=NGSPICE):
    """Write the deck NAME.sp in folder and run it into NAME.log."""
    name = os.path.join(folder, name)
    with open(name + ".sp", "w") as stream:
        stream.write(text)
    with open(name + ".log", "w") as log:
        status = subprocess.run([*command, name + ".sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise SimulationError(f"{name}.log: ngspice exit code {status}")
    return name + ".log"


def simulate(code, split_text, header, netlist, root, folder, command=NGSPICE):
    text = deck(split_text, code, header, netlist, root)
    return read_split(run(f"trim_{code:02d}", text, folder, command))


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = (os.environ["SIGNOFF_PROCESS"], vdd, float(os.environ["SIGNOFF_TEMP"]))
        with open(os.path.join(root, SPLIT_DECK)) as stream:
            split_text = stream.read()
        with open(os.path.join(root, IADJ_INCLUDE)) as stream:
            band = band_code(stream.read(), vdd)
        with open(os.path.join(folder, ".spiceinit"), "w") as stream:
            stream.write(SPICEINIT)

        # one strength at a time, each run about 1 GB
        splits = {code: simulate(code, split_text, header, netlist, root, folder) for code in CODES}
    except KeyError as error:
        print(f"vicrep.trim: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (ValueError, OSError, SimulationError) as error:
        print(f"vicrep.trim: {error}", file=sys.stderr)
        return 1

    for name, value in figures(splits, vdd, corner == CRITICAL, band):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Macro bench stimulus, Q loads and read-back checks from an access schedule (format in doc/benches.rst)."""

import argparse
import dataclasses
import re
import sys

BITS = 16
ADDRESS_BITS = 4
EDGE_NS = 0.1
PD_RELEASE_NS = 2.0


class ScheduleError(ValueError):
    pass


@dataclasses.dataclass
class Cycle:
    op: str
    start: float
    period: float
    address: int = 0
    data: int = 0
    counted: bool = True


@dataclasses.dataclass
class Schedule:
    cycles: list
    sleeps: list
    stop: float
    probe_wordlines: bool = False
    probe_access: bool = False


def parse(text):
    cycles, sleeps, period, time, probes = [], [], None, PD_RELEASE_NS, set()
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#")[0].split()
        if not words:
            continue
        where = f"line {number}: {raw.strip()!r}"
        op, args = words[0], words[1:]
        try:
            if op == "period" and len(args) == 1:
                period = float(args[0])
                if period <= 2:
                    raise ScheduleError(f"{where}: a period is more than 2 ns")
            elif op in ("write", "read") and len(args) == 2 or op == "read" and args[2:] == ["extra"]:
                if period is None:
                    raise ScheduleError(f"{where}: no period before the first cycle")
                if not re.fullmatch(r"\d+", args[0]) or not re.fullmatch(r"[0-9a-fA-F]{4}", args[1]) or int(args[0]) >= 2 ** ADDRESS_BITS:
                    raise ScheduleError(f"{where}: address 0 to 15 and four hex digits of data")
                cycles.append(Cycle(op, time, period, int(args[0]), int(args[1], 16), len(args) == 2))
                time += period
            elif op == "idle" and not args:
                if period is None:
                    raise ScheduleError(f"{where}: no period before the first cycle")
                cycles.append(Cycle(op, time, period))
                time += period
            elif op == "sleep" and len(args) == 1:
                length = float(args[0])
                if length <= 0:
                    raise ScheduleError(f"{where}: a sleep lasts some time")
                sleeps.append((time, time + length))
                time += length
            elif op == "wake" and len(args) == 1:
                time += float(args[0])
            elif op == "probe" and args in (["wordlines"], ["access"]):
                probes.add(args[0])
            else:
                raise ScheduleError(f"{where}: not a step")
        except ValueError as error:
            raise ScheduleError(str(error) if isinstance(error, ScheduleError) else f"{where}: {error}") from None
    if not cycles:
        raise ScheduleError("the schedule has no cycle")
    if cycles[0].start == PD_RELEASE_NS:
        raise ScheduleError("the first cycle needs a 'wake' step before it")
    return Schedule(cycles, sleeps, time + EDGE_NS * 10, "wordlines" in probes, "access" in probes)


def pwl(levels, vdd="vdd"):
    """PWL points for a list of (time, level 0 or 1), each change a 100 ps edge starting at its time."""
    points, last = [(0.0, levels[0][1])], levels[0][1]
    for time, level in levels[1:]:
        if level != last:
            points += [(time, last), (time + EDGE_NS, level)]
            last = level
    return " ".join(f"{time:.4g}n {{{vdd}*{level}}}" for time, level in points)


def waveforms(schedule):
    """{pin: [(time, level)]} for every digital input. Inputs change half a period before their clock edge."""
    pins = ["clk", "cen", "wen", "pd"] + [f"a{bit}" for bit in range(ADDRESS_BITS)] + [f"d{bit}" for bit in range(BITS)]
    waves = {pin: [(0.0, 0)] for pin in pins}
    waves["cen"], waves["wen"], waves["pd"] = [(0.0, 1)], [(0.0, 1)], [(0.0, 1), (PD_RELEASE_NS, 0)]
    for start, end in schedule.sleeps:
        waves["pd"] += [(start, 1), (end, 0)]
    for cycle in schedule.cycles:
        setup = cycle.start - cycle.period / 2
        waves["cen"].append((setup, int(cycle.op == "idle")))
        waves["wen"].append((setup, int(cycle.op != "write")))
        for bit in range(ADDRESS_BITS):
            waves[f"a{bit}"].append((setup, cycle.address >> bit & 1))
        if cycle.op == "write":
            for bit in range(BITS):
                waves[f"d{bit}"].append((setup, cycle.data >> bit & 1))
        waves["clk"] += [(cycle.start, 1), (cycle.start + cycle.period / 2, 0)]
    return waves


def largest(names):
    """max() of many names as a balanced tree, so that no expression nests deeply."""
    while len(names) > 1:
        names = [f"max({names[at]}, {names[at + 1]})" if at + 1 < len(names) else names[at] for at in range(0, len(names), 2)]
    return names[0]


def reads(schedule):
    return [cycle for cycle in schedule.cycles if cycle.op == "read"]


def checks(schedule):
    """Lines that measure every read bit at the end of its cycle and count the correct ones."""
    lines, groups = [], []
    for index, cycle in enumerate(reads(schedule)):
        strobe = cycle.start + 0.9 * cycle.period
        terms = []
        for bit in range(BITS):
            name = f"q_{index}_{bit}"
            lines.append(f".meas tran {name} find v(q{bit}) at={strobe:.4g}n")
            terms.append(f"({name} > vdd/2)" if cycle.data >> bit & 1 else f"({name} < vdd/2)")
        lines.append(f".meas tran word_{index} param='{' + '.join(terms)}'")
        if cycle.counted:
            groups.append(f"word_{index}")
    lines.append(f".meas tran correct_bits param='{' + '.join(groups)}'")
    return lines


def access(schedule):
    """Lines that time CLK to each Q bit that changes in a read, and take the slowest."""
    lines, names, previous = [], [], None
    for index, cycle in enumerate(reads(schedule)):
        if previous is not None:
            edge = cycle.start - EDGE_NS
            for bit in range(BITS):
                if (cycle.data ^ previous) >> bit & 1:
                    name = f"access_{index}_{bit}"
                    lines.append(f".meas tran {name} trig v(clk) val='vdd/2' rise=1 td={edge:.4g}n "
                                 f"targ v(q{bit}) val='vdd/2' cross=1 td={edge:.4g}n")
                    names.append(name)
        previous = cycle.data
    if names:
        lines.append(f".meas tran access_ns param='1e9*{largest(names)}'")
    return lines


def wordline_peaks(schedule):
    """The peak of every wordline that its cycle does not select, in reads and writes alike."""
    lines, names = [], []
    for index, cycle in enumerate(cycle for cycle in schedule.cycles if cycle.op != "idle"):
        for row in range(2 ** ADDRESS_BITS):
            if row != cycle.address:
                name = f"wl_peak_{index}_{row}"
                lines.append(f".meas tran {name} max v(xdut.wl{row}) from={cycle.start:.4g}n to={cycle.start + cycle.period:.4g}n")
                names.append(name)
    if names:
        lines.append(f".meas tran unselected_wl_peak_mv param='1e3*{largest(names)}'")
    return lines


def sleep_window(start, end):
    """The last quarter of a sleep, by when the clamp has settled the gated rail."""
    return end - (end - start) / 4, end


def pin_currents(schedule, pins):
    """Lines that average the current into every input pin over the quiet part of the last sleep."""
    if not schedule.sleeps:
        return []
    quiet, end = sleep_window(*schedule.sleeps[-1])
    lines = [f".meas tran ipin_{pin} avg i(vi_{pin}) from={quiet:.4g}n to={end:.4g}n" for pin in pins]
    lines.append(f".meas tran pins_ua param='1e6*({' + '.join(f'abs(ipin_{pin})' for pin in pins)})'")
    return lines


def first_read_after_wake(schedule):
    """The correct bits of the first read after the last sleep."""
    if not schedule.sleeps:
        return []
    end = schedule.sleeps[-1][1]
    after = [index for index, cycle in enumerate(reads(schedule)) if cycle.start > end]
    return [f".meas tran wake_bits param='word_{after[0]}'"] if after else []


def render(schedule, source):
    waves = waveforms(schedule)
    out = [f"* generated by vicrep.stimulus from {source}; do not edit", f".param tstop={schedule.stop:.4g}n"]
    out += [f".param t_cycle{index}={cycle.start:.4g}n" for index, cycle in enumerate(schedule.cycles)]
    for index, (start, end) in enumerate(schedule.sleeps):
        out.append(f".param t_sleep{index}={start:.4g}n t_quiet{index}={sleep_window(start, end)[0]:.4g}n t_wake{index}={end:.4g}n")
    out.append("")
    out += ["* bench supply for the input buffers", "vbench vbench 0 {vdd}", ""]
    out.append("* inputs through kit buffers, each pin's current sensed")
    for pin, levels in waves.items():
        out.append(f"v{pin}_src {pin}_src 0 pwl({pwl(levels)})")
        out.append(f"xbuf_{pin} {pin}_src 0 0 vbench vbench {pin}_drv sky130_fd_sc_hd__buf_2")
        out.append(f"vi_{pin} {pin}_drv {pin} 0")
    out += ["", "* q loads"]
    for bit in range(BITS):
        out.append(f"xload_q{bit} q{bit} 0 0 vbench vbench qload{bit} sky130_fd_sc_hd__buf_2")
        out.append(f"cload_q{bit} q{bit} 0 10f")
    saved = ["v(clk)", "v(pd)", "v(rdy)"] + [f"v(q{bit})" for bit in range(BITS)]
    if schedule.probe_wordlines:
        saved += [f"v(xdut.wl{row})" for row in range(2 ** ADDRESS_BITS)]
    if schedule.sleeps:
        saved += [f"i(vi_{pin})" for pin in waves]
    out += ["", ".save " + " ".join(saved), "", "* read-back checks"]
    if reads(schedule):
        out += checks(schedule) + first_read_after_wake(schedule)
    if schedule.probe_access:
        out += access(schedule)
    if schedule.probe_wordlines:
        out += wordline_peaks(schedule)
    out += pin_currents(schedule, list(waves))
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("schedule")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.schedule) as stream:
            text = render(parse(stream.read()), args.schedule)
    except (OSError, ScheduleError) as error:
        print(f"vicrep.stimulus: {args.schedule}: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

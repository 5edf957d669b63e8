"""Macro bench stimulus, Q loads and read-back checks from an access schedule (format in doc/benches.rst)."""

import argparse
import dataclasses
import re
import sys

BITS = 16
ADDRESS_BITS = 4
EDGE_NS = 0.1
PD_RELEASE_NS = 2.0
SLEEP_PIN_DELAY_NS = 2.0
READY_WINDOW_NS = 0.5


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
    ready_from: float = None

    @property
    def earliest(self):
        """The first moment its CLK edge can come: a cycle launched by RDY can come early."""
        return self.start if self.ready_from is None else self.ready_from

    @property
    def selects(self):
        return self.op in ("write", "read")


@dataclasses.dataclass
class Schedule:
    cycles: list
    sleeps: list
    stop: float
    probe_wordlines: bool = False
    probe_access: bool = False
    probe_timing: bool = False
    sleep_levels: list = dataclasses.field(default_factory=list)
    release: float = PD_RELEASE_NS
    powerup: bool = False


def parse(text):
    cycles, sleeps, levels, period, time, probes = [], [], [], None, PD_RELEASE_NS, set()
    released, release, ready_from, steps, powerup = PD_RELEASE_NS, PD_RELEASE_NS, None, 0, False
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#")[0].split()
        if not words:
            continue
        where = f"line {number}: {raw.strip()!r}"
        op, args = words[0], words[1:]
        steps += 1
        try:
            if op == "powerup" and len(args) == 1:
                if steps != 1:
                    raise ScheduleError(f"{where}: 'powerup' is the first step")
                time = released = release = float(args[0])
                powerup = True
                if release <= EDGE_NS:
                    raise ScheduleError(f"{where}: PD falls later than one edge")
            elif op == "period" and len(args) == 1:
                period = float(args[0])
                if period <= 2:
                    raise ScheduleError(f"{where}: a period is more than 2 ns")
            elif op in ("write", "read", "deselect") and len(args) == 2 or op == "read" and args[2:] == ["extra"]:
                if period is None:
                    raise ScheduleError(f"{where}: no period before the first cycle")
                if not re.fullmatch(r"\d+", args[0]) or not re.fullmatch(r"[0-9a-fA-F]{4}", args[1]) or int(args[0]) >= 2 ** ADDRESS_BITS:
                    raise ScheduleError(f"{where}: address 0 to 15 and four hex digits of data")
                cycles.append(Cycle(op, time, period, int(args[0]), int(args[1], 16), op != "deselect" and len(args) == 2, ready_from))
                time, ready_from = time + period, None
            elif op == "idle" and not args:
                if period is None:
                    raise ScheduleError(f"{where}: no period before the first cycle")
                cycles.append(Cycle(op, time, period, ready_from=ready_from))
                time, ready_from = time + period, None
            elif op == "sleep" and len(args) in (1, 2) and args[1:] in ([], ["high"], ["low"]):
                length = float(args[0])
                shortest = 2 * SLEEP_PIN_DELAY_NS if args[1:] else EDGE_NS
                if length <= shortest:
                    raise ScheduleError(f"{where}: a sleep lasts more than {shortest:g} ns")
                sleeps.append((time, time + length))
                levels.append({"high": 1, "low": 0}.get(args[1]) if args[1:] else None)
                time += length
                released = time
            elif op == "wake" and len(args) == 1:
                time += float(args[0])
            elif op == "ready" and len(args) == 1:
                if time != released:
                    raise ScheduleError(f"{where}: 'ready' follows PD falling, at the start or after a sleep")
                ready_from = time + READY_WINDOW_NS
                time += float(args[0])
                if time <= ready_from:
                    raise ScheduleError(f"{where}: the ready window is longer than {READY_WINDOW_NS:g} ns")
            elif op == "probe" and args in (["wordlines"], ["access"], ["timing"]):
                probes.add(args[0])
            else:
                raise ScheduleError(f"{where}: not a step")
        except ValueError as error:
            raise ScheduleError(str(error) if isinstance(error, ScheduleError) else f"{where}: {error}") from None
    if not cycles:
        raise ScheduleError("the schedule has no cycle")
    if cycles[0].start == release:
        raise ScheduleError("the first cycle needs a 'wake' or 'ready' step before it")
    if ready_from is not None:
        raise ScheduleError("a 'ready' step needs a cycle after it")
    return Schedule(cycles, sleeps, time + EDGE_NS * 10, "wordlines" in probes, "access" in probes, "timing" in probes, levels, release, powerup)


def pwl(levels, vdd="vdd"):
    """PWL points for a list of (time, level 0 or 1), each change a 100 ps edge starting at its time."""
    points, last = [(0.0, levels[0][1])], levels[0][1]
    for time, level in levels[1:]:
        if level != last:
            points += [(time, last), (time + EDGE_NS, level)]
            last = level
    return " ".join(f"{time:.4g}n {{{vdd}*{level}}}" for time, level in points)


def waveforms(schedule):
    """{pin: [(time, level)]} for every digital input. Inputs change half a period before their clock edge,
    or as PD falls for a cycle launched by RDY."""
    pins = ["clk", "cen", "wen", "pd"] + [f"a{bit}" for bit in range(ADDRESS_BITS)] + [f"d{bit}" for bit in range(BITS)]
    waves = {pin: [(0.0, 0)] for pin in pins}
    waves["cen"], waves["wen"], waves["pd"] = [(0.0, 1)], [(0.0, 1)], [(0.0, 1), (schedule.release, 0)]
    events = [(start, "sleep", (start, end, level)) for (start, end), level in zip(schedule.sleeps, schedule.sleep_levels)]
    events += [(cycle.start, "cycle", cycle) for cycle in schedule.cycles]
    for _, kind, item in sorted(events, key=lambda event: event[0]):
        if kind == "sleep":
            start, end, level = item
            waves["pd"] += [(start, 1), (end, 0)]
            if level is not None:
                for pin in pins:
                    if pin != "pd":
                        waves[pin] += [(start + SLEEP_PIN_DELAY_NS, level), (end, waves[pin][-1][1])]
            continue
        cycle = item
        setup = cycle.start - cycle.period / 2 if cycle.ready_from is None else cycle.ready_from - READY_WINDOW_NS
        waves["cen"].append((setup, int(cycle.op in ("idle", "deselect"))))
        waves["wen"].append((setup, int(cycle.op not in ("write", "deselect"))))
        for bit in range(ADDRESS_BITS):
            waves[f"a{bit}"].append((setup, cycle.address >> bit & 1))
        if cycle.op in ("write", "deselect"):
            for bit in range(BITS):
                waves[f"d{bit}"].append((setup, cycle.data >> bit & 1))
        if cycle.ready_from is None:
            waves["clk"] += [(cycle.start, 1), (cycle.start + cycle.period / 2, 0)]
    for pin, levels in waves.items():
        if any(later[0] < earlier[0] for earlier, later in zip(levels, levels[1:])):
            raise ScheduleError(f"{pin} would change before its previous change: a wake shorter than half a period after a sleep")
    return waves


def ready_window(schedule):
    """Levels of the window that lets RDY, through the bench's setup delay, launch the first cycle after a wake."""
    levels = [(0.0, 0)]
    for cycle in schedule.cycles:
        if cycle.ready_from is not None:
            levels += [(cycle.ready_from, 1), (cycle.start + cycle.period / 2, 0)]
    return levels


def balanced(function, names):
    """function() of many names as a balanced tree, so that no expression nests deeply."""
    while len(names) > 1:
        names = [f"{function}({names[at]}, {names[at + 1]})" if at + 1 < len(names) else names[at] for at in range(0, len(names), 2)]
    return names[0]


def largest(names):
    return balanced("max", names)


def smallest(names):
    return balanced("min", names)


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
            edge = cycle.earliest - EDGE_NS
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
    """The peak of every wordline that its cycle does not select, in reads, writes and deselected edges."""
    lines, names = [], []
    for index, cycle in enumerate(cycle for cycle in schedule.cycles if cycle.op != "idle"):
        for row in range(2 ** ADDRESS_BITS):
            if row != cycle.address or not cycle.selects:
                name = f"wl_peak_{index}_{row}"
                lines.append(f".meas tran {name} max v(xdut.wl{row}) from={cycle.earliest:.4g}n to={cycle.start + cycle.period:.4g}n")
                names.append(name)
    if names:
        lines.append(f".meas tran unselected_wl_peak_mv param='1e3*{largest(names)}'")
    return lines


def row_timing(schedule):
    """Per access, the gap from the selected wordline falling through 10% of VDD to PRE_N falling through
    90% of VDD, and per read, SAE_RAW rising through 50% to that wordline fall.

    A cycle launched by RDY is left out: its window opens while the gated rail is still ramping, and
    SAE_RAW and PRE_N follow the ramp before the CLK edge comes."""
    lines, gaps, turn_offs = [], [], []
    for index, cycle in enumerate(cycle for cycle in schedule.cycles if cycle.selects):
        if cycle.ready_from is not None:
            continue
        window = f"td={cycle.earliest:.4g}n"
        wordline = f"v(xdut.wl{cycle.address})"
        lines.append(f".meas tran wl_down_{index} when {wordline}='0.1*vdd' fall=1 {window}")
        lines.append(f".meas tran pre_on_{index} when v(xdut.pre_n)='0.9*vdd' fall=1 {window}")
        lines.append(f".meas tran gap_{index} param='pre_on_{index} - wl_down_{index}'")
        gaps.append(f"gap_{index}")
        if cycle.op == "read":
            lines.append(f".meas tran turn_off_{index} trig v(xdut.sae_raw) val='vdd/2' rise=1 {window} targ {wordline} val='0.1*vdd' fall=1 {window}")
            turn_offs.append(f"turn_off_{index}")
    if gaps:
        lines.append(f".meas tran wl_to_precharge_ps param='1e12*{smallest(gaps)}'")
    if turn_offs:
        lines.append(f".meas tran sae_raw_to_wl_off_ps param='1e12*{largest(turn_offs)}'")
    return lines


def ready_to_clock(schedule):
    """RDY rising to the CLK edge that it launched, after the last wake."""
    launched = [cycle for cycle in schedule.cycles if cycle.ready_from is not None]
    if not launched:
        return []
    window = f"td={launched[-1].ready_from - READY_WINDOW_NS:.4g}n"
    return [f".meas tran rdy_to_clk trig v(rdy) val='vdd/2' rise=1 {window} targ v(clk) val='vdd/2' rise=1 {window}",
            ".meas tran rdy_to_clk_ns param='1e9*rdy_to_clk'"]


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
    out = [f"* generated by vicrep.stimulus from {source}; do not edit", f".param tstop={schedule.stop:.4g}n t_release={schedule.release:.4g}n"]
    out += [f".param t_cycle{index}={cycle.start:.4g}n" for index, cycle in enumerate(schedule.cycles)]
    for index, (start, end) in enumerate(schedule.sleeps):
        out.append(f".param t_sleep{index}={start:.4g}n t_quiet{index}={sleep_window(start, end)[0]:.4g}n t_wake{index}={end:.4g}n")
    out.append("")
    if schedule.powerup:
        out += ["* bench supply for the input buffers, ramped with the deck's supply source", "vbench vbench vsup 0", ""]
    else:
        out += ["* bench supply for the input buffers", "vbench vbench 0 {vdd}", ""]
    out.append("* inputs through kit buffers, each pin's current sensed")
    for pin, levels in waves.items():
        out.append(f"v{pin}_src {pin}_src 0 pwl({pwl(levels)})")
        if pin == "clk":
            continue
        out.append(f"xbuf_{pin} {pin}_src 0 0 vbench vbench {pin}_drv sky130_fd_sc_hd__buf_2")
        out.append(f"vi_{pin} {pin}_drv {pin} 0")
    out += ["", "* clock: the schedule's edges, or RDY through the RDY to CLK setup delay inside a ready window",
            f"vready_src ready_src 0 pwl({pwl(ready_window(schedule))})",
            "xready_delay rdy 0 0 vbench vbench rdy_setup sky130_fd_sc_hd__dlygate4sd1_1",
            "xbuf_clk ready_src rdy_setup clk_src 0 0 vbench vbench clk_drv sky130_fd_sc_hd__a21o_2",
            "vi_clk clk_drv clk 0"]
    out += ["", "* q loads"]
    for bit in range(BITS):
        out.append(f"xload_q{bit} q{bit} 0 0 vbench vbench qload{bit} sky130_fd_sc_hd__buf_2")
        out.append(f"cload_q{bit} q{bit} 0 10f")
    saved = ["v(clk)", "v(pd)", "v(rdy)"] + [f"v(q{bit})" for bit in range(BITS)]
    if schedule.probe_wordlines or schedule.probe_timing:
        saved += [f"v(xdut.wl{row})" for row in range(2 ** ADDRESS_BITS)]
    if schedule.probe_timing:
        saved += ["v(xdut.pre_n)", "v(xdut.sae_raw)"]
    if schedule.sleeps:
        saved += [f"i(vi_{pin})" for pin in waves]
    out += ["", ".save " + " ".join(saved), "", "* read-back checks"]
    if reads(schedule):
        out += checks(schedule) + first_read_after_wake(schedule)
    if schedule.probe_access:
        out += access(schedule)
    if schedule.probe_wordlines:
        out += wordline_peaks(schedule)
    if schedule.probe_timing:
        out += row_timing(schedule)
    out += ready_to_clock(schedule)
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

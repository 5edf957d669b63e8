"""Real-number model of access, split and wake-up against the transistors, run by signoff once per corner."""

import math
import os
import re
import subprocess
import sys

from vicrep.trim import NGSPICE, SimulationError, run
IVERILOG = ("iverilog", "-g2012")
VVP = ("vvp", "-n")

BLOCKS = "benches/model"
MACRO_DECK = "benches/model.sp"
MACRO = "spice/vicrep.spice"
ARRAY = "spice/array.spice"
COLUMN = "spice/column.spice"
MODEL_SOURCES = ("model/vicrep_model.sv", "model/vicrep_model_top.sv")
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
setcs sourcepath = ( $sourcepath '{root}' )
"""

# figures that each deck prints, in the order the decks run
TRIP = ("v_trip_mv",)
CORE = ("c_dbl_ff", "i_dbd_ua", "v_gate_half_mv")
COLUMN_FIGURES = ("c_bl_ff", "i_cell_ua", "v_wl_half_mv")
PATH = ("clk_to_busy_ps", "lead_ps", "driver_ps", "trip_ps", "sae_stage_ps", "wordline_ps", "sense_ps", "dout_ps")
HEADER_DC = ("i_header_ma",)
HEADER_AC = ("q_header_fc",)
RAIL = ("q_reg_fc", "q_col_fc", "q_rest_fc")
PGOOD = ("v_schmitt_mv",)
WAKE = ("t_sleep_ps", "t_weak_on_ps", "t_main_on_ps", "weak_share", "tau_ps", "t_detect_ps", "t_iso_rdy_ps")
MACRO_FIGURES = ("access_ns", "correct_bits", "wake_ns")
MODEL_FIGURES = ("access_ns", "split_mv", "wake_ns", "dbl_ps", "path_a_ps", "path_b_ps", "wordline_ps",
                 "rail_ps", "filter_ps")

# the model deck writes and reads back two words
MACRO_BITS = 32


def figures(text, names, source):
    """{name: value} of the lines 'name = value', each name exactly once and a finite number."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))
    values = {}
    for name, texts in found.items():
        if len(texts) != 1:
            raise SimulationError(f"{source}: {len(texts)} lines of {name}, not one")
        try:
            value = float(texts[0])
        except ValueError:
            raise SimulationError(f"{source}: {name} reads '{texts[0]}'") from None
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} reads '{texts[0]}'")
        values[name] = value
    return values


def read_log(log, names):
    """The named figures of a finished ngspice log that holds no error."""
    try:
        with open(log) as stream:
            text = stream.read()
    except OSError as error:
        raise SimulationError(f"{log}: {error}") from error
    for line in text.splitlines():
        lowered = line.lower()
        if "error" in lowered or "aborted" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{log}: {line.strip()}")
    if "Total analysis time" not in text:
        raise SimulationError(f"{log}: the run did not finish")
    return figures(text, names, log)


def expose(text, name, nodes):
    """Subcircuit name of a netlist as name_probe, with inner nodes added as its last ports."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if [word.lower() for word in line.split()[:2]] == [".subckt", name]]
    if len(starts) != 1:
        raise SimulationError(f"{len(starts)} definitions of subcircuit {name}, not one")
    first = starts[0] + 1
    while first < len(lines) and lines[first].startswith("+"):
        first += 1
    ends = [index for index in range(first, len(lines)) if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"]
    if not ends:
        raise SimulationError(f"subcircuit {name} has no .ends")
    ports = " ".join([lines[starts[0]]] + [line[1:] for line in lines[starts[0] + 1:first]]).split()[2:]
    body = lines[first:ends[0]]
    for node in nodes:
        if node.lower() in (port.lower() for port in ports):
            raise SimulationError(f"{node} is a port of {name} already")
        if not any(re.search(rf"(?<![\w.]){re.escape(node)}(?![\w.])", line, re.I) for line in body):
            raise SimulationError(f"subcircuit {name} has no node {node}")
    return "\n".join([f".subckt {name}_probe {' '.join(ports + list(nodes))}", *body, ".ends"]) + "\n"


def driver_gate(core_text):
    """The driver's base-branch gate inside the core: flat once extracted, in the driver's instance otherwise."""
    if re.search(r"(?<![\w.])xdbd_g2_0(?![\w.])", core_text, re.I):
        return "xdbd_g2_0"
    if re.search(r"^xdbd\s", core_text, re.M | re.I):
        return "xdbd.g2_0"
    raise SimulationError("the replica core has neither a flat node xdbd_g2_0 nor an instance xdbd")


def count(text, subckt, cell):
    """Instances of cell in subcircuit subckt of a SPICE text."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends", joined, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"no subcircuit {subckt}")
    found = sum(1 for line in match.group(0).splitlines()[1:] if line[:1].lower() == "x" and line.split()[-1] == cell)
    if found == 0:
        raise SimulationError(f"subcircuit {subckt} has no {cell}")
    return found


def deck(text, root, header, netlist, params=(), includes=(), extra=()):
    """A deck with the corner's header and netlist, the given parameters and includes, and extra lines before .end."""
    title, *body = text.splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {name} = {value:.9g}" for name, value in params]
    ends = 0
    for line in body:
        words = line.split()
        if words[:1] == [".end"]:
            lines += list(extra)
            ends += 1
        elif len(words) == 2 and words[0] == ".include" and not os.path.isabs(words[1]):
            line = f".include {os.path.join(root, words[1])}"
        lines.append(line)
    if ends != 1 or lines[-1] != ".end":
        raise SimulationError(f"{title}: the deck does not end with one .end")
    return "\n".join(lines) + "\n"


def simulate(name, text, names, folder, command=NGSPICE):
    """Write a deck to folder, run it, and read its figures."""
    return read_log(run(name, text, folder, command), names)


def parameters(blocks, vdd, registers, columns):
    """The model's parameters in SI units from the figures of the block decks."""
    column, core, fall, rise, rail, wake = (blocks[name] for name in ("column", "core", "path_fall", "path_rise", "rail", "wake"))
    charge = 1e-15 * (registers * rail["q_reg_fc"] + columns * rail["q_col_fc"] + rail["q_rest_fc"]
                      + blocks["header_ac"]["q_header_fc"])
    return {
        "vdd": vdd,
        "t_clk_to_busy": 1e-12 * fall["clk_to_busy_ps"],
        "t_lead": 1e-12 * fall["lead_ps"],
        "t_driver": 1e-12 * fall["driver_ps"],
        "t_trip": 1e-12 * fall["trip_ps"],
        "t_sae_stage": 1e-12 * fall["sae_stage_ps"],
        "t_wordline": 1e-12 * fall["wordline_ps"],
        "t_sense_rise": 1e-12 * rise["sense_ps"],
        "t_dout_rise": 1e-12 * rise["dout_ps"],
        "t_sense_fall": 1e-12 * fall["sense_ps"],
        "t_dout_fall": 1e-12 * fall["dout_ps"],
        "i_cell": 1e-6 * column["i_cell_ua"],
        "c_bl": 1e-15 * column["c_bl_ff"],
        "m": core["i_dbd_ua"] / column["i_cell_ua"],
        "c_dbl": 1e-15 * core["c_dbl_ff"],
        "v_trip": 1e-3 * blocks["trip"]["v_trip_mv"],
        "t_sleep": 1e-12 * wake["t_sleep_ps"],
        "t_weak_on": 1e-12 * wake["t_weak_on_ps"],
        "t_main_on": 1e-12 * wake["t_main_on_ps"],
        "weak_share": wake["weak_share"],
        "c_vvdd": charge / (0.95 * vdd),
        "i_header": 1e-3 * blocks["header_dc"]["i_header_ma"],
        "tau": 1e-12 * wake["tau_ps"],
        "v_schmitt": 1e-3 * blocks["pgood"]["v_schmitt_mv"],
        "t_detect": 1e-12 * wake["t_detect_ps"],
        "t_iso_rdy": 1e-12 * wake["t_iso_rdy_ps"],
    }


def run_model(params, root, folder, compile_command=IVERILOG, run_command=VVP):
    """The model's figures from Icarus with the parameters as plusargs."""
    binary = os.path.join(folder, "vicrep_model.vvp")
    sources = [os.path.join(root, source) for source in MODEL_SOURCES]
    built = subprocess.run([*compile_command, "-o", binary, *sources], capture_output=True, text=True)
    if built.returncode != 0:
        raise SimulationError(f"the model does not compile: {built.stdout}{built.stderr}".strip())
    arguments = [f"+{name}={value:.9e}" for name, value in params.items()]
    ran = subprocess.run([*run_command, binary, *arguments], capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as log:
        log.write(" ".join(arguments) + "\n" + ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SimulationError(f"the model exits with {ran.returncode}: {ran.stdout}{ran.stderr}".strip())
    return figures(ran.stdout, MODEL_FIGURES, "the model")


def checked_macro(macro):
    """The macro's figures, refused unless both words read back correctly."""
    if macro["correct_bits"] != MACRO_BITS:
        raise SimulationError(f"the macro read back {macro['correct_bits']:g} of {MACRO_BITS} bits")
    return macro


def access_error(model_ns, macro_ns):
    """Magnitude of the model's access-time error against the macro, in percent."""
    if not macro_ns > 0:
        raise SimulationError(f"macro access time {macro_ns} ns")
    return 100 * abs(model_ns - macro_ns) / macro_ns


def report(params, blocks, model, macro):
    """The figures printed for signoff and the datasheet."""
    return [
        ("model_access_ns", round(model["access_ns"], 4)),
        ("macro_access_ns", round(macro["access_ns"], 4)),
        ("access_error_pct", round(access_error(model["access_ns"], macro["access_ns"]), 2)),
        ("split_mv", round(model["split_mv"], 1)),
        ("wake_ns", round(model["wake_ns"], 3)),
        ("macro_wake_ns", round(macro["wake_ns"], 3)),
        ("path_a_ps", round(model["path_a_ps"], 1)),
        ("path_b_ps", round(model["path_b_ps"], 1)),
        ("dbl_ps", round(model["dbl_ps"], 1)),
        ("rail_ps", round(model["rail_ps"], 1)),
        ("filter_ps", round(model["filter_ps"], 1)),
        ("clk_to_busy_ps", round(1e12 * params["t_clk_to_busy"], 1)),
        ("lead_ps", round(1e12 * params["t_lead"], 1)),
        ("driver_ps", round(1e12 * params["t_driver"], 1)),
        ("trip_ps", round(1e12 * params["t_trip"], 1)),
        ("sae_stage_ps", round(1e12 * params["t_sae_stage"], 1)),
        ("wordline_ps", round(1e12 * params["t_wordline"], 1)),
        ("sense_rise_ps", round(1e12 * params["t_sense_rise"], 1)),
        ("dout_rise_ps", round(1e12 * params["t_dout_rise"], 1)),
        ("sense_fall_ps", round(1e12 * params["t_sense_fall"], 1)),
        ("dout_fall_ps", round(1e12 * params["t_dout_fall"], 1)),
        ("i_cell_ua", round(1e6 * params["i_cell"], 2)),
        ("c_bl_ff", round(1e15 * params["c_bl"], 2)),
        ("driver_cells", round(params["m"], 3)),
        ("c_dbl_ff", round(1e15 * params["c_dbl"], 2)),
        ("v_trip_mv", round(1e3 * params["v_trip"], 1)),
        ("v_gate_half_mv", round(blocks["core"]["v_gate_half_mv"], 1)),
        ("v_wl_half_mv", round(blocks["column"]["v_wl_half_mv"], 1)),
        ("c_vvdd_pf", round(1e12 * params["c_vvdd"], 3)),
        ("i_header_ma", round(1e3 * params["i_header"], 2)),
        ("weak_share", round(params["weak_share"], 4)),
        ("tau_ps", round(1e12 * params["tau"], 1)),
        ("v_schmitt_mv", round(1e3 * params["v_schmitt"], 1)),
        ("sleep_ps", round(1e12 * params["t_sleep"], 1)),
        ("weak_on_ps", round(1e12 * params["t_weak_on"], 1)),
        ("main_on_ps", round(1e12 * params["t_main_on"], 1)),
        ("detect_ps", round(1e12 * params["t_detect"], 1)),
        ("iso_rdy_ps", round(1e12 * params["t_iso_rdy"], 1)),
    ]


def source(root, path):
    with open(os.path.join(root, path)) as stream:
        return stream.read()


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = os.environ["SIGNOFF_VDD"]
    except KeyError as error:
        print(f"vicrep.model: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        vdd = float(vdd)
        with open(os.path.join(folder, ".spiceinit"), "w") as stream:
            stream.write(SPICEINIT.format(root=root))

        # probes: the core under test and the column with their bitlines brought out
        with open(netlist) as stream:
            cells = stream.read()
        core = expose(cells, "rcore", ["dbl"])
        probes = os.path.join(folder, "probes.spice")
        with open(probes, "w") as stream:
            stream.write(core + expose(source(root, COLUMN), "column", ["bl", "blb"]))
        gate = driver_gate(core)
        registers = count(source(root, MACRO), "vicrep", "dff")
        columns = count(source(root, ARRAY), "array", "column")

        def block(name, names, params=(), extra=(), run=None):
            text = deck(source(root, f"{BLOCKS}/{name}.sp"), root, header, netlist, params, [probes], extra)
            return simulate(run or name, text, names, folder)

        # blocks, one ngspice run at a time
        blocks = {"trip": block("trip", TRIP)}
        v_trip = 1e-3 * blocks["trip"]["v_trip_mv"]
        blocks["core"] = block("core", CORE, [("v_trip", v_trip)], [f"bgate driver_gate 0 v=v(xb.{gate})"])
        blocks["column"] = block("column", COLUMN_FIGURES)
        path_params = [("v_trip", v_trip), ("v_gate_half", 1e-3 * blocks["core"]["v_gate_half_mv"]),
                       ("v_wl_half", 1e-3 * blocks["column"]["v_wl_half_mv"])]
        probe = [f"bgate driver_gate 0 v=v(xdut.xcore.{gate})"]
        blocks["path_fall"] = block("path", PATH, path_params + [("cell", 0)], probe, "path_fall")
        blocks["path_rise"] = block("path", PATH, path_params + [("cell", 1)], probe, "path_rise")
        blocks["header_dc"] = block("header_dc", HEADER_DC)
        blocks["header_ac"] = block("header_ac", HEADER_AC)
        blocks["rail"] = block("rail", RAIL)
        blocks["pgood"] = block("pgood", PGOOD)
        blocks["wake"] = block("wake", WAKE, [("v_schmitt", 1e-3 * blocks["pgood"]["v_schmitt_mv"])])

        params = parameters(blocks, vdd, registers, columns)
        model = run_model(params, root, folder)

        # the transistors: two words written after wake-up and read back
        macro = simulate("macro", deck(source(root, MACRO_DECK), root, header, netlist), MACRO_FIGURES, folder)
        result = report(params, blocks, model, checked_macro(macro))
    except (ValueError, OSError, SimulationError) as error:
        print(f"vicrep.model: {error}", file=sys.stderr)
        return 1

    for name, value in result:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

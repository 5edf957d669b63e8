"""Race margin of the split netlist over mismatch samples, run by signoff at one corner."""

import os
import re
import sys

from vicrep import margin, trim

SAMPLES = 50
FIGURES = ("path_a_ps", "path_b_ps")
TABLE = "samples.csv"

MISMATCH_OFF = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.I | re.M)
SEED = re.compile(r"^(\.option\b.*\bseed\s*=\s*)\d+\b", re.I | re.M)


def sample_header(header_text, seed):
    """The corner's header with the kit's mismatch switched on and the sample's seed, as signoff writes a sampled run."""
    switches, seeds = len(MISMATCH_OFF.findall(header_text)), len(SEED.findall(header_text))
    if switches != 1 or seeds != 1:
        raise trim.SimulationError(f"the corner header has {switches} MC_MM_SWITCH=0 lines and {seeds} seed options, not one each")
    text = MISMATCH_OFF.sub(".param MC_MM_SWITCH=1", header_text)
    return SEED.sub(lambda found: f"{found.group(1)}{seed}", text)


def sample_deck(split_text, header_text, seed, netlist, root):
    head = [*sample_header(header_text, seed).splitlines(), f".include {netlist}"]
    return trim.local_deck(split_text, f"mismatch sample {seed}", head, root)


def simulate(seed, split_text, header_text, netlist, root, folder, command=trim.NGSPICE):
    text = sample_deck(split_text, header_text, seed, netlist, root)
    figures = trim.read_figures(trim.run(f"sample_{seed:02d}", text, folder, command), FIGURES)
    return figures["path_a_ps"], figures["path_b_ps"]


def write_table(path, delays):
    with open(path, "w") as stream:
        stream.write("seed,path_a_ps,path_b_ps\n")
        for seed, (path_a, path_b) in enumerate(delays, 1):
            stream.write(f"{seed},{path_a},{path_b}\n")


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]

        # the bench draws its own samples, so a sampled run of it would repeat them
        if os.environ.get("SIGNOFF_SEED"):
            raise trim.SimulationError(f"SIGNOFF_SEED is {os.environ['SIGNOFF_SEED']}, and the bench takes no samples from signoff")

        with open(os.path.join(root, trim.SPLIT_DECK)) as stream:
            split_text = stream.read()
        with open(header) as stream:
            header_text = stream.read()
        with open(os.path.join(folder, ".spiceinit"), "w") as stream:
            stream.write(trim.SPICEINIT)

        # one sample at a time, each run about 1 GB
        delays = [simulate(seed, split_text, header_text, netlist, root, folder) for seed in range(1, SAMPLES + 1)]
        write_table(os.path.join(folder, TABLE), delays)
        path_a, path_b = zip(*delays)
        margin.report(margin.Race.from_samples(path_a, path_b))
    except KeyError as error:
        print(f"vicrep.margin_bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, trim.SimulationError, margin.MarginError) as error:
        print(f"vicrep.margin_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

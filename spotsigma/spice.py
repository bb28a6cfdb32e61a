"""ngspice runs of command benches, on the header and netlist that signoff writes."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
# ngspice goes on after warnings such as a singular matrix in gmin stepping, so only
# these lines void a run
FAILURE = re.compile(r"(?i)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|doanalyses:")


# ngspice lower-cases a d_cosim model line, paths included
PROGRAM = re.compile(r'(sim_args=\[\s*")([^"]+\.vvp)(")')


class SpiceError(RuntimeError):
    pass


def signoff_files():
    """The header and netlist of this corner, from the environment that signoff sets."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise SpiceError(f"{name} is not set")
        paths.append(Path(value))
    for path in paths[:2]:
        if not path.is_file():
            raise SpiceError(f"missing {path}")
    return paths


def compose(title, header, netlist, body, temperature_c=None):
    """A deck as signoff writes one: title, corner header, cells, then the bench."""
    lines = [title, f".include {header}"]
    if temperature_c is not None:
        lines.append(f".temp {temperature_c:g}")
    lines.append(f".include {netlist}")
    lines.append(body.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def bench_body(path):
    """A plain deck of benches/ without its title line."""
    text = Path(path).read_text()
    return text.split("\n", 1)[1]


def figures(log_text):
    values = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def link_programs(deck_text, folder):
    """Each co-simulated program linked into the run folder under a lower-case name."""
    folder = Path(folder)

    def relink(match):
        target = Path(match[2])
        if not target.is_file():
            raise SpiceError(f"missing {target}")
        link = folder / target.name.lower()
        link.unlink(missing_ok=True)
        link.symlink_to(target.resolve())
        return f"{match[1]}./{link.name}{match[3]}"

    return PROGRAM.sub(relink, deck_text)


def run(deck_text, folder, name):
    """Runs one deck in folder and returns the figures that its log prints."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(link_programs(deck_text, folder))
    # included benches name their files from $ROOT, which ngspice reads from the environment
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=environment)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if bad:
        raise SpiceError(f"{name}: {bad[0].strip()} (see {log})")
    return figures(text)


def run_first(decks, folder, name):
    """Figures of the first deck whose run ends, and how many runs stopped before it.

    Each deck runs in a process of its own under name, name_retry1 and so on, since an
    XSPICE co-simulation does not start a second time in one ngspice process.
    """
    errors = []
    for attempt, deck in enumerate(decks):
        try:
            return run(deck, folder, run_name(name, attempt)), attempt
        except SpiceError as error:
            errors.append(str(error))
    raise SpiceError(f"{name}: every run stopped: " + "; ".join(errors))


def run_name(name, attempt):
    return name + (f"_retry{attempt}" if attempt else "")


# Maximum steps of a whole-circuit run, tried in turn where one stops. The kit's PSP103 has no
# voltage limiting, so a Newton iterate that leaves the physical range turns the solve into NaN
# and the run stops with 'timestep too small', at one point of one time grid (the supply ramp
# of one mismatch sample). That deck ran through on grids of 10, 19 and 25 ns, so a run that
# stops is run again about 5 % finer and then 5 % coarser.
MAX_STEPS = ("20n", "19n", "21n")


def max_step_variants(body):
    """The deck's body with its one tran line at each maximum step of MAX_STEPS."""
    lines = [line for line in body.splitlines() if line.startswith("tran ")]
    if len(lines) != 1:
        raise SpiceError(f"expected one tran line, found {len(lines)}")
    words = lines[0].split()
    if len(words) != 5 or words[3] != "0" or words[4] != MAX_STEPS[0]:
        raise SpiceError(f"the tran line {lines[0]!r} does not end in 0 {MAX_STEPS[0]}")
    return [body.replace(lines[0], " ".join(words[:4] + [step])) for step in MAX_STEPS]


def run_stepped(title, header, netlist, deck, folder, name):
    """A whole-circuit deck of benches/ run at each maximum step in turn until one run ends.

    Returns the figures and the log text of that run, and how many runs stopped before it.
    """
    decks = [compose(title, header, netlist, variant) for variant in max_step_variants(bench_body(deck))]
    values, retries = run_first(decks, folder, name)
    log = Path(folder) / f"{run_name(name, retries)}.log"
    return values, log.read_text(errors="replace"), retries

"""DC conversions of the real-number model in Icarus."""

import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "conversion_tb.sv", ROOT / "model" / "spot_sigma_model.sv"]
BIT = re.compile(r"^bit (\d+) ([01])$")
START = re.compile(r"^u0 = (\S+)$")


class ModelRunError(RuntimeError):
    pass


def parameter_flags(params, **values):
    names = {"P": params.p, "G": params.g, "T": params.t, "A": params.a, "B": params.b}
    names.update(values)
    flags = []
    for name, value in names.items():
        if isinstance(value, float):
            value = repr(float(value))
        flags += ["-P", f"conversion_tb.{name}={value}"]
    return flags


def parse_bits(text, cycles):
    """Bits that the conversion bench printed, one a cycle in order."""
    bits = []
    started = ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(("VCD", "conversion_tb.sv")) or "$finish" in line:
            continue
        if START.match(line):
            started = True
        elif (match := BIT.match(line)):
            if not started or int(match.group(1)) != len(bits):
                raise ModelRunError(f"bit out of order: {line}")
            bits.append(int(match.group(2)))
        elif line == "end":
            ended = True
        else:
            raise ModelRunError(f"unparsed line from the model: {line}")
    if not ended or len(bits) != cycles:
        raise ModelRunError(f"the model gave {len(bits)} of {cycles} bits")
    return np.array(bits, dtype=np.int64)


def convert(params, folder, x_first, first_cycles, x_second=0.0, second_cycles=0, u0=0.0,
            x_step=0.0, name="conversion"):
    """Runs the model from state u0 on x_first (rising by x_step a cycle), then x_second."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{name}.vvp"
    flags = parameter_flags(params, U0=float(u0), X_FIRST=float(x_first),
                            X_SECOND=float(x_second), X_STEP=float(x_step),
                            FIRST_CYCLES=int(first_cycles),
                            SECOND_CYCLES=int(second_cycles))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), *flags,
                            *map(str, SOURCES)], capture_output=True, text=True)
    if build.returncode:
        raise ModelRunError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise ModelRunError(f"vvp failed: {run.stderr.strip()}")
    return parse_bits(run.stdout, first_cycles + second_cycles)

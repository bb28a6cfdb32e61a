"""Writes doc/datasheet.rst and its curves from the spec/ folder of one signoff run."""

import argparse
import csv
import re
import sys
import tempfile
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "spot_sigma.limits.toml"
CORNERS = ("typical", "slow_cold", "fast_hot")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")

# what each bench simulates; signoff words every row of a models configuration as schematic
SOURCE = {
    "mean192": "transistors, extracted core, and the model",
    "function": "transistors, extracted core",
    "monitor": "transistors, extracted core",
    "stress": "transistors, extracted core",
    "startup": "schematic",
    "offset": "schematic",
    "ota": "schematic",
    "dvbe": "extracted core",
    "tempsense": "model fed with the extracted core",
    "trim": "model",
    "trim_reference": "model",
    "logic": "RTL in Icarus",
    "logic_reset": "RTL in Icarus",
    "flow": "routed logic",
    "sense_core": "extracted layout",
}


# rows of benches/temperature_mismatch.toml, by temperature in C
MISMATCH_LABELS = {-40.0: "m40", 0.0: "0", 70.0: "70", 125.0: "125"}
SAMPLE_COUNT = re.compile(r"of (\d+) samples")


class DatasheetError(RuntimeError):
    pass


def read_values(spec):
    path = spec / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    rows = defaultdict(list)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} lacks its header")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise DatasheetError(f"unparsed value in {path}: {record}") from error
            rows[record["row"]].append((record["where"], value))
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


def summary(values):
    """Least, typical-corner and greatest figure of one row."""
    numbers = [value for _, value in values]
    typical = [value for where, value in values if where.split(" ")[0].rstrip(",") == "typical"]
    return min(numbers), (typical[0] if len(typical) == 1 else None), max(numbers)


def limit_text(spec_row):
    parts = []
    if "min" in spec_row:
        parts.append(f"≥ {spec_row['min']:g}")
    if "max" in spec_row:
        parts.append(f"≤ {spec_row['max']:g}")
    return ", ".join(parts) or "reported"


def number(value):
    return "" if value is None else f"{value:.4g}"


def figures_of(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def mismatch_table(rows):
    """(temperature, mean, 3 sigma, mean - 3 sigma, mean + 3 sigma) in C, and the sample count."""
    entries, counts = [], set()
    for temp_c, label in MISMATCH_LABELS.items():
        means = rows.get(f"temperature_mismatch_mean_{label}", [])
        spread = rows.get(f"temperature_mismatch_{label}", [])
        if len(means) != 1 or len(spread) != 2:
            raise DatasheetError(f"the mismatch run lacks the mean or the 3 sigma figures at {temp_c:g} C")
        mean = means[0][1]
        low, high = sorted(value for _, value in spread)
        if abs((low + high) / 2 - mean) > 1e-3:
            raise DatasheetError(f"the mean at {temp_c:g} C does not lie midway between mean -/+ 3 sigma")
        for where, _ in means + spread:
            found = SAMPLE_COUNT.search(where)
            if not found:
                raise DatasheetError(f"no sample count in {where!r}")
            counts.add(int(found.group(1)))
        entries.append((temp_c, mean, (high - low) / 2, low, high))
    if len(counts) != 1:
        raise DatasheetError(f"the mismatch rows come from different sample counts: {sorted(counts)}")
    return entries, counts.pop()


def mismatch_worst(entries):
    """The signed bound of mean -/+ 3 sigma with the largest magnitude, and its temperature."""
    if not entries:
        raise DatasheetError("no mismatch figures")
    return max(((value, temp_c) for temp_c, _, _, low, high in entries for value in (low, high)),
               key=lambda pair: abs(pair[0]))


def mismatch_text(spec, run_name):
    if spec is None:
        return ("The temperature error over mismatch (make temperature_mismatch) was not run for this "
                "datasheet.")
    entries, count = mismatch_table(read_values(spec))
    worst, where = mismatch_worst(entries)
    table = rst_table(["Temperature (C)", "Mean (C)", "3σ (C)", "Mean − 3σ (C)", "Mean + 3σ (C)"],
                      [[f"{temp_c:g}", *(f"{value:.3f}" for value in values)] for temp_c, *values in entries])
    return (f"Each of {count} fixed-seed mismatch samples at the typical corner takes its own scale from "
            f"its 27 °C reading, so its error there is zero. The figures come from {run_name} "
            f"(benches/temperature_mismatch.toml): the model fed with the sampled ΔVBE of the extracted "
            f"core, with the model's parameters from block runs of the same sample.\n\n{table}\n\n"
            f"The worst of mean ± 3σ is {worst:+.3f} °C, at {where:g} °C.")


def plot_dvbe(rows, path):
    plt.figure(figsize=(5, 3.2))
    for corner in CORNERS:
        points = sorted((float(where.split("temp=")[1]), value) for where, value in rows.get("dvbe_error", [])
                        if where.startswith(corner + " temp="))
        if not points:
            raise DatasheetError(f"no dvbe_error figures at {corner}")
        plt.plot(*zip(*points), marker="o", label=corner)
    plt.axhline(1.0, color="grey", lw=0.8)
    plt.axhline(-1.0, color="grey", lw=0.8)
    plt.xlabel("temperature (C)")
    plt.ylabel("dVBE error (%)")
    plt.legend(fontsize=8)
    plt.tight_layout()
    plt.savefig(path, dpi=90)
    plt.close()


def plot_temperature(spec, path):
    plt.figure(figsize=(5, 3.2))
    for corner in CORNERS:
        log = spec / "tempsense" / corner / "command.log"
        if not log.is_file():
            raise DatasheetError(f"missing {log}")
        points = []
        for name, value in figures_of(log).items():
            match = re.fullmatch(r"error_c_(m?)([\d.]+)", name)
            if match:
                points.append(((-1 if match.group(1) else 1) * float(match.group(2)), value))
        if not points:
            raise DatasheetError(f"no temperature errors in {log}")
        plt.plot(*zip(*sorted(points)), marker="o", label=corner)
    plt.axhline(2.5, color="grey", lw=0.8)
    plt.axhline(-2.5, color="grey", lw=0.8)
    plt.xlabel("temperature (C)")
    plt.ylabel("temperature error (C)")
    plt.legend(fontsize=8)
    plt.tight_layout()
    plt.savefig(path, dpi=90)
    plt.close()


def plot_loop(spec, path):
    data = spec / "ota" / "typical" / "loop_gain_1.3"
    if not data.is_file():
        raise DatasheetError(f"missing {data}")
    table = np.loadtxt(data, ndmin=2)
    if table.shape[1] != 4:
        raise DatasheetError(f"garbled {data}")
    keep = table[:, 0] >= 100
    frequency, magnitude = table[keep, 0], table[keep, 1]
    phase = np.unwrap(table[keep, 3], period=360)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
    top.semilogx(frequency, 20 * np.log10(magnitude))
    top.axhline(0, color="grey", lw=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.semilogx(frequency, phase)
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_ramps(path, folder):
    from spotsigma import decimate, model_run, trim

    reference = trim.ModelParams(0.9, 0.99, 0.01, 1.01, -0.97)
    capture = trim.run_ramps(reference, folder / "ramps")
    ramp = capture.ramps["rising"]
    result = capture.results["rising"]
    bits = model_run.convert(reference, folder, x_first=ramp.start_v, first_cycles=ramp.length,
                             x_step=ramp.step_v, name="rising")
    window = 512
    density = np.convolve(decimate.signed_bits(bits), np.ones(window) / window, mode="valid")
    volts = ramp.start_v + ramp.step_v * (np.arange(density.size) + window / 2)
    v1, v2 = ramp.volts(result.v1), ramp.volts(result.v2)
    plt.figure(figsize=(5, 3.2))
    plt.plot(volts, density, lw=0.8)
    for name, level in (("v1", v1), ("v0", (v1 + v2) / 2), ("v2", v2)):
        plt.axvline(level, color="grey", lw=0.8, ls="--")
        plt.text(level, 0.8, name, fontsize=8)
    plt.xlabel("ramp input (V)")
    plt.ylabel("mean of 512 bits (FS)")
    plt.tight_layout()
    plt.savefig(path, dpi=90)
    plt.close()


def table_rows(rows, limits):
    lines = []
    for spec_row in limits["spec"]:
        name = spec_row["name"]
        bench = spec_row["figure"].split(".")[0]
        values = rows.get(name)
        if values:
            least, typical, greatest = summary(values)
        else:
            least = typical = greatest = None
        about = spec_row.get("about", name).replace("|", "\\|")
        lines.append([about, limit_text(spec_row), number(least),
                      number(typical), number(greatest), spec_row.get("unit", ""),
                      SOURCE.get(bench, "") if values else "not measured"])
    return lines


def rst_table(header, lines):
    cells = [header] + lines
    widths = [max(len(str(row[column])) for row in cells) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    out += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in lines]
    out.append(rule)
    return "\n".join(out)


def write(spec, runs, run_name, doc, mismatch=None, mismatch_run=None):
    rows = read_values(spec)
    limits = tomllib.loads(LIMITS.read_text())
    plot_dvbe(rows, doc / "dvbe_error.png")
    plot_temperature(runs, doc / "temperature_error.png")
    plot_loop(runs, doc / "ota_loop.png")
    with tempfile.TemporaryDirectory() as folder:
        plot_ramps(doc / "trim_ramps.png", Path(folder))
    corners = [[corner["name"], corner["process"], f"{corner['vdd']:g}",
                f"{corner['params']['vdd_logic']:g}", f"{corner['temp']:g}"]
               for corner in limits["corner"]]
    template = (ROOT / "doc" / "datasheet.rst.in").read_text()
    text = template.format(
        run=run_name,
        corners=rst_table(["Corner", "Process", "avdd (V)", "dvdd (V)", "Temperature (C)"], corners),
        characteristics=rst_table(["Row", "Limit", "Min", "Typical", "Max", "Unit", "From"],
                                  table_rows(rows, limits)),
        mismatch=mismatch_text(mismatch, mismatch_run),
    )
    (doc / "datasheet.rst").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="folder of the run's values.csv")
    parser.add_argument("--runs", type=Path, help="folder of the run's bench folders (default: spec)")
    parser.add_argument("--run", required=True, help="name of the run, as the datasheet cites it")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--mismatch", type=Path, help="folder of the values.csv of make temperature_mismatch")
    parser.add_argument("--mismatch-run", help="name of that run, as the datasheet cites it")
    arguments = parser.parse_args(argv)
    if (arguments.mismatch is None) != (arguments.mismatch_run is None):
        parser.error("--mismatch and --mismatch-run go together")
    try:
        write(arguments.spec, arguments.runs or arguments.spec, arguments.run, arguments.doc,
              arguments.mismatch, arguments.mismatch_run)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()

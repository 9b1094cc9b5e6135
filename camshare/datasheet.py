"""The datasheet's results table and plots, from one signoff run: doc/results.md,
doc/filter_response.png and doc/output_spectrum.png.

    python3 -m camshare.datasheet RUN LABEL [OUT]

RUN is a signoff output folder (build/signoff/camshare after `signoff run`), LABEL names that
run in the files (the commit and how it was run). The results table holds every [[spec]] row
of signoff/camshare.toml and the file it includes, at each corner, from the run's
spec/values.csv; it goes into doc/results.md, with every `name = value` line that each command
bench printed at each corner, and, when OUT is doc, between the results markers of doc/datasheet.md
and README.md. The plots rebuild the model from the model bench's block logs at
tt (27 C, VREFP 1.0 V, VREFN 0.2 V), without mismatch, at the fused code of the run with no seed
(code 4); the transistors' points on the filter response are the figures that the tones,
alias1 and alias15 benches printed in the same run. The files go to OUT (doc by default).
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from camshare import bank, blocks, frames, measure, model

CORNER = "tt"
CORNER_INPUTS = {"temp": 27, "vrefp": 1.0, "vrefn": 0.2}   # as signoff/camshare.limits.toml sets tt
SLOT = frames.SLOT                     # 12.5 ns, one sample
OUTPUT_RATE = 1 / frames.FRAME         # 5 MS/s
REFERENCE = 78.125e3                   # output frequency that the response is set against
OFFSETS = REFERENCE + 156.25e3 * np.arange(16)   # output frequencies of the response's groups
TOP = 80e6
ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "camshare.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")


def ideal_response(frequency):
    """H(f) = (1/24) sum_{m=1..16} exp(-j 2 pi f m T) / (1 - (1/3) exp(-j 2 pi f 16 T))."""
    frequency = np.asarray(frequency, dtype=float)
    z = np.exp(-2j * math.pi * frequency * SLOT)
    fir = sum(z**m for m in range(1, measure.UNITS + 1)) * measure.FIR_WEIGHT
    return fir / (1 - measure.IIR_COEFF * z**measure.UNITS)


def ideal_db(frequency):
    return 20 * np.log10(np.abs(ideal_response(frequency)))


def bench_figure(run, bench_name, name):
    """A figure that a bench printed at tt in the run, as `name = value`."""
    log = Path(run) / "spec" / bench_name / CORNER / "command.log"
    if not log.is_file():
        raise RuntimeError(f"{log}: no such log; RUN must be a signoff output folder with the {bench_name} bench at {CORNER}")
    try:
        return blocks.one(log.read_text(errors="replace"), name)
    except RuntimeError as error:
        raise RuntimeError(f"{log}: {error}") from None


def model_parameters(run):
    folder = Path(run) / "spec" / "model" / CORNER
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise RuntimeError(f"{folder}: no model run at {CORNER} (cells.spice is missing)")
    logs = {}
    for name in blocks.decks("* header\n", str(netlist), 0.75):
        log = folder / f"{name}.log"
        if not log.is_file():
            raise RuntimeError(f"{log}: the model's block log is missing")
        logs[name] = log.read_text(errors="replace")
    return model.Parameters(blocks.parameters(logs, str(netlist)), CORNER_INPUTS)


def model_response(parameters):
    """Input frequencies DC to 80 MHz and the model's held amplitude over its 78.125 kHz one, in dB,
    set to the ideal's level at 78.125 kHz."""
    banks = {name: one.copy() for name, one in parameters.banks.items()}
    converter = model.Converter(parameters, banks, bank.fused_code(), noise=False)
    reference = model.held_amplitude(converter, [REFERENCE], REFERENCE)[0]
    inputs, values = [], []
    for offset in OFFSETS:
        group = sorted({k * OUTPUT_RATE + sign * offset for k in range(17) for sign in (-1, 1)
                        if 0 < k * OUTPUT_RATE + sign * offset <= TOP})
        amplitudes = model.held_amplitude(converter, group, offset)
        inputs += group
        values += list(20 * np.log10(amplitudes / reference) + ideal_db(REFERENCE))
    order = np.argsort(inputs)
    return np.array(inputs)[order], np.array(values)[order]


def output_spectrum(parameters):
    """Codes of the model at the 1.00098 MHz tone at -1 dBFS, with noise, and their spectrum in dBFS."""
    banks = {name: one.copy() for name, one in parameters.banks.items()}
    converter = model.Converter(parameters, banks, bank.fused_code())
    count = model.SNDR_WARM + model.SNDR_OUTPUTS
    rng = np.random.default_rng(1)
    codes = converter.run(model.tone(model.SNDR_TONE, model.AMPLITUDE), count, rng)[model.SNDR_WARM:].astype(float)
    times = model.output_times(count)[model.SNDR_WARM:]
    sndr = measure.sndr_db(times, codes, model.SNDR_TONE)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) / (len(codes) / 2)
    full_scale = 2**measure.BITS / 2      # a full-scale sine's peak in codes
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(np.maximum(spectrum, 1e-12) / full_scale)
    return np.fft.rfftfreq(len(codes), 1 / OUTPUT_RATE), level, sndr


def spec_rows(config=CONFIG):
    """The [[spec]] rows of the configuration and the files it includes, in their order."""
    def read(path):
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
        rows = []
        for name in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
            rows += read(ROOT / name)
        return rows + data.get("spec", [])
    return read(config)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    elif row.get("stretch"):
        return "printed"
    else:
        raise ValueError(f"row {row.get('name')} has no limit")
    return text + " (stretch)" * bool(row.get("stretch"))


def read_values(run):
    """{row: {corner: [(value, where, netlist)]}} from the run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise RuntimeError(f"{path}: no such file; RUN must be a signoff output folder of a whole run")
    found = {}
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        if next(table, None) != ["row", "where", "value", "unit", "netlist"]:
            raise RuntimeError(f"{path}: not the header row, where, value, unit, netlist")
        for number, line in enumerate(table, start=2):
            if len(line) != 5:
                raise RuntimeError(f"{path}, line {number}: {len(line)} fields where 5 were expected")
            row, where, value, _, netlist = line
            corner = next((name for name in CORNERS if re.match(rf"\b{name}\b", where)), None)
            if corner is None:
                raise RuntimeError(f"{path}, line {number}: no corner of {', '.join(CORNERS)} in {where!r}")
            try:
                number_value = float(value)
            except ValueError:
                raise RuntimeError(f"{path}, line {number}: {value!r} is not a number") from None
            found.setdefault(row, {}).setdefault(corner, []).append((number_value, where, netlist))
    return found


def benches(config=CONFIG):
    """The [[bench]] entries of the configuration, by name."""
    return {entry["name"]: entry for entry in tomllib.loads(config.read_text()).get("bench", [])}


def instances(path, seen=None):
    """Subcircuit names that a deck instantiates, itself or through the benches it includes."""
    seen = set() if seen is None else seen
    if path in seen or not path.is_file():
        return set()
    seen.add(path)
    text = re.sub(r"\n\+", " ", path.read_text())
    found = set()
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX":
            found.add(words[-1].lower())
        elif words and words[0].lower() == ".include":
            name = words[1].replace("$ROOT/", "")
            if name.startswith("benches/"):
                found |= instances(ROOT / name, seen)
    return found


def source(row, configured):
    """Where a row's figure comes from: the model, the transistors with the drawn array's
    extraction, the schematics alone, the RTL or the routed controller."""
    bench_name, quantity = row["figure"].split(".", 1)
    entry = configured.get(bench_name)
    if entry is None:
        raise ValueError(f"row {row['name']}: no [[bench]] {bench_name}")
    if bench_name == "model":
        return "model"
    if bench_name == "logic":
        return "RTL in Icarus"
    if bench_name == "flow":
        return "routed controller"
    if "cell" in entry:
        drawn = "cdac_array" in entry["cell"]
    else:
        drawn = bool({"cdac_array", "camshare_analog"} & instances(ROOT / entry["deck"]))
    where = "array extracted" if drawn else "schematic"
    return f"model and {where}" if quantity.startswith("model_") else where


def printed(run):
    """{bench: {folder: {name: value}}} of every `name = value` line in the command benches' logs."""
    found = {}
    for log in sorted(Path(run).glob("spec/*/*/command.log")):
        bench_name, folder = log.parent.parent.name, log.parent.name
        values = {name: float(value) for name, value in
                  re.findall(rf"^([a-z][a-z0-9_]*) = ({blocks.NUMBER})\s*$", log.read_text(errors="replace"), re.MULTILINE)}
        if values:
            found.setdefault(bench_name, {})[folder] = values
    if not found:
        raise RuntimeError(f"{run}: no command bench printed a figure")
    return found


def rows_table(run, label):
    """The specification's and the project's rows at each corner, as a markdown table."""
    values = read_values(run)
    configured = benches()
    lines = [f"Generated by camshare/datasheet.py from {label}. Each figure is the worst of the",
             "corner's runs; where a corner has several runs (mismatch seeds), each is given. A dash is",
             "a corner that the row does not hold: power, convert_tt and sndr_tt are stated at tt, and",
             "the logic and flow benches run once (the flow at the kit's slow and fast cell corners).", "",
             "| Row | Limit | tt | ss_cold | ff_hot | Source |", "|---|---|---|---|---|---|"]
    for row in spec_rows():
        name = row["name"]
        held = row.get("corners", CORNERS)
        once = "no_corners" in configured.get(row["figure"].split(".")[0], {})
        cells = []
        for corner in CORNERS:
            entries = values.get(name, {}).get(corner, [])
            if entries:
                cells.append(", ".join(f"{value:.4g}" for value, _, _ in entries))
            elif corner not in held or once:
                cells.append("-")
            else:
                cells.append("no value")
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {source(row, configured)} |")
    return lines


def printed_table(run):
    lines = []
    for bench_name, folders in printed(run).items():
        order = sorted(folders, key=lambda folder: (next((index for index, name in enumerate(CORNERS) if folder.startswith(name)), 9), folder))
        lines += [f"### {bench_name}", "", "| Figure | " + " | ".join(order) + " |", "|---" * (len(order) + 1) + "|"]
        names = list(dict.fromkeys(name for folder in order for name in folders[folder]))
        for name in names:
            lines.append(f"| {name} | " + " | ".join(f"{folders[folder][name]:.6g}" if name in folders[folder] else ""
                                                       for folder in order) + " |")
        lines.append("")
    return lines


def results_file(run, table):
    rows = spec_rows()
    lines = ["# Results", "", *table, "",
             "Source: array extracted is the drawn capacitor array's extraction with the other blocks'",
             "schematics; schematic is the blocks' schematics alone; model is the model on that corner's",
             "block runs. What each row measures:", ""]
    lines += [f"- {row['name']}: {row.get('about', '')}" for row in rows]
    lines += ["", "## Printed by the command benches", "",
              "Every `name = value` line of each command bench's log, by run folder.", "", *printed_table(run)]
    return "\n".join(lines)


START = "<!-- results table: generated by camshare/datasheet.py -->"
END = "<!-- end of results table -->"


def splice(path, table):
    """Put the table between the file's two markers."""
    text = path.read_text()
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise RuntimeError(f"{path}: needs one '{START}' line and one '{END}' line after it")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    path.write_text(head + START + "\n" + "\n".join(table) + "\n" + END + tail)


def main(argv):
    if len(argv) not in (2, 3):
        raise ValueError("usage: python3 -m camshare.datasheet RUN LABEL [OUT]")
    run, label = Path(argv[0]), argv[1]
    out = Path(argv[2]) if len(argv) == 3 else ROOT / "doc"
    if not run.is_dir():
        raise RuntimeError(f"{run}: no such folder")
    table = rows_table(run, label)
    (out / "results.md").write_text(results_file(run, table) + "\n")
    if out.resolve() == (ROOT / "doc").resolve():
        for document in (ROOT / "doc" / "datasheet.md", ROOT / "README.md"):
            splice(document, table)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    parameters = model_parameters(run)
    points = [("reject", 5.3125e6, ideal_db(312.5e3) - bench_figure(run, "tones", "reject_db")),
              ("alias1", 5.078125e6, ideal_db(REFERENCE) - bench_figure(run, "alias1", "alias1_db")),
              ("alias15", 75.078125e6, ideal_db(REFERENCE) - bench_figure(run, "alias15", "alias15_db"))]
    inputs, values = model_response(parameters)
    dense = np.linspace(1e3, TOP, 16001)

    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.plot(dense / 1e6, ideal_db(dense), color="0.6", linewidth=1, label="ideal equation")
    axes.plot(inputs / 1e6, values, ".", markersize=2.5, color="tab:blue", label="model, no mismatch")
    for name, frequency, value in points:
        axes.plot(frequency / 1e6, value, "o", markersize=6, markerfacecolor="none", color="tab:red")
        axes.annotate(name, (frequency / 1e6, value), textcoords="offset points", xytext=(5, -12), fontsize=8)
    axes.plot([], [], "o", markerfacecolor="none", color="tab:red", label="transistors, extracted array")
    axes.set_xlim(0, TOP / 1e6)
    axes.set_ylim(-70, 5)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("response (dB)")
    axes.set_title(f"camshare filter response at {CORNER}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "filter_response.png")
    plt.close(figure)

    frequencies, level, sndr = output_spectrum(parameters)
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.plot(frequencies / 1e6, level, linewidth=0.8, color="tab:blue")
    axes.set_xlim(0, OUTPUT_RATE / 2e6)
    axes.set_ylim(-110, 5)
    axes.set_xlabel("output frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"model at {CORNER}, no mismatch, with noise: 1.00098 MHz at -1 dBFS, "
                   f"1024 outputs, SNDR {sndr:.2f} dB", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "output_spectrum.png")
    plt.close(figure)

    for name, frequency, value in points:
        print(f"transistors {name}: {value:.2f} dB at {frequency / 1e6:.6g} MHz (ideal {float(ideal_db(frequency)):.2f} dB)")
    print(f"model spectrum: SNDR {sndr:.2f} dB")
    print(f"lsb_section_weight = {parameters.lsb_weight('a'):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RuntimeError, ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)

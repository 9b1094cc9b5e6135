"""The bank bench: both banks held at the same forced code near +-90 % of full scale.

With FORCE the DAC jumps to FCODE at F5 and holds, so the comparator-node
voltage just before R10 is the residue of the input against the threshold
that FCODE sets. The same input and code on both banks leave only their
difference. Frame 0 samples into A; A converts in frames 1 and 3 and B in
frames 2 and 4, and we read A in frame 3 and B in frame 4, three and four
shares after the history was preset.
"""

import os
from pathlib import Path

from camshare import blocks, deck, frames, measure, wave

LEVEL = 0.9 * measure.FULL_SCALE / 2           # differential input, 90 % of full scale
FCODES = {"plus": 120, "minus": 6}            # thresholds 121 and 7, near +-0.9 FS
MID_TRIM = 8
READS = {"a": 3, "b": 4}
STOP = frames.falling(READS["b"], 11)          # B's residue is read just before R10
SAVES = ["v(xana.cmp_p)", "v(xana.cmp_n)"]
NODE_READ = 0.1e-9                             # before F5 and before R10
TRIM_FILE = Path(__file__).resolve().parent.parent / "design/trim_codes.txt"


def trim_code(seed, path=TRIM_FILE):
    """The fused code for a seed ('nominal' where the run draws no mismatch)."""
    codes = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2 or not fields[1].isdigit() or not 0 <= int(fields[1]) <= 15:
            raise ValueError(f"{path}:{number}: expected 'seed code' with a code from 0 to 15")
        if fields[0] in codes:
            raise ValueError(f"{path}:{number}: seed {fields[0]} is listed twice")
        codes[fields[0]] = int(fields[1])
    key = seed or "nominal"
    if key not in codes:
        raise ValueError(f"{path}: no trim code for seed {key}")
    return codes[key]


def fused_code():
    """The fused code of the run's seed, as every whole-circuit bench holds the trim pins."""
    return trim_code(os.environ.get("SIGNOFF_SEED", ""))


def node_before(record, times):
    """Differential comparator node NODE_READ before each of the given edges."""
    return tuple(wave.value_at(record, "v(xana.cmp_p)", at - NODE_READ)
                 - wave.value_at(record, "v(xana.cmp_n)", at - NODE_READ) for at in times)


def node_pair(record, frame):
    """Differential comparator node of a frame's conversion with every group at VCM (before F5)
    and with the DAC at its last code before the final strobe (before R10)."""
    return node_before(record, (frames.falling(frame, 5), frames.rising(frame, 10)))


def residues(record, fcode):
    """Residue in LSB of each bank, each scaled by its own measured LSB step."""
    threshold = measure.force_threshold(fcode)
    result = {}
    for bank, frame in READS.items():
        if frames.converting_bank(frame) != bank:
            raise RuntimeError(f"frame {frame} is not a conversion of bank {bank.upper()}")
        mid, forced = node_pair(record, frame)
        result[bank], _ = measure.residue_lsb(mid, forced, threshold)
    return result


def differences(readings):
    """A - B at each level of the readings {level: {'a': r, 'b': r}}."""
    return {level: reading["a"] - reading["b"] for level, reading in readings.items()}


def worst(values):
    """The bank figure, largest |A - B| over the levels."""
    return abs(measure.largest_magnitude(list(values)))


def bank_difference(readings):
    """Largest |A - B| over the readings."""
    return worst(differences(readings).values())


def decks(header, netlist, trim, ratio, common):
    result = {}
    for level, fcode in FCODES.items():
        differential = LEVEL if level == "plus" else -LEVEL
        text = deck.whole_circuit(
            f"camshare bank, {level} 90 %, trim {trim}", header, netlist,
            {"force": 1, "fcode": fcode, "trim": trim},
            [f"vsrcp srcp 0 {{vcm + {differential / 2:.6f}}}", f"vsrcn srcn 0 {{vcm - {differential / 2:.6f}}}"],
            STOP, SAVES, f"{level}_{trim}.txt", common, ratio * differential)
        result[f"{level}_{trim}"] = (text, f"{level}_{trim}.txt")
    return result


def run(folder, runs):
    """Run decks of one or more trim codes side by side and read
    {trim: {level: {'a': r, 'b': r}}}, residues in LSB."""
    deck.run_all(folder, runs)
    readings = {}
    for key, (_, output) in runs.items():
        level, trim = key.split("_")
        readings.setdefault(int(trim), {})[level] = residues(wave.read_wrdata(Path(folder) / output, SAVES),
                                                              FCODES[level])
    return readings


def describe(trim, readings):
    return [f"trim {trim} {level}: residue A {reading['a']:.4f}, B {reading['b']:.4f} LSB"
            for level, reading in readings.items()]


def main():
    folder, header, netlist, ratio, common = blocks.signoff_circuit()
    fused = fused_code()
    runs = {}
    for trim in sorted({MID_TRIM, fused}):
        runs.update(decks(header, netlist, trim, ratio, common))
    readings = run(folder, runs)
    for trim in sorted(readings):
        print("\n".join(describe(trim, readings[trim])))
    figures = {"untrimmed_lsb": bank_difference(readings[MID_TRIM]),
               "trimmed_lsb": bank_difference(readings[fused])}
    print(f"trim_code = {fused}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    deck.command(main, "bank")

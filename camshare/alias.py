"""The alias benches: a -1 dBFS tone at k x 5 MHz + 78.125 kHz through the whole converter.

The specification's alias row asks at least 30 dB for tones within 78 kHz of each alias of
the 5 MS/s output below 80 MHz, and the model bench judges it over mismatch. On the circuit
two of them are run. At k = 15 each unit samples the tone near its full slew, and the
bottom-plate VCM switches carry the largest sampling currents (design review, finding 14);
the ideal filter rejects 75.078125 MHz by 35.9 dB. At k = 1 the ideal notch is deepest
(36.2 dB at 5.078125 MHz), so charge left on the line from one frame to the next, a 17th tap,
shows there first (design review, finding 18).

Run as `python3 -m camshare.alias K`. The tone lands at 78.125 kHz, which turns only 5.6 degrees a frame, so the bench runs it
twice, at cosine and at sine phase, and takes the magnitude of the held value frame by frame.
Frame 0 samples, frames 1 and 2 warm the history up, and frames 3 and 4 (banks A and B) are
read; the figure is the worse of the two.

The reference is the ideal filter's held magnitude for a 78.125 kHz tone of the same amplitude
over the same frames, so that the history's warm-up is alike in both, times the circuit's own
gain at the held node. The line's capacitance c takes its share of every sample, so the held
node carries 16 (Cu + c_u) / (16 (Cu + c_u) + c) of the ideal value, about 0.63, although the
codes do not see it. A third run at a DC level of the tone's amplitude, with the history
preset near its steady state, reads that gain per bank.
"""

import math
import sys

import numpy as np

from camshare import bank, blocks, deck, frames, measure, tones, wave

PASSBAND = 78.125e3
READ = (3, 4)                     # measured frames
STOP = frames.falling(READ[-1], 4) + frames.SLOT
PHASES = {"cos": 0.0, "sin": -math.pi / 2}
DC_READ = (1, 2)                  # frames of the DC run, banks A and B
DC_STOP = frames.falling(DC_READ[-1], 4) + frames.SLOT
SAVES = ["v(xana.line_a_p)", "v(xana.line_a_n)", "v(xana.line_b_p)", "v(xana.line_b_n)"]


def ideal_held(frequency):
    """Ideal held magnitude at each read frame, from the cosine and sine runs."""
    count = READ[-1] + 1
    parts = [measure.ideal_filter(tones.input_samples(frequency, phase, count)) for phase in PHASES.values()]
    return np.array([math.hypot(parts[0][frame], parts[1][frame]) for frame in READ])


def held_values(record, read=READ):
    """Held differential voltage of the converting bank before F4 of each read frame."""
    return np.array([tones.held_value(record, frame) for frame in read])


def dc_sources():
    half = tones.AMPLITUDE / 2
    return [f"vsrcp srcp 0 {{vcm + {half:.6f}}}", f"vsrcn srcn 0 {{vcm - {half:.6f}}}"]


def held_gain(held, preset):
    """Steady-state gain at the held node of banks A and B from the DC run's frames 1 and 2.

    held holds the two frames' held values over the DC level. Frame 1 starts from the history
    preset at preset, and y(n) = g (1 - a) + a y(n - 1) at steady gain g, so
    g = (y(n) - a y(n - 1)) / (1 - a). The ideal a = 1/3 is taken, because a differs from it
    by 0.01 at most (iir row) and the preset from g by about 0.01, which leaves 1e-4.
    """
    first, second = (float(value) for value in held)
    if not (0.3 < first < 1.2 and 0.3 < second < 1.2):
        raise RuntimeError(f"the DC run holds {first:.4f} and {second:.4f} of its level, "
                           "which no working bank gives")
    coeff = measure.IIR_COEFF
    return np.array([(first - coeff * preset) / (1 - coeff), (second - coeff * first) / (1 - coeff)])


def alias_frequency(k):
    """The upper edge of alias k, k x 5 MHz + 78.125 kHz, for k from 1 to 15."""
    if isinstance(k, bool) or not isinstance(k, int) or not 1 <= k <= 15:
        raise ValueError(f"alias index must be a whole number from 1 to 15, not {k!r}")
    return k * 5e6 + PASSBAND


def figures(held, k, ratio):
    """Figures of alias k from the held values {'cos': [...], 'sin': [...]} of the read frames
    and the DC run's {'dc': [...]} of its frames, over its level, whose history was preset at
    the held ratio."""
    magnitude = np.hypot(held["cos"], held["sin"])
    if not np.all(magnitude > 0):
        raise RuntimeError("the held alias is exactly zero, which no circuit gives: check the record")
    gain = held_gain(held["dc"], ratio)
    reference = ideal_held(PASSBAND)
    ideal = ideal_held(alias_frequency(k))
    return {f"alias{k}_db": float(np.min(20 * np.log10(gain * reference / magnitude))),
            f"ideal_alias{k}_db": float(np.min(20 * np.log10(reference / ideal))),
            f"alias{k}_held_mv": float(1e3 * np.max(magnitude)),
            "held_gain_a": float(gain[0]), "held_gain_b": float(gain[1])}


def index_argument(arguments):
    if len(arguments) != 1 or not arguments[0].isdigit():
        raise ValueError(f"usage: python3 -m camshare.alias K, with K from 1 to 15 (got {arguments})")
    k = int(arguments[0])
    alias_frequency(k)
    return k


def main():
    k = index_argument(sys.argv[1:])
    frequency = alias_frequency(k)
    folder, header, netlist, ratio, common = blocks.signoff_circuit()
    decks = {}
    for name, phase in PHASES.items():
        text = deck.whole_circuit(f"camshare alias k = {k}, {name}", header, netlist,
                                  {"force": 0, "fcode": 64, "trim": bank.fused_code()},
                                  tones.sources(frequency, phase), STOP, SAVES, f"{name}.txt", common)
        decks[name] = (text, f"{name}.txt")
    decks["dc"] = (deck.whole_circuit(f"camshare alias k = {k}, DC level", header, netlist,
                                      {"force": 0, "fcode": 64, "trim": bank.fused_code()},
                                      dc_sources(), DC_STOP, SAVES, "dc.txt", common,
                                      ratio * tones.AMPLITUDE), "dc.txt")
    deck.run_all(folder, decks)
    held = {name: held_values(wave.read_wrdata(folder / f"{name}.txt", SAVES)) for name in PHASES}
    held["dc"] = held_values(wave.read_wrdata(folder / "dc.txt", SAVES), DC_READ) / tones.AMPLITUDE
    for name in held:
        print(f"{name} held mV: {' '.join(f'{1e3 * value:.4f}' for value in held[name])}")
    for name, value in figures(held, k, ratio).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    deck.command(main, "alias")

"""The dynamic bench: bank gain difference and SNDR on a coherent 0.9375 MHz tone.

The row's figure is each bank's gain as the codes see it. The held value on a bank line is
not that gain: the conversion divides the line's own capacitance back out (the comparator node
moves by held x (units + line) / total, the DAC by group / total), so two banks whose lines
differ hold different voltages for the same code. Each output is therefore referred to the code
by its bank's own LSB step at the comparator node, as the bank bench does for a forced code:
the node with every group at VCM (before F5) and the node before the last strobe (R10), where
the DAC stands at the output's own code with b0 undecided, span threshold - 64 steps. The
step is fitted over the bank's 8 outputs, and each output's value is its mid-code node voltage
over that step. The held-value gains are printed beside it.

The DAC's step is not the same at every code (about 2 % from code to code on the extracted
array), so a gain fitted to 8 codes carries their pattern, and in a 16-output record the
seventh harmonic lands where the bank image does. Two banks fitted on different phases of the
tone then read a difference that neither bank has: at tt, with decks reading outputs 0 to 15,
bank B read 1.16 % above bank A, and with each bank on the other's phases -0.03 %. So decks 2
and 3 start one output later (outputs 9 to 16, where output 16 is output 0 three cycles on), and
each bank converts the same magnitudes of the tone, half of its outputs on each phase set.
"""

import cmath
import math

import numpy as np

from camshare import bank, deck, frames, measure, tones, wave

TONE = 15e6 / 16                  # 0.9375 MHz, 3 cycles in 16 outputs
OUTPUTS = 16
DECKS = 4
READ = (2, 3, 4, 5)               # measured frames of every deck
FIRST_OUTPUT = (0, 4, 9, 13)      # record output that each deck reads first, at frame READ[0]
# The outputs fall on a 22.5 degree grid of the tone's phase. A quarter step off it makes them
# different values (15 of them, output 16 being output 0 again). Half a step would pair them up
# and flatter the ideal SNDR by 5 dB.
OUTPUT_PHASE = math.pi / 32
STOP = frames.falling(READ[-1], 12)
SAVES = (["v(xana.line_a_p)", "v(xana.line_a_n)", "v(xana.line_b_p)", "v(xana.line_b_n)",
          "v(xana.cmp_p)", "v(xana.cmp_n)", "v(dvalid)", "v(dbank)", "v(vdd)"] + tones.BITS)


def held_phasor(frequency, frame):
    """Steady-state held value converted in a frame, for a unit cosine input of phase 0."""
    omega = 2 * math.pi * frequency
    taps = sum(cmath.exp(1j * omega * t) for t in frames.sample_times(frame - 1)) * measure.FIR_WEIGHT
    return taps / (1 - measure.IIR_COEFF * cmath.exp(-1j * omega * frames.FRAME))


def steady_held(phase, frame):
    """Ideal steady-state held value of the tone converted in a frame."""
    return tones.AMPLITUDE * (cmath.exp(1j * phase) * held_phasor(TONE, frame)).real


def start_phase(index):
    """Input phase of a deck, so that deck q reads outputs FIRST_OUTPUT[q] onwards of the record.

    Deck q runs the tone FIRST_OUTPUT[q] frames further on than deck 0, and the
    record's output 0 is frame READ[0] of deck 0, at OUTPUT_PHASE.
    """
    first = OUTPUT_PHASE - cmath.phase(held_phasor(TONE, READ[0]))
    return first + 2 * math.pi * TONE * FIRST_OUTPUT[index] * frames.FRAME


def output_indices():
    """Record index of each output, in deck order."""
    return [FIRST_OUTPUT[deck_index] + position for deck_index in range(DECKS) for position in range(len(READ))]


def output_times():
    """Time of each output of the record, one frame an index."""
    return np.array(output_indices()) * frames.FRAME


def output_banks():
    return [frames.converting_bank(READ[index % len(READ)]) for index in range(OUTPUTS)]


def ideal_held():
    """The ideal filter's held values for the 16 outputs, from each deck's preset history."""
    held = []
    for index in range(DECKS):
        phase = start_phase(index)
        samples = tones.input_samples(TONE, phase, READ[-1])
        held += list(measure.ideal_filter(samples, steady_held(phase, 0))[READ[0] - 1:])
    return np.array(held)


def read_outputs(record):
    """Held value before F4, the comparator node at mid code (before F5) and before the last
    strobe (R10), and the code at R11, of each read frame of one deck."""
    held, nodes, codes = [], [], []
    for frame in READ:
        held.append(tones.held_value(record, frame))
        nodes.append(bank.node_pair(record, frame))
        codes.append(tones.read_code(record, frames.rising(frame, 11), frames.converting_bank(frame), frame))
    return held, nodes, codes


def join(records):
    """Held values, comparator-node pairs and codes of the 16 outputs, in deck order."""
    if len(records) != DECKS:
        raise RuntimeError(f"{len(records)} records where {DECKS} decks were run")
    held, nodes, codes = [], [], []
    for record in records:
        deck_held, deck_nodes, deck_codes = read_outputs(record)
        held += deck_held
        nodes += deck_nodes
        codes += deck_codes
    return np.array(held), np.array(nodes), np.array(codes)


def code_referred(nodes, codes):
    """Each output's value as its code sees it, in volts of the ideal held node (LSB x 12.5 mV).

    nodes holds (mid-code node, node before the last strobe) of each output. Each bank's LSB
    step at the node is the least-squares fit of mid - last = step x (threshold - 64) over its
    outputs, where threshold = (code & ~1) + 1 is the boundary that the last strobe decides.
    """
    nodes = np.asarray(nodes, dtype=float)
    codes = np.asarray(codes)
    if nodes.shape != (OUTPUTS, 2) or codes.shape != (OUTPUTS,):
        raise ValueError(f"expected {OUTPUTS} node pairs and {OUTPUTS} codes")
    if not np.all(np.isfinite(nodes)):
        raise ValueError("a comparator-node reading is not a finite number")
    banks = np.array(output_banks())
    values = np.empty(OUTPUTS)
    steps = {}
    for name in "ab":
        chosen = banks == name
        span = np.array([measure.force_threshold(int(code)) - measure.MID_CODE for code in codes[chosen]])
        moved = nodes[chosen, 0] - nodes[chosen, 1]
        step = float(np.dot(moved, span) / np.dot(span, span))
        if not step > 0:
            raise RuntimeError(f"bank {name.upper()}: the DAC moves the node the wrong way (step {step:g} V)")
        steps[name] = step
        values[chosen] = nodes[chosen, 0] / step * measure.LSB
    return values, steps


def bank_gains(held, ideal):
    """Gain and phase (rad) of each bank against the ideal held values.

    Each bank's 8 outputs are a coherent record of their own, and the bank's
    gain is its fitted amplitude over that of the ideal on the same outputs.
    Fit all 8 at once. On the 4 outputs of one frame the third harmonic folds
    onto the tone, and at tt it moved bank A's gain by 0.5 % between frames 3 and 5.
    """
    held = np.asarray(held, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if held.shape != (OUTPUTS,) or ideal.shape != (OUTPUTS,):
        raise ValueError(f"expected {OUTPUTS} held values and {OUTPUTS} ideal ones")
    times = output_times()
    banks = np.array(output_banks())
    result = {}
    for name in "ab":
        chosen = banks == name
        amplitude, phase, _ = measure.sine_fit(times[chosen], held[chosen], TONE)
        reference, reference_phase, _ = measure.sine_fit(times[chosen], ideal[chosen], TONE)
        if not amplitude > 0:
            raise RuntimeError(f"bank {name.upper()} holds no tone: check the record")
        result[name] = (amplitude / reference,
                        math.remainder(phase - reference_phase, 2 * math.pi))
    return result


def bank_figures(held, ideal):
    gains = bank_gains(held, ideal)
    (gain_a, phase_a), (gain_b, phase_b) = gains["a"], gains["b"]
    difference = 100 * (gain_b / gain_a - 1)
    if gain_a == gain_b:
        raise RuntimeError("the banks' gains agree to the last digit, which no circuit gives")
    return {"bank_gain_a": gain_a,
            "bank_gain_b": gain_b,
            "bank_phase_a_deg": math.degrees(phase_a),
            "bank_phase_b_deg": math.degrees(phase_b),
            "bank_gain_diff_pct": difference,
            "bank_gain_diff_abs_pct": abs(difference),
            "image_dbc": 20 * math.log10(abs(gain_b - gain_a) / (gain_a + gain_b))}


def held_figures(held, ideal):
    """The same fit on the held values of the lines, printed beside the row's figure."""
    return {f"held_{name[5:]}": value for name, value in bank_figures(held, ideal).items()
            if name in ("bank_gain_a", "bank_gain_b", "bank_gain_diff_pct")}


def code_figures(codes, ideal):
    """SNDR of the codes and of the ideal quantizer on the ideal held values."""
    times = output_times()
    tones.both_signs(np.asarray(codes), "dynamic")
    return {"sndr_db": measure.sndr_db(times, codes, TONE),
            "ideal_sndr_db": measure.sndr_db(times, measure.ideal_codes(ideal), TONE)}


def main():
    folder, header, netlist, common = deck.signoff_inputs()
    decks = {}
    for index in range(DECKS):
        phase = start_phase(index)
        # The history starts at the steady state that the circuit's held ratio gives, so the
        # warm-up left in frame 2 is that ratio's error divided by 9.
        text = deck.whole_circuit(f"camshare dynamic, outputs {4 * index} to {4 * index + 3}",
                                  header, netlist, {"force": 0, "fcode": 64, "trim": bank.fused_code()},
                                  tones.sources(TONE, phase), STOP, SAVES, f"part{index}.txt", common,
                                  bank.HELD_RATIO * steady_held(phase, 0))
        decks[f"part{index}"] = (text, f"part{index}.txt")
    deck.run_all(folder, decks)
    records = [wave.read_wrdata(folder / output, SAVES) for _, output in decks.values()]
    held, nodes, codes = join(records)
    ideal = ideal_held()
    referred, steps = code_referred(nodes, codes)
    print(f"held mV: {' '.join(f'{1e3 * value:.3f}' for value in held)}")
    print(f"ideal held mV: {' '.join(f'{1e3 * value:.3f}' for value in ideal)}")
    print(f"codes: {' '.join(str(code) for code in codes)}")
    print(f"ideal codes: {' '.join(str(code) for code in measure.ideal_codes(ideal))}")
    print(f"code-referred mV: {' '.join(f'{1e3 * value:.3f}' for value in referred)}")
    print(f"LSB step at the comparator node: A {1e3 * steps['a']:.4f} mV, B {1e3 * steps['b']:.4f} mV")
    result = bank_figures(referred, ideal)
    result.update(held_figures(held, ideal))
    result.update(code_figures(codes, ideal))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    deck.command(main, "dynamic")

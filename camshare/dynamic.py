"""The dynamic bench: bank gain difference and SNDR on a coherent 0.9375 MHz tone.

The row's figure is each bank's gain as its codes see it. The held value on a bank line is
not that gain: the conversion divides the line's own capacitance back out (the comparator node
moves by held x (units + line) / total, the DAC by group / total), so two banks whose lines
differ hold different voltages for the same code. Nor are the bank's 8 codes themselves a good
fit: its DAC's groups do not weigh exactly 32, 16, 8, 4, 2 and 1 LSB, and on 8 outputs a
coherent record folds the transfer's 7th and 9th harmonics onto the tone, so a fit to the codes
(or to node values referred to a step fitted over the same codes) reads whichever phases of
that pattern the bank happened to convert.

So each conversion is read at the comparator node before F5 (every group at VCM, the held
charge over the node's capacitance) and before each strobe from R5 to R10, which gives the
node step of each of the six DAC decisions. Each bank's held charge at the node is fitted as a
sine over its 8 outputs, and converted over a whole cycle of the tone by a SAR with the bank's
own mean steps; the fundamental of its values before rounding over the ideal filter's
amplitude is the bank's gain. The same steps must rebuild the record's own codes to within
one, or the bench stops. The held-value gains and the step-fit figure are printed beside it.
On the circuit of 5e45ce1 the rebuilt SAR read +0.50 % at tt with these decks and +0.65 %
with decks on outputs 0 to 15, where the step fit read +0.49 % and +1.17 %.

The decks: a gain fitted to 8 codes carries the DAC's code-to-code pattern, and in a 16-output
record the seventh harmonic lands where the bank image does. So decks 2 and 3 start one output
later (outputs 9 to 16, where output 16 is output 0 three cycles on), and each bank converts the
same magnitudes of the tone, half of its outputs on each phase set, which keeps the SNDR and
the printed fits comparable between the banks.

The model's block decks run beside the whole-circuit ones, and the model, without noise or
mismatch, converts the same tone from the same starting histories. model_held_gap_lsb holds its
held charge at the node against the transistors', each in LSB of its own bank's steps.
"""

import cmath
import math
from pathlib import Path

import numpy as np

from camshare import bank, blocks, deck, frames, measure, model, tones, wave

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
# DAC decisions read from the node: groups of 8, 4 and 2 bank units, then the LSB section's 4, 2, 1
DECISION_LSB = (32, 16, 8, 4, 2, 1)
TRANSFER_POINTS = 4096            # phases of the whole cycle that each bank's SAR converts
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


def conversion_nodes(record, frame):
    """Differential comparator node of a frame's conversion before F5, with every group at VCM,
    and before each strobe from R5 to R10, after each of the six DAC decisions."""
    return bank.node_before(record, [frames.falling(frame, 5)]
                            + [frames.rising(frame, slot) for slot in range(5, 11)])


def read_outputs(record):
    """Held value before F4, the comparator node through the conversion (conversion_nodes),
    and the code at R11, of each read frame of one deck."""
    held, nodes, codes = [], [], []
    for frame in READ:
        held.append(tones.held_value(record, frame))
        nodes.append(conversion_nodes(record, frame))
        codes.append(tones.read_code(record, frames.rising(frame, 11), frames.converting_bank(frame), frame))
    return held, nodes, codes


def join(records):
    """Held values, comparator-node readings and codes of the 16 outputs, in deck order."""
    if len(records) != DECKS:
        raise RuntimeError(f"{len(records)} records where {DECKS} decks were run")
    held, nodes, codes = [], [], []
    for record in records:
        deck_held, deck_nodes, deck_codes = read_outputs(record)
        held += deck_held
        nodes += deck_nodes
        codes += deck_codes
    return np.array(held), np.array(nodes), np.array(codes)


def checked_nodes(nodes, codes):
    nodes = np.asarray(nodes, dtype=float)
    codes = np.asarray(codes)
    readings = len(DECISION_LSB) + 1
    if nodes.shape != (OUTPUTS, readings) or codes.shape != (OUTPUTS,):
        raise ValueError(f"expected {readings} comparator-node readings and a code for each of {OUTPUTS} outputs")
    if not np.all(np.isfinite(nodes)):
        raise ValueError("a comparator-node reading is not a finite number")
    return nodes, codes


def code_referred(nodes, codes):
    """Each output's value referred to the code by a step fitted over its bank's codes, in volts
    of the ideal held node (LSB x 12.5 mV); printed beside the row, which does not use it.

    Each bank's LSB step at the node is the least-squares fit of mid - last = step x
    (threshold - 64) over its outputs, where mid is the node before F5, last the node before the
    last strobe, and threshold = (code & ~1) + 1 the boundary that the last strobe decides.
    """
    nodes, codes = checked_nodes(nodes, codes)
    nodes = nodes[:, [0, -1]]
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


def decision_steps(nodes, codes):
    """Each bank's mean node step (V) of each DAC decision, from the readings of its outputs.

    Every decision moves the node towards the threshold, down after a 1 and up after a 0, and
    each step's sign must agree with the bit that the record's code holds.
    """
    nodes, codes = checked_nodes(nodes, codes)
    banks = np.array(output_banks())
    steps = {}
    for name in "ab":
        chosen = banks == name
        moves = np.diff(nodes[chosen], axis=1)
        bits = np.array([[(int(code) >> (6 - position)) & 1 for position in range(len(DECISION_LSB))]
                         for code in codes[chosen]])
        expected = np.where(bits == 1, -1.0, 1.0)
        if np.any(np.sign(moves) != expected):
            raise RuntimeError(f"bank {name.upper()}: a DAC step moves the node against the code's bit")
        steps[name] = np.abs(moves).mean(axis=0)
    return steps


def sar(node, steps):
    """Codes that a SAR with these node steps per decision gives for comparator-node values
    (b6 from the node's sign, then each step taken down after a 1 and up after a 0), and the
    node left before the last strobe."""
    node = np.array(node, dtype=float)
    high = node > 0
    codes = np.where(high, measure.MID_CODE, 0)
    for index, step in enumerate(steps):
        node = node - np.where(high, step, -step)
        high = node > 0
        codes = codes + np.where(high, 2 ** (len(steps) - 1 - index), 0)
    return codes.astype(int), node


def sar_values(node, steps):
    """The SAR's value before rounding: the threshold that its last strobe decides,
    (code & ~1) + 1, plus the node left there over the last step. It keeps the DAC's own
    pattern and leaves out the rounding, whose fundamental on a sine moves by a fifth of a
    small gain difference, up or down, with the amplitude's place on the code grid."""
    codes, left = sar(node, steps)
    return (codes & ~1) + 1 + left / steps[-1]


def transfer_gains(nodes, codes, ideal):
    """Gain and phase (rad) of each bank as its codes see it, against the ideal held values.

    The bank's held charge at the node (the reading before F5) is fitted as a sine over its 8
    outputs, and a SAR with the bank's own steps converts that sine over a whole cycle; the
    fundamental of its values before rounding (sar_values) over the ideal's fitted amplitude
    is the gain. The steps must give the record's codes back within one code, the most that a
    decision on a node within the steps' spread of its threshold can change.
    """
    nodes, codes = checked_nodes(nodes, codes)
    ideal = np.asarray(ideal, dtype=float)
    if ideal.shape != (OUTPUTS,):
        raise ValueError(f"expected {OUTPUTS} ideal held values")
    steps = decision_steps(nodes, codes)
    times = output_times()
    banks = np.array(output_banks())
    theta = 2 * math.pi * np.arange(TRANSFER_POINTS) / TRANSFER_POINTS
    result = {}
    for name in "ab":
        chosen = banks == name
        rebuilt, _ = sar(nodes[chosen, 0], steps[name])
        if np.any(np.abs(rebuilt - codes[chosen]) > 1):
            raise RuntimeError(f"bank {name.upper()}: its DAC steps rebuild codes {rebuilt.tolist()} "
                               f"where the record holds {codes[chosen].tolist()}")
        amplitude, phase, offset = measure.sine_fit(times[chosen], nodes[chosen, 0], TONE)
        reference, reference_phase, _ = measure.sine_fit(times[chosen], ideal[chosen], TONE)
        if not amplitude > 0 or not reference > 0:
            raise RuntimeError(f"bank {name.upper()} holds no tone: check the record")
        transfer = sar_values(amplitude * np.cos(theta) + offset, steps[name]) - measure.MID_CODE
        fundamental = 2 * abs(np.mean(transfer * np.exp(-1j * theta)))
        result[name] = (fundamental * measure.LSB / reference,
                        math.remainder(phase - reference_phase, 2 * math.pi))
    return result, steps


def step_figures(steps):
    """Each decision's step per LSB over the bank's first (group of 8), and how far bank B's
    pattern strays from A's; the LSB section's weight is the bridge's."""
    result = {}
    relative = {}
    for name in "ab":
        per_lsb = np.asarray(steps[name]) / np.array(DECISION_LSB)
        relative[name] = per_lsb / per_lsb[0]
        result[f"lsb_section_weight_{name}"] = float(np.mean(relative[name][3:]))
    result["lsb_weight_err_pct"] = float(100 * max(abs(result[f"lsb_section_weight_{name}"] - 1) for name in "ab"))
    result["dac_pattern_diff_pct"] = float(100 * np.max(np.abs(relative["b"] / relative["a"] - 1)))
    return result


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
    return gain_figures(bank_gains(held, ideal))


def gain_figures(gains):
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


# the model on the same tone

def model_runs(header, netlist, common):
    """The model's block decks {name: (text, log)}, to run beside the whole-circuit decks."""
    return {name: (text, f"{name}.log") for name, text in blocks.decks(header, netlist, common).items()}


def model_parameters(folder, runs, netlist):
    logs = {name: (Path(folder) / log).read_text(errors="replace") for name, (_, log) in runs.items()}
    return model.Parameters(blocks.parameters(logs, netlist), model.corner_inputs())


def model_outputs(parameters, code, histories):
    """The model's held charge at the comparator node (fC) and code of each output, in deck order.

    The model runs without noise or mismatch at trim code code, on each deck's own tone from
    that deck's starting history (differential volts before frame 1).
    """
    if len(histories) != DECKS:
        raise ValueError(f"{len(histories)} starting histories where {DECKS} decks are run")
    banks = {name: one.copy() for name, one in parameters.banks.items()}
    converter = model.Converter(parameters, banks, code, noise=False)
    read = [frame - 1 for frame in READ]
    charges, codes = [], []
    for index, history in enumerate(histories):
        source = model.tone(TONE, tones.AMPLITUDE, start_phase(index))
        charges += list(converter.run(source, READ[-1], quantize=False, history=history)[read])
        codes += list(converter.run(source, READ[-1], history=history)[read])
    return np.array(charges), np.array(codes)


def model_steps(parameters):
    """The model's DAC step of each decision (fC), by bank."""
    return {name: parameters.banks[name].weights(parameters.vref) for name in "ab"}


def in_lsb(values, steps):
    """Comparator-node values over their own bank's LSB step, taken from the group of 8's step."""
    values = np.asarray(values, dtype=float)
    if values.shape != (OUTPUTS,) or not np.all(np.isfinite(values)):
        raise ValueError(f"expected {OUTPUTS} finite comparator-node values")
    result = np.empty(OUTPUTS)
    banks = np.array(output_banks())
    for name in "ab":
        first = float(np.asarray(steps[name], dtype=float)[0])
        if not first > 0:
            raise ValueError(f"bank {name.upper()}: its first DAC step is {first:g}, which no DAC gives")
        chosen = banks == name
        result[chosen] = values[chosen] / first * DECISION_LSB[0]
    return result


def held_gap_figures(nodes, steps, charges, charge_steps):
    """The model's held charge at the comparator node against the transistors', each in LSB of
    its own bank's steps: the rms difference over the outputs and each bank's fitted amplitude.

    nodes and steps are the transistors' (V, from before F5 and decision_steps), charges and
    charge_steps the model's (fC).
    """
    transistors, modelled = in_lsb(nodes, steps), in_lsb(charges, charge_steps)
    result = {"model_held_gap_lsb": float(np.sqrt(np.mean((modelled - transistors) ** 2)))}
    times = output_times()
    banks = np.array(output_banks())
    for name in "ab":
        chosen = banks == name
        ours = measure.sine_fit(times[chosen], transistors[chosen], TONE)[0]
        theirs = measure.sine_fit(times[chosen], modelled[chosen], TONE)[0]
        if not ours > 0:
            raise RuntimeError(f"bank {name.upper()} holds no tone at the comparator node: check the record")
        result[f"model_held_amplitude_diff_{name}_pct"] = 100 * (theirs / ours - 1)
    return result


def step_lines(steps, charge_steps):
    """The model's and the transistors' DAC steps per decision, in LSB of each bank's group of 8."""
    lines = []
    for name in "ab":
        ours = np.asarray(steps[name]) / steps[name][0] * DECISION_LSB[0]
        theirs = np.asarray(charge_steps[name]) / charge_steps[name][0] * DECISION_LSB[0]
        lines.append(f"bank {name.upper()} DAC steps per decision, LSB: model "
                     + " ".join(f"{value:.3f}" for value in theirs) + ", transistors "
                     + " ".join(f"{value:.3f}" for value in ours))
    return lines


def main():
    folder, header, netlist, ratio, common = blocks.signoff_circuit()
    decks = {}
    for index in range(DECKS):
        phase = start_phase(index)
        # The history starts at the steady state that the circuit's held ratio gives, so the
        # warm-up left in frame 2 is that ratio's error divided by 9.
        text = deck.whole_circuit(f"camshare dynamic, outputs {4 * index} to {4 * index + 3}",
                                  header, netlist, {"force": 0, "fcode": 64, "trim": bank.fused_code()},
                                  tones.sources(TONE, phase), STOP, SAVES, f"part{index}.txt", common,
                                  ratio * steady_held(phase, 0))
        decks[f"part{index}"] = (text, f"part{index}.txt")
    runs = model_runs(header, netlist, common)
    deck.run_all(folder, {**decks, **runs})
    records = [wave.read_wrdata(folder / output, SAVES) for _, output in decks.values()]
    held, nodes, codes = join(records)
    ideal = ideal_held()
    referred, fitted = code_referred(nodes, codes)
    gains, steps = transfer_gains(nodes, codes, ideal)
    print(f"held mV: {' '.join(f'{1e3 * value:.3f}' for value in held)}")
    print(f"ideal held mV: {' '.join(f'{1e3 * value:.3f}' for value in ideal)}")
    print(f"codes: {' '.join(str(code) for code in codes)}")
    print(f"ideal codes: {' '.join(str(code) for code in measure.ideal_codes(ideal))}")
    print(f"held charge at the comparator node mV: {' '.join(f'{1e3 * value:.3f}' for value in nodes[:, 0])}")
    for name in "ab":
        print(f"bank {name.upper()} node step per decision mV: "
              f"{' '.join(f'{1e3 * value:.4f}' for value in steps[name])}")
    print(f"step-fit referred mV: {' '.join(f'{1e3 * value:.3f}' for value in referred)}")
    print(f"step fitted over the codes: A {1e3 * fitted['a']:.4f} mV, B {1e3 * fitted['b']:.4f} mV")
    result = gain_figures(gains)
    result.update(step_figures(steps))
    result.update(held_figures(held, ideal))
    result["step_fit_gain_diff_pct"] = bank_figures(referred, ideal)["bank_gain_diff_pct"]
    result.update(code_figures(codes, ideal))

    # the model on the same outputs
    parameters = model_parameters(folder, runs, netlist)
    for line in parameters.describe():
        print(line)
    histories = [ratio * steady_held(start_phase(index), 0) for index in range(DECKS)]
    charges, model_codes = model_outputs(parameters, bank.fused_code(), histories)
    charge_steps = model_steps(parameters)
    print(f"model held charge at the comparator node, LSB: {' '.join(f'{value:.3f}' for value in in_lsb(charges, charge_steps))}")
    print(f"transistors' held charge at the comparator node, LSB: {' '.join(f'{value:.3f}' for value in in_lsb(nodes[:, 0], steps))}")
    print(f"model codes: {' '.join(str(code) for code in model_codes)}")
    for line in step_lines(steps, charge_steps):
        print(line)
    result.update(held_gap_figures(nodes[:, 0], steps, charges, charge_steps))
    result["model_sndr_db"] = measure.sndr_db(output_times(), model_codes, TONE)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    deck.command(main, "dynamic")

"""The dynamic bench: bank gain difference and SNDR on a coherent 0.9375 MHz tone."""

import cmath
import math

import numpy as np

from camshare import bank, deck, frames, measure, tones, wave

TONE = 15e6 / 16                  # 0.9375 MHz, 3 cycles in 16 outputs
OUTPUTS = 16
DECKS = 4
READ = (2, 3, 4, 5)               # measured frames of every deck
# The 16 outputs fall on a 22.5 degree grid of the tone's phase. A quarter step off it makes them
# 16 different values. Half a step would pair them up and flatter the ideal SNDR by 5 dB.
OUTPUT_PHASE = math.pi / 32
STOP = frames.falling(READ[-1], 12)
SAVES = (["v(xana.line_a_p)", "v(xana.line_a_n)", "v(xana.line_b_p)", "v(xana.line_b_n)",
          "v(dvalid)", "v(dbank)", "v(vdd)"] + tones.BITS)


def held_phasor(frequency, frame):
    """Steady-state held value converted in a frame, for a unit cosine input of phase 0."""
    omega = 2 * math.pi * frequency
    taps = sum(cmath.exp(1j * omega * t) for t in frames.sample_times(frame - 1)) * measure.FIR_WEIGHT
    return taps / (1 - measure.IIR_COEFF * cmath.exp(-1j * omega * frames.FRAME))


def steady_held(phase, frame):
    """Ideal steady-state held value of the tone converted in a frame."""
    return tones.AMPLITUDE * (cmath.exp(1j * phase) * held_phasor(TONE, frame)).real


def start_phase(index):
    """Input phase of a deck, so that deck q reads outputs 4q to 4q + 3 of the record.

    Each deck runs the tone 4 frames further on than the one before, and the
    record's output 0 is frame 2 of deck 0, at OUTPUT_PHASE.
    """
    first = OUTPUT_PHASE - cmath.phase(held_phasor(TONE, READ[0]))
    return first + 2 * math.pi * TONE * len(READ) * index * frames.FRAME


def output_times():
    """Time of each output of the record, one frame apart."""
    return np.arange(OUTPUTS) * frames.FRAME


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
    """Held value before F4 and code at R11 of each read frame of one deck."""
    vdd_half = float(np.median(record["v(vdd)"])) / 2
    held, codes = [], []
    for frame in READ:
        bank_name = frames.converting_bank(frame)
        held.append(tones.held_value(record, frame))
        at = frames.rising(frame, 11)
        if wave.value_at(record, "v(dvalid)", at) < vdd_half:
            raise RuntimeError(f"frame {frame}: DVALID is low where a code is due")
        if (wave.value_at(record, "v(dbank)", at) > vdd_half) != (bank_name == "b"):
            raise RuntimeError(f"frame {frame}: DBANK does not name bank {bank_name.upper()}")
        code = 0
        for name in tones.BITS:
            code = 2 * code + (wave.value_at(record, name, at) > vdd_half)
        codes.append(code)
    return held, codes


def join(records):
    """Held values and codes of the 16 outputs from the decks' records, in deck order."""
    if len(records) != DECKS:
        raise RuntimeError(f"{len(records)} records where {DECKS} decks were run")
    held, codes = [], []
    for record in records:
        deck_held, deck_codes = read_outputs(record)
        held += deck_held
        codes += deck_codes
    return np.array(held), np.array(codes)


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
    held, codes = join(records)
    ideal = ideal_held()
    print(f"held mV: {' '.join(f'{1e3 * value:.3f}' for value in held)}")
    print(f"ideal held mV: {' '.join(f'{1e3 * value:.3f}' for value in ideal)}")
    print(f"codes: {' '.join(str(code) for code in codes)}")
    print(f"ideal codes: {' '.join(str(code) for code in measure.ideal_codes(ideal))}")
    result = bank_figures(held, ideal)
    result.update(code_figures(codes, ideal))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    deck.command(main, "dynamic")

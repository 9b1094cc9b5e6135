import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from camshare import dynamic, frames, measure, tones, wave

VDD = 1.2


def held_with(gains, phases=(0.0, 0.0), offsets=(0.0, 0.0)):
    """Held values of the 16 outputs with each bank's own gain, phase and offset on the ideal tone."""
    amplitude, phase, _ = measure.sine_fit(dynamic.output_times(), dynamic.ideal_held(), dynamic.TONE)
    held = []
    for time, name in zip(dynamic.output_times(), dynamic.output_banks()):
        index = "ab".index(name)
        held.append(gains[index] * amplitude
                    * math.cos(2 * math.pi * dynamic.TONE * time + phase + phases[index]) + offsets[index])
    return np.array(held)


def conversion(node, steps):
    """The seven comparator-node readings and the code of a SAR with these steps per decision."""
    readings, high, code = [node], node > 0, measure.MID_CODE if node > 0 else 0
    for index, step in enumerate(steps):
        node = node - step if high else node + step
        readings.append(node)
        high = node > 0
        code += 2 ** (len(steps) - 1 - index) if high else 0
    return readings, code


def nodes_and_codes(values, steps):
    """Readings and codes of outputs whose held charge at the node is values / LSB x the
    bank's first step / 32, with each bank's steps per decision (V)."""
    nodes, codes = [], []
    for value, name in zip(values, dynamic.output_banks()):
        bank_steps = steps["ab".index(name)]
        readings, code = conversion(value / measure.LSB * bank_steps[0] / 32, bank_steps)
        nodes.append(readings)
        codes.append(code)
    return np.array(nodes), np.array(codes)


def binary(step):
    return np.array(dynamic.DECISION_LSB, dtype=float) * step


def nodes_for(values, codes, steps):
    """Comparator-node readings of outputs whose code-referred values (V of the ideal held node)
    are values, with each bank's LSB step at the node and a binary DAC."""
    nodes, rebuilt = nodes_and_codes(values, [binary(step) for step in steps])
    if rebuilt.tolist() != list(codes):
        raise AssertionError("the test's codes are not the binary SAR's")
    return nodes


def record_with(held, codes, bank_of_frame=frames.converting_bank, dvalid=VDD, nodes=None):
    """One deck's record, each read frame holding its value and code from F0 to the next F0,
    and its comparator node at the mid-code reading until F5, at the last-strobe one after."""
    times = np.linspace(0, dynamic.STOP, 20001)
    frame_of = np.clip(((times - frames.FIRST_F0) // frames.FRAME).astype(int), 0, dynamic.READ[-1])
    by_frame = dict(zip(dynamic.READ, zip(held, codes)))
    values = np.array([by_frame.get(frame, (0.0, 0))[0] for frame in frame_of])
    words = np.array([by_frame.get(frame, (0.0, 0))[1] for frame in frame_of])
    readings = len(dynamic.DECISION_LSB) + 1
    if nodes is None:
        nodes = [(0.0,) * readings] * len(held)
    node_of = dict(zip(dynamic.READ, nodes))
    # the DAC takes decision k at F(4 + k), and the node holds it until the next step
    slot = np.floor((times - frames.FIRST_F0 - frame_of * frames.FRAME) / frames.SLOT).astype(int)
    step = np.clip(slot - 4, 0, readings - 1)
    node = np.array([node_of.get(frame, (0.0,) * readings)[index] for frame, index in zip(frame_of, step)])
    record = {"time": times, "v(vdd)": np.full_like(times, VDD), "v(dvalid)": np.full_like(times, dvalid),
              "v(dbank)": np.array([VDD if frame >= 1 and bank_of_frame(frame) == "b" else 0.0
                                    for frame in frame_of])}
    for side in "ab":
        record[f"v(xana.line_{side}_p)"] = 0.6 + values / 2
        record[f"v(xana.line_{side}_n)"] = 0.6 - values / 2
    record["v(xana.cmp_p)"] = 0.75 + node / 2
    record["v(xana.cmp_n)"] = 0.75 - node / 2
    for position, name in enumerate(tones.BITS):
        record[name] = VDD * ((words >> (6 - position)) & 1).astype(float)
    return record


def records_with(held, codes, nodes=None, **options):
    return [record_with(held[4 * index:4 * index + 4], codes[4 * index:4 * index + 4],
                        nodes=None if nodes is None else nodes[4 * index:4 * index + 4], **options)
            for index in range(dynamic.DECKS)]


class Record(unittest.TestCase):
    def test_decks_join_into_a_coherent_tone(self):
        ideal = dynamic.ideal_held()
        amplitude, phase, offset = measure.sine_fit(dynamic.output_times(), ideal, dynamic.TONE)
        expected = amplitude * np.cos(2 * math.pi * dynamic.TONE * dynamic.output_times() + phase)
        self.assertTrue(np.allclose(ideal, expected, atol=1e-12))
        self.assertAlmostEqual(phase, dynamic.OUTPUT_PHASE, places=9)
        self.assertAlmostEqual(offset, 0.0, places=12)
        # output 16 is output 0 three cycles on, so 15 values differ
        self.assertEqual(len(set(np.round(ideal, 9))), dynamic.OUTPUTS - 1)
        self.assertEqual(sorted(dynamic.output_indices()), list(range(8)) + list(range(9, 17)))

    def test_preset_is_the_steady_state(self):
        for index in range(dynamic.DECKS):
            phase = dynamic.start_phase(index)
            samples = tones.input_samples(dynamic.TONE, phase, 40)
            settled = measure.ideal_filter(samples)
            self.assertAlmostEqual(settled[-1], dynamic.steady_held(phase, 40), places=9)
            preset = measure.ideal_filter(samples, dynamic.steady_held(phase, 0))
            expected = [dynamic.steady_held(phase, frame) for frame in range(1, 41)]
            self.assertTrue(np.allclose(preset, expected, atol=1e-12))

    def test_reads_end_inside_the_run(self):
        self.assertLess(frames.rising(dynamic.READ[-1], 11), dynamic.STOP)
        self.assertLess(dynamic.STOP, frames.falling(dynamic.READ[-1] + 1, 0))
        self.assertEqual(dynamic.output_banks()[:4], ["b", "a", "b", "a"])

    def test_codes_and_held_values_read_back(self):
        held = held_with((0.634, 0.640))
        codes = measure.ideal_codes(dynamic.ideal_held())
        nodes = nodes_for(dynamic.ideal_held(), codes, (4e-3, 4.1e-3))
        read_held, read_nodes, read_codes = dynamic.join(records_with(held, codes, nodes))
        self.assertTrue(np.allclose(read_held, held, atol=1e-9))
        self.assertTrue(np.allclose(read_nodes, nodes, atol=1e-9))
        self.assertEqual(read_codes.tolist(), codes.tolist())

    def test_wrong_dbank_or_dvalid_fails(self):
        held = held_with((0.634, 0.634))
        codes = measure.ideal_codes(dynamic.ideal_held())
        swapped = lambda frame: "a" if frames.converting_bank(frame) == "b" else "b"
        with self.assertRaisesRegex(RuntimeError, "DBANK"):
            dynamic.join(records_with(held, codes, bank_of_frame=swapped))
        with self.assertRaisesRegex(RuntimeError, "DVALID"):
            dynamic.join(records_with(held, codes, dvalid=0.0))

    def test_missing_record_fails(self):
        records = records_with(held_with((0.634, 0.634)), measure.ideal_codes(dynamic.ideal_held()))
        with self.assertRaises(RuntimeError):
            dynamic.join(records[:3])

    def test_missing_column_fails(self):
        names = [name for name in dynamic.SAVES if name != "v(dbank)"]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "part0.txt"
            path.write_text(" time " + " ".join(names) + "\n"
                            + "".join(f" {t:g}" + " 0" * len(names) + "\n" for t in (0, 1e-9)))
            with self.assertRaisesRegex(ValueError, "v\\(dbank\\)"):
                wave.read_wrdata(path, dynamic.SAVES)


class BankGain(unittest.TestCase):
    def test_known_difference_in_both_orders(self):
        for gains, expected in (((0.634, 0.634 * 1.01), 1.0), ((0.634, 0.634 * 0.995), -0.5),
                                ((0.634 * 1.01, 0.634), -100 * 0.01 / 1.01),
                                ((0.634 * 0.995, 0.634), 100 * 0.005 / 0.995)):
            held = held_with(gains, phases=(0.01, -0.02), offsets=(2e-3, -1e-3))
            result = dynamic.bank_figures(held, dynamic.ideal_held())
            self.assertAlmostEqual(result["bank_gain_diff_pct"], expected, delta=0.02)
            self.assertAlmostEqual(result["bank_gain_diff_abs_pct"], abs(expected), delta=0.02)
            self.assertAlmostEqual(result["bank_gain_a"], gains[0], places=9)
            self.assertAlmostEqual(result["bank_gain_b"], gains[1], places=9)
            self.assertAlmostEqual(result["bank_phase_a_deg"], math.degrees(0.01), places=6)
            self.assertAlmostEqual(result["bank_phase_b_deg"], math.degrees(-0.02), places=6)

    def test_image_of_one_percent(self):
        result = dynamic.bank_figures(held_with((0.634, 0.634 * 1.01)), dynamic.ideal_held())
        self.assertAlmostEqual(result["image_dbc"], 20 * math.log10(0.01 / 2.01), places=6)

    def test_swapped_or_garbled_held_values_fail(self):
        ideal = dynamic.ideal_held()
        with self.assertRaises(ValueError):
            dynamic.bank_figures(ideal[:15], ideal)
        garbled = held_with((0.634, 0.640))
        garbled[3] = float("nan")
        with self.assertRaises(ValueError):
            dynamic.bank_figures(garbled, ideal)
        with self.assertRaises(RuntimeError):
            dynamic.bank_figures(np.zeros(16), ideal)


class PhaseSets(unittest.TestCase):
    def test_banks_convert_the_same_magnitudes(self):
        ideal = dynamic.ideal_held()
        banks = np.array(dynamic.output_banks())
        for name in "ab":
            self.assertEqual(sorted(np.round(np.abs(ideal[banks == "a"]), 9)),
                             sorted(np.round(np.abs(ideal[banks == name]), 9)))

    def test_a_step_pattern_common_to_both_banks_reads_little(self):
        # a transfer that wiggles from code to code, the same in both banks, is no bank
        # difference; decks on outputs 0 to 15 read 2.2 % for it, the phase sets 0.025 %
        ideal = dynamic.ideal_held()
        bent = ideal + 0.01 * np.sin(40 * ideal)
        gains = dynamic.bank_gains(bent, ideal)
        self.assertLess(abs(gains["b"][0] / gains["a"][0] - 1), 0.0005)
        saved = dynamic.FIRST_OUTPUT
        try:
            dynamic.FIRST_OUTPUT = (0, 4, 8, 12)
            ideal = dynamic.ideal_held()
            gains = dynamic.bank_gains(ideal + 0.01 * np.sin(40 * ideal), ideal)
            self.assertGreater(abs(gains["b"][0] / gains["a"][0] - 1), 0.01)
        finally:
            dynamic.FIRST_OUTPUT = saved


class CodeReferred(unittest.TestCase):
    def test_steps_divide_out(self):
        # banks whose nodes differ by their steps alone hold the same code-referred values
        ideal = dynamic.ideal_held()
        codes = measure.ideal_codes(ideal)
        values, steps = dynamic.code_referred(nodes_for(ideal, codes, (4.0e-3, 4.2e-3)), codes)
        self.assertTrue(np.allclose(values, ideal, atol=1e-12))
        self.assertAlmostEqual(steps["a"], 4.0e-3, places=12)
        self.assertAlmostEqual(steps["b"], 4.2e-3, places=12)
        gains = dynamic.bank_gains(values, ideal)
        self.assertAlmostEqual(gains["a"][0], 1.0, places=9)
        self.assertAlmostEqual(gains["b"][0], 1.0, places=9)

    def test_code_gain_difference_is_read(self):
        ideal = dynamic.ideal_held()
        held = held_with((1.0, 1.004))
        codes = measure.ideal_codes(held)
        values, _ = dynamic.code_referred(nodes_for(held, codes, (4.0e-3, 3.9e-3)), codes)
        result = dynamic.bank_figures(values, ideal)
        self.assertAlmostEqual(result["bank_gain_diff_pct"], 0.4, places=6)

    def test_bad_nodes_fail(self):
        ideal = dynamic.ideal_held()
        codes = measure.ideal_codes(ideal)
        nodes = nodes_for(ideal, codes, (4.0e-3, 4.0e-3))
        with self.assertRaises(ValueError):
            dynamic.code_referred(nodes[:15], codes)
        garbled = nodes.copy()
        garbled[2, 1] = float("nan")
        with self.assertRaises(ValueError):
            dynamic.code_referred(garbled, codes)
        with self.assertRaisesRegex(RuntimeError, "wrong way"):
            dynamic.code_referred(-nodes, codes)


class TransferGain(unittest.TestCase):
    def figures(self, values, steps):
        nodes, codes = nodes_and_codes(values, steps)
        gains, _ = dynamic.transfer_gains(nodes, codes, dynamic.ideal_held())
        return dynamic.gain_figures(gains)

    def test_equal_banks_read_no_difference(self):
        result = self.figures(dynamic.ideal_held(), [binary(4.0e-3), binary(4.1e-3)])
        self.assertAlmostEqual(result["bank_gain_a"], 1.0, delta=0.002)
        self.assertAlmostEqual(result["bank_gain_diff_pct"], 0.0, delta=0.005)

    def test_charge_difference_is_read(self):
        result = self.figures(held_with((1.0, 1.004)), [binary(4.0e-3), binary(4.0e-3)])
        self.assertAlmostEqual(result["bank_gain_diff_pct"], 0.4, delta=0.01)

    def test_dac_pattern_of_one_bank_is_read_and_a_common_one_is_not(self):
        heavy = binary(4.0e-3) * np.array([1, 1, 1.02, 1, 1, 1])
        one = self.figures(dynamic.ideal_held(), [binary(4.0e-3), heavy])
        # the same pattern in both banks leaves only a 0.01 % difference of charge
        both = self.figures(held_with((1.0, 1.0001)), [heavy, heavy])
        self.assertGreater(abs(one["bank_gain_diff_pct"]), 0.05)
        self.assertAlmostEqual(both["bank_gain_diff_pct"], 0.01, delta=0.003)

    def test_codes_the_steps_do_not_rebuild_fail(self):
        nodes, codes = nodes_and_codes(dynamic.ideal_held(), [binary(4.0e-3), binary(4.0e-3)])
        codes[5] += 2
        with self.assertRaises(RuntimeError):
            dynamic.transfer_gains(nodes, codes, dynamic.ideal_held())

    def test_step_against_the_bit_fails(self):
        nodes, codes = nodes_and_codes(dynamic.ideal_held(), [binary(4.0e-3), binary(4.0e-3)])
        nodes[3, 2:] = 2 * nodes[3, 1] - nodes[3, 2:]
        with self.assertRaisesRegex(RuntimeError, "against the code's bit"):
            dynamic.decision_steps(nodes, codes)

    def test_step_figures(self):
        light = binary(4.0e-3) * np.array([1, 1, 1, 0.96, 0.96, 0.96])
        result = dynamic.step_figures({"a": light, "b": light * np.array([1, 1, 1.02, 1, 1, 1])})
        self.assertAlmostEqual(result["lsb_section_weight_a"], 0.96, places=9)
        self.assertAlmostEqual(result["lsb_weight_err_pct"], 4.0, places=6)
        self.assertAlmostEqual(result["dac_pattern_diff_pct"], 2.0, places=6)

    def test_garbled_readings_fail(self):
        nodes, codes = nodes_and_codes(dynamic.ideal_held(), [binary(4.0e-3), binary(4.0e-3)])
        with self.assertRaises(ValueError):
            dynamic.transfer_gains(nodes[:, :2], codes, dynamic.ideal_held())
        nodes[1, 4] = float("nan")
        with self.assertRaises(ValueError):
            dynamic.transfer_gains(nodes, codes, dynamic.ideal_held())


class HeldGap(unittest.TestCase):
    STEPS = {"a": binary(4.0e-3), "b": binary(4.1e-3)}
    CHARGE_STEPS = {"a": binary(7.1), "b": binary(6.9)}

    def readings(self, model_gains=(1.0, 1.0)):
        """Transistor node values and model charges of the ideal held values, each in its own bank's steps."""
        lsb = dynamic.ideal_held() / measure.LSB
        banks = dynamic.output_banks()
        nodes = np.array([value * self.STEPS[name][0] / 32 for value, name in zip(lsb, banks)])
        charges = np.array([value * self.CHARGE_STEPS[name][0] / 32 * model_gains["ab".index(name)]
                            for value, name in zip(lsb, banks)])
        return nodes, charges

    def test_equal_holds_read_no_gap(self):
        nodes, charges = self.readings()
        result = dynamic.held_gap_figures(nodes, self.STEPS, charges, self.CHARGE_STEPS)
        self.assertAlmostEqual(result["model_held_gap_lsb"], 0.0, places=9)
        self.assertAlmostEqual(result["model_held_amplitude_diff_a_pct"], 0.0, places=9)
        self.assertAlmostEqual(result["model_held_amplitude_diff_b_pct"], 0.0, places=9)

    def test_one_percent_in_either_bank_and_either_way(self):
        lsb = dynamic.ideal_held() / measure.LSB
        chosen = np.array(dynamic.output_banks()) == "b"
        expected = math.sqrt(np.sum((0.01 * lsb[chosen]) ** 2) / dynamic.OUTPUTS)
        nodes, charges = self.readings((1.0, 1.01))
        result = dynamic.held_gap_figures(nodes, self.STEPS, charges, self.CHARGE_STEPS)
        self.assertAlmostEqual(result["model_held_gap_lsb"], expected, places=9)
        self.assertAlmostEqual(result["model_held_amplitude_diff_a_pct"], 0.0, places=9)
        self.assertAlmostEqual(result["model_held_amplitude_diff_b_pct"], 1.0, places=9)
        nodes, charges = self.readings((0.99, 1.0))
        result = dynamic.held_gap_figures(nodes, self.STEPS, charges, self.CHARGE_STEPS)
        self.assertAlmostEqual(result["model_held_amplitude_diff_a_pct"], -1.0, places=9)
        self.assertAlmostEqual(result["model_held_amplitude_diff_b_pct"], 0.0, places=9)
        self.assertAlmostEqual(result["model_held_gap_lsb"],
                               math.sqrt(np.sum((0.01 * lsb[~chosen]) ** 2) / dynamic.OUTPUTS), places=9)

    def test_each_bank_takes_its_own_step(self):
        nodes, charges = self.readings()
        swapped = {"a": self.CHARGE_STEPS["b"], "b": self.CHARGE_STEPS["a"]}
        result = dynamic.held_gap_figures(nodes, self.STEPS, charges, swapped)
        self.assertAlmostEqual(result["model_held_amplitude_diff_a_pct"], 100 * (7.1 / 6.9 - 1), places=6)
        self.assertGreater(result["model_held_gap_lsb"], 0.5)

    def test_garbled_inputs_fail(self):
        nodes, charges = self.readings()
        with self.assertRaises(ValueError):
            dynamic.held_gap_figures(nodes[:15], self.STEPS, charges, self.CHARGE_STEPS)
        bad = charges.copy()
        bad[3] = float("nan")
        with self.assertRaises(ValueError):
            dynamic.held_gap_figures(nodes, self.STEPS, bad, self.CHARGE_STEPS)
        with self.assertRaises(ValueError):
            dynamic.held_gap_figures(nodes, {"a": -self.STEPS["a"], "b": self.STEPS["b"]}, charges, self.CHARGE_STEPS)
        with self.assertRaises(RuntimeError):
            dynamic.held_gap_figures(np.zeros(dynamic.OUTPUTS), self.STEPS, charges, self.CHARGE_STEPS)

    def test_step_lines_give_each_decision_in_lsb(self):
        lines = dynamic.step_lines(self.STEPS, {"a": binary(7.1) * np.array([1, 1, 1, 0.96, 0.96, 0.96]),
                                                "b": binary(6.9)})
        self.assertEqual(lines[0], "bank A DAC steps per decision, LSB: model 32.000 16.000 8.000 3.840 1.920 0.960, "
                                   "transistors 32.000 16.000 8.000 4.000 2.000 1.000")
        self.assertTrue(lines[1].startswith("bank B"))


class Sndr(unittest.TestCase):
    def test_ideal_quantizer_matches_its_own_figure(self):
        ideal = dynamic.ideal_held()
        result = dynamic.code_figures(measure.ideal_codes(ideal), ideal)
        self.assertEqual(result["sndr_db"], result["ideal_sndr_db"])
        self.assertAlmostEqual(result["ideal_sndr_db"], 40.1, delta=0.1)

    def test_extra_noise_lowers_the_figure(self):
        ideal = dynamic.ideal_held()
        codes = measure.ideal_codes(ideal)
        codes[::3] += 1
        result = dynamic.code_figures(codes, ideal)
        self.assertLess(result["sndr_db"], result["ideal_sndr_db"] - 1)

    def test_codes_on_one_side_fail(self):
        with self.assertRaises(RuntimeError):
            dynamic.code_figures(np.full(16, 70), dynamic.ideal_held())


if __name__ == "__main__":
    unittest.main()

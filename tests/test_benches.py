import re
import tempfile
import unittest
from pathlib import Path

import numpy as np

from camshare import alias, bank, frames, measure, tones, wave

ROOT = Path(__file__).resolve().parent.parent


def record_with(code, bank_name, dvalid=1.2):
    """A record in which every measured frame reports one code."""
    times = np.linspace(0, tones.STOP, 4001)
    record = {"time": times, "v(vdd)": np.full_like(times, 1.2),
              "v(dvalid)": np.full_like(times, dvalid)}
    for side in "ab":
        for pole in "pn":
            record[f"v(xana.line_{side}_{pole})"] = np.full_like(times, 0.6)
    record["v(dbank)"] = np.array([1.2 if bank_name(t) == "b" else 0.0 for t in times])
    for position, name in enumerate(tones.BITS):
        bit = (code >> (6 - position)) & 1
        record[name] = np.full_like(times, 1.2 * bit)
    return record


def bank_of_time(t):
    frame = int((t - frames.FIRST_F0) // frames.FRAME)
    return frames.converting_bank(frame) if frame >= 1 else "a"


class FileCase(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name


class Records(FileCase):
    def test_read(self):
        path = self.write(" time v(a) i(v1)\n 0 1 -1\n 1e-9 2 -2\n")
        record = wave.read_wrdata(path, ["v(a)", "i(v1)"])
        self.assertEqual(record["v(a)"].tolist(), [1.0, 2.0])
        self.assertAlmostEqual(wave.value_at(record, "i(v1)", 0.5e-9), -1.5)

    def test_repeated_time(self):
        record = wave.read_wrdata(self.write(" time v(a)\n 0 1\n 1e-9 2\n 1e-9 3\n 2e-9 4\n"), ["v(a)"])
        self.assertEqual(record["time"].tolist(), [0.0, 1e-9, 2e-9])
        self.assertEqual(record["v(a)"].tolist(), [1.0, 3.0, 4.0])
        with self.assertRaises(ValueError):
            wave.read_wrdata(self.write(" time v(a)\n 1e-9 1\n 1e-9 2\n"), ["v(a)"])

    def test_bad_records(self):
        for text in ("", " v(a) time\n 0 1\n 1 2\n", " time v(a)\n 0 1\n 1e-9\n",
                     " time v(a)\n 0 1\n 1e-9 x\n", " time v(a)\n 1e-9 1\n 0 2\n", " time v(a)\n 0 1\n"):
            with self.assertRaises(ValueError):
                wave.read_wrdata(self.write(text), ["v(a)"])
        with self.assertRaises(ValueError):
            wave.read_wrdata(self.write(" time v(a)\n 0 1\n 1e-9 2\n"), ["v(b)"])
        with self.assertRaises(OSError):
            wave.read_wrdata("/nonexistent/record.txt", ["v(a)"])
        record = wave.read_wrdata(self.write(" time v(a)\n 0 1\n 1e-9 2\n"), ["v(a)"])
        with self.assertRaises(ValueError):
            wave.value_at(record, "v(a)", 2e-9)


class Tones(unittest.TestCase):
    def test_code_bit_order(self):
        _, codes = tones.read_frames(record_with(100, bank_of_time))
        self.assertEqual(codes.tolist(), [100] * (tones.LAST - tones.FIRST + 1))
        _, codes = tones.read_parts([record_with(100, bank_of_time), record_with(27, bank_of_time)])
        self.assertEqual(codes.tolist(), [100] * 4 + [27] * 4)
        with self.assertRaises(RuntimeError):
            tones.read_parts([record_with(100, bank_of_time)])

    def test_dvalid_and_dbank_checked(self):
        with self.assertRaises(RuntimeError):
            tones.read_frames(record_with(100, bank_of_time, dvalid=0.0))
        with self.assertRaises(RuntimeError):
            tones.read_frames(record_with(100, lambda t: "b" if bank_of_time(t) == "a" else "a"))

    def test_start_phase_runs_peak_to_peak(self):
        for frequency in (tones.PASSBAND, tones.ALIAS):
            held = tones.ideal_outputs(frequency)
            self.assertEqual(len(held), 8)
            self.assertEqual(int(np.argmax(held)), 0)
            self.assertLess(held[-1], -0.9 * held[0])

    def test_parts_continue_one_record(self):
        # each part's preset history and phase give the same outputs as one long steady run
        for frequency in (tones.PASSBAND, tones.ALIAS):
            joined = []
            for part in range(tones.PARTS):
                phase = tones.part_phase(frequency, part)
                samples = tones.input_samples(frequency, phase, tones.LAST)
                joined += list(measure.ideal_filter(samples, tones.steady_held(frequency, phase))[tones.FIRST - 1:])
            self.assertTrue(np.allclose(joined, tones.ideal_outputs(frequency), atol=1e-9))
            long_run = measure.ideal_filter(tones.input_samples(frequency, tones.start_phase(frequency), 60))
            self.assertAlmostEqual(long_run[39], tones.steady_held(frequency, tones.start_phase(frequency) + 2 * np.pi * frequency * 40 * frames.FRAME), places=9)
        with self.assertRaises(ValueError):
            tones.part_phase(tones.PASSBAND, 2)

    def test_both_signs_required(self):
        tones.both_signs(np.array([100, 80, 64, 63, 30]), "pass")
        for codes in ([100, 80, 64], [63, 10, 0]):
            with self.assertRaises(RuntimeError):
                tones.both_signs(np.array(codes), "pass")

    def test_ideal_rejection(self):
        held = {}
        for name, frequency in (("pass", tones.PASSBAND), ("alias", tones.ALIAS)):
            samples = tones.input_samples(frequency, tones.start_phase(frequency), 40)
            held[name] = measure.ideal_filter(samples)[30:38]
        times = [frames.falling(frame, 4) for frame in range(30, 38)]
        ratio = measure.rejection_db(measure.sine_fit(times, held["pass"], 312.5e3)[0],
                                     measure.sine_fit(times, held["alias"], 312.5e3)[0])
        self.assertAlmostEqual(ratio, 24.55, delta=0.01)


class Bank(FileCase):
    def test_trim_codes(self):
        path = self.write("# fuse map\nnominal 8\n1 5\n2 11\n")
        self.assertEqual(bank.trim_code("1", path), 5)
        self.assertEqual(bank.trim_code("2", path), 11)
        self.assertEqual(bank.trim_code("", path), 8)
        with self.assertRaises(ValueError):
            bank.trim_code("3", path)
        for text in ("1 16\n", "1 x\n", "1\n", "1 5\n1 6\n"):
            with self.assertRaises(ValueError):
                bank.trim_code("1", self.write(text))
        with self.assertRaises(OSError):
            bank.trim_code("1", "/nonexistent/trim_codes.txt")

    def test_committed_fuse_map_reads(self):
        for seed in ("", "1", "2"):
            self.assertIn(bank.trim_code(seed), range(16))

    def test_difference_in_both_orders(self):
        first = {"plus": {"a": 0.5, "b": 0.1}, "minus": {"a": -0.2, "b": 0.0}}
        second = {"plus": {"a": -0.2, "b": 0.0}, "minus": {"a": 0.5, "b": 0.1}}
        self.assertAlmostEqual(bank.bank_difference(first), 0.4)
        self.assertAlmostEqual(bank.bank_difference(second), 0.4)
        swapped = {"plus": {"a": 0.1, "b": 0.5}, "minus": {"a": 0.0, "b": -0.2}}
        self.assertAlmostEqual(bank.bank_difference(swapped), 0.4)

    def test_reads_end_inside_the_run(self):
        last = max(frames.rising(frame, 10) for frame in bank.READS.values())
        self.assertLess(last, bank.STOP)
        self.assertEqual({bank_: frames.converting_bank(frame) for bank_, frame in bank.READS.items()},
                         {"a": "a", "b": "b"})


RATIO = 0.627    # a held ratio near the typical corner's


def dc_run(gain=1.0, preset=RATIO):
    """Held values over the level of the DC run's frames 1 and 2, at steady gain gain, a = 1/3."""
    first = gain * 2 / 3 + preset / 3
    return np.array([first, gain * 2 / 3 + first / 3])


class HeldGain(unittest.TestCase):
    def test_steady_gain_is_read_from_the_preset_frames(self):
        for gain in (0.6, 0.627, 1.0):
            self.assertTrue(np.allclose(alias.held_gain(dc_run(gain), RATIO), [gain, gain]))

    def test_line_share_does_not_move_the_figure(self):
        # the line takes the same share of the tone and of the DC level
        ideal = alias.ideal_held(alias.alias_frequency(15))
        result = alias.figures({"cos": 0.627 * ideal, "sin": np.zeros(2), "dc": dc_run(0.627)}, 15, RATIO)
        self.assertAlmostEqual(result["alias15_db"], result["ideal_alias15_db"], places=6)

    def test_a_dead_bank_is_refused(self):
        with self.assertRaises(RuntimeError):
            alias.held_gain(np.array([0.0, 0.6]), RATIO)


class Alias15(unittest.TestCase):
    def test_ideal_rejection(self):
        # the 16 equal taps put 75.078125 MHz 35.9 dB under a 78.125 kHz tone
        ideal = alias.ideal_held(alias.alias_frequency(15))
        cos = measure.ideal_filter(tones.input_samples(alias.alias_frequency(15), 0.0, 5))[list(alias.READ)]
        sin = measure.ideal_filter(tones.input_samples(alias.alias_frequency(15), -np.pi / 2, 5))[list(alias.READ)]
        result = alias.figures({"cos": cos, "sin": sin, "dc": dc_run()}, 15, RATIO)
        self.assertAlmostEqual(result["ideal_alias15_db"], 35.93, places=1)
        self.assertAlmostEqual(result["alias15_db"], result["ideal_alias15_db"], places=6)
        self.assertTrue(np.allclose(np.hypot(cos, sin), ideal))

    def test_leak_lowers_the_figure(self):
        ideal = alias.ideal_held(alias.alias_frequency(15))
        worse = alias.figures({"cos": 2 * ideal, "sin": np.zeros(2), "dc": dc_run()}, 15, RATIO)
        self.assertAlmostEqual(worse["alias15_db"], worse["ideal_alias15_db"] - 20 * np.log10(2), places=6)

    def test_zero_is_refused(self):
        with self.assertRaises(RuntimeError):
            alias.figures({"cos": np.zeros(2), "sin": np.zeros(2), "dc": dc_run()}, 15, RATIO)

    def test_reads_end_inside_the_run(self):
        self.assertLess(frames.falling(alias.READ[-1], 4), alias.STOP)
        self.assertEqual([frames.converting_bank(frame) for frame in alias.READ], ["a", "b"])


class AliasOne(unittest.TestCase):
    def test_ideal_rejection(self):
        # the notch at 5 MHz is deepest: 5.078125 MHz lies 36.2 dB under a 78.125 kHz tone
        frequency = alias.alias_frequency(1)
        self.assertEqual(frequency, 5.078125e6)
        cos = measure.ideal_filter(tones.input_samples(frequency, 0.0, 5))[list(alias.READ)]
        sin = measure.ideal_filter(tones.input_samples(frequency, -np.pi / 2, 5))[list(alias.READ)]
        result = alias.figures({"cos": cos, "sin": sin, "dc": dc_run()}, 1, RATIO)
        self.assertAlmostEqual(result["ideal_alias1_db"], 36.2, places=1)
        self.assertAlmostEqual(result["alias1_db"], result["ideal_alias1_db"], places=6)

    def test_seventeenth_tap_fills_the_notch(self):
        # a tap of 0.3 unit on the input at R0 of each conversion frame
        frequency = alias.alias_frequency(1)
        held = {}
        for name, phase in alias.PHASES.items():
            samples = tones.input_samples(frequency, phase, 5)
            extra = [tones.AMPLITUDE * np.cos(2 * np.pi * frequency * (frames.falling(frame + 1, 0) + frames.HALF) + phase)
                     for frame in range(5)]
            samples = samples.copy()
            samples[:, -1] += 0.3 * np.array(extra)
            held[name] = measure.ideal_filter(samples)[list(alias.READ)]
        held["dc"] = dc_run()
        result = alias.figures(held, 1, RATIO)
        self.assertLess(result["alias1_db"], result["ideal_alias1_db"] - 2)

    def test_worst_of_both_frames(self):
        ideal = alias.ideal_held(alias.alias_frequency(1))
        for scale in ([1, 3], [3, 1]):
            result = alias.figures({"cos": ideal * np.array(scale), "sin": np.zeros(2), "dc": dc_run()}, 1, RATIO)
            self.assertAlmostEqual(result["alias1_db"], result["ideal_alias1_db"] - 20 * np.log10(3), places=6)

    def test_index_is_checked(self):
        for bad in (0, 16, 1.0, True, "1"):
            with self.assertRaises(ValueError):
                alias.alias_frequency(bad)
        for arguments in ([], ["0"], ["x"], ["1", "15"]):
            with self.assertRaises(ValueError):
                alias.index_argument(arguments)
        self.assertEqual(alias.index_argument(["1"]), 1)


class Fixture(unittest.TestCase):
    def test_clock_and_reset_match_frame_times(self):
        text = (ROOT / "benches/fixture.sp").read_text()
        delay, rise, fall, width, period = [float(value) * 1e-9 for value in re.search(
            r"^vclk clk_s 0 pulse\(0 \{vdd\} (\S+?)n? (\S+)p (\S+)p (\S+)n (\S+)n\)", text, re.M).groups()]
        rise, fall = rise * 1e-3, fall * 1e-3
        first_fall = delay + rise + width + fall / 2
        self.assertAlmostEqual(period, frames.SLOT, places=15)
        cycles = (frames.FIRST_F0 - first_fall) / period
        self.assertAlmostEqual(cycles, round(cycles), places=9)
        fall, release = [float(value) * 1e-9 for value in re.search(
            r"^vrst rst_n 0 pwl\(0 \{vdd\} \S+ \{vdd\} (\S+)n 0 (\S+)n 0 ", text, re.M).groups()]
        # F0 is the second falling edge after release, and the release is in a CLK-high half
        self.assertLess(0, fall)
        self.assertLess(fall, release)
        self.assertLess(frames.FIRST_F0 - 2 * frames.SLOT + frames.HALF, release)
        self.assertLess(release, frames.FIRST_F0 - frames.SLOT)


class ComparatorInputs(unittest.TestCase):
    """Both comparator benches take their inputs at the conversion common mode, not at VCM."""

    def test_inputs_sit_at_common(self):
        for name in ("comparator.sp", "comparator_noise.sp"):
            text = (ROOT / "benches" / name).read_text()
            self.assertIn(".include $ROOT/benches/conversion_cm.sp\n", text, name)
            sources = [line for line in text.splitlines() if re.match(r"^v(rp|rn|kp|kn|common)\b", line)]
            self.assertTrue(sources, name)
            for line in sources:
                self.assertIn("{common", line, name)
                self.assertNotIn("vcm", line, name)

    def test_probe_sets_common_and_leaves(self):
        text = (ROOT / "benches/conversion_cm.sp").read_text()
        self.assertRegex(text, r"(?m)^\.param probe=1 common=")
        self.assertRegex(text, r"(?m)^\.if \(probe == 1\)$")
        control = text[text.index(".control"):].splitlines()
        order = [control.index(line) for line in ("alterparam probe=0", "alterparam common=$&input_cm_v", "reset")]
        self.assertEqual(order, sorted(order))
        self.assertEqual(control[order[-1] + 1:], [".endc"])

    def test_noise_deck_keeps_the_probe(self):
        from camshare import blocks
        text = blocks.bench_text("benches/comparator_noise.sp", "header.spice", "cells.spice")
        self.assertIn(f".include {ROOT}/benches/conversion_cm.sp\n", text)
        self.assertNotIn("design/strongarm.sp", text)


if __name__ == "__main__":
    unittest.main()

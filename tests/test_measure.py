import math
import unittest

import numpy as np

from camshare import frames, measure

OUTPUT_TIMES = [frames.falling(frame, 4) for frame in range(4, 12)]


class SineFit(unittest.TestCase):
    def test_known_tone(self):
        values = [0.3 * math.cos(2 * math.pi * 312.5e3 * t + 0.7) + 0.05 for t in OUTPUT_TIMES]
        amplitude, phase, offset = measure.sine_fit(OUTPUT_TIMES, values, 312.5e3)
        self.assertAlmostEqual(amplitude, 0.3, places=9)
        self.assertAlmostEqual(phase, 0.7, places=9)
        self.assertAlmostEqual(offset, 0.05, places=9)

    def test_sign_of_phase(self):
        values = [math.cos(2 * math.pi * 312.5e3 * t - 0.7) for t in OUTPUT_TIMES]
        self.assertAlmostEqual(measure.sine_fit(OUTPUT_TIMES, values, 312.5e3)[1], -0.7, places=9)

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            measure.sine_fit(OUTPUT_TIMES[:2], [0.0, 1.0], 312.5e3)
        with self.assertRaises(ValueError):
            measure.sine_fit(OUTPUT_TIMES, [0.0] * 7, 312.5e3)
        with self.assertRaises(ValueError):
            measure.sine_fit(OUTPUT_TIMES, [0.0] * 7 + [float("nan")], 312.5e3)
        with self.assertRaises(ValueError):
            measure.sine_fit(OUTPUT_TIMES, [0.0] * 8, 0)
        with self.assertRaises(ValueError):
            measure.sine_fit([], [], 312.5e3)


class Sndr(unittest.TestCase):
    TIMES = [frames.falling(frame, 4) for frame in range(16)]

    def test_known_ratio(self):
        # 3 and 5 cycles in 16 outputs, so the second tone is all that the fit leaves
        values = [0.4 * math.cos(2 * math.pi * 0.9375e6 * t + 0.3) + 0.004 * math.cos(2 * math.pi * 1.5625e6 * t)
                  + 0.1 for t in self.TIMES]
        self.assertAlmostEqual(measure.sndr_db(self.TIMES, values, 0.9375e6), 40.0, places=9)

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            measure.sndr_db(self.TIMES, [0.2] * 16, 0.9375e6)
        with self.assertRaises(ValueError):
            measure.sndr_db(self.TIMES, [0.0] * 15 + [float("nan")], 0.9375e6)
        with self.assertRaises(ValueError):
            measure.sndr_db(self.TIMES[:15], [0.0] * 16, 0.9375e6)


class IdealFilter(unittest.TestCase):
    def test_step(self):
        held = measure.ideal_filter(np.full((30, 16), 0.24))
        self.assertAlmostEqual(held[0], 0.16, places=12)
        self.assertAlmostEqual(held[1], 0.16 + 0.16 / 3, places=12)
        self.assertAlmostEqual(held[-1], 0.24, places=9)

    def test_history_start(self):
        held = measure.ideal_filter(np.zeros((2, 16)), history=0.3)
        self.assertAlmostEqual(held[0], 0.1, places=12)
        self.assertAlmostEqual(held[1], 0.1 / 3, places=12)

    def test_order_of_samples_does_not_matter_but_sign_does(self):
        row = np.linspace(-0.2, 0.5, 16)
        self.assertAlmostEqual(measure.ideal_filter([row])[0], measure.ideal_filter([row[::-1]])[0])
        self.assertAlmostEqual(measure.ideal_filter([-row])[0], -measure.ideal_filter([row])[0])

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            measure.ideal_filter(np.zeros((3, 15)))
        with self.assertRaises(ValueError):
            measure.ideal_filter(np.zeros((0, 16)))
        with self.assertRaises(ValueError):
            measure.ideal_filter(np.full((1, 16), np.inf))


class Codes(unittest.TestCase):
    def test_quantizer(self):
        lsb = measure.LSB
        self.assertEqual(measure.ideal_codes([0.0, -1e-6, 10.2 * lsb, 0.8, -0.8, -0.5 * lsb]).tolist(),
                         [64, 63, 74, 127, 0, 63])

    def test_fit_recovers_gain_and_offset(self):
        held = np.linspace(-0.7, 0.7, 40)
        codes = measure.ideal_codes(held, 1.05, 1.5)
        gain, offset = measure.fit_gain_offset(codes, held)
        self.assertAlmostEqual(gain, 1.05, delta=0.01)
        self.assertAlmostEqual(offset, 1.5, delta=0.3)
        self.assertEqual(measure.code_error(codes, held, gain, offset), 0)

    def test_inverted_converter_fits_negative_gain(self):
        held = np.linspace(-0.7, 0.7, 40)
        codes = measure.ideal_codes(-held)
        gain, _ = measure.fit_gain_offset(codes, held)
        self.assertAlmostEqual(gain, -1.0, delta=0.01)

    def test_worst_code_in_either_place(self):
        held = np.linspace(-0.5, 0.5, 9)
        for place in (0, -1):
            codes = measure.ideal_codes(held)
            codes[place] += 2
            codes[4 if place else 5] -= 1
            self.assertEqual(measure.code_error(codes, held, 1.0, 0.0), 2)

    def test_bad_codes(self):
        held = np.linspace(-0.5, 0.5, 4)
        for codes in ([1, 2, 3], [1, 2, 3, 128], [1, 2, 3.5, 4], [1, 2, -1, 4]):
            with self.assertRaises(ValueError):
                measure.code_error(codes, held, 1.0, 0.0)
        with self.assertRaises(ValueError):
            measure.fit_gain_offset([127, 127, 127, 127], held)


class Rejection(unittest.TestCase):
    def test_known_ratio(self):
        self.assertAlmostEqual(measure.rejection_db(1.0, 0.1), 20.0)
        self.assertAlmostEqual(measure.rejection_db(0.1, 1.0), -20.0)

    def test_bad_amplitudes(self):
        for pair in ((0.0, 1.0), (1.0, 0.0), (-1.0, 0.5)):
            with self.assertRaises(ValueError):
                measure.rejection_db(*pair)


class Residue(unittest.TestCase):
    def test_threshold(self):
        self.assertEqual(measure.force_threshold(120), 121)
        self.assertEqual(measure.force_threshold(121), 121)
        self.assertEqual(measure.force_threshold(6), 7)
        for bad in (-1, 128, 2.5):
            with self.assertRaises(ValueError):
                measure.force_threshold(bad)

    def test_known_residue(self):
        step = 0.0105                   # V a LSB at the node
        for position in (121.6, 120.2):
            residue, measured = measure.residue_lsb(step * (position - 64), step * (position - 121), 121)
            self.assertAlmostEqual(residue, position - 121, places=9)
            self.assertAlmostEqual(measured, step, places=12)
        residue, _ = measure.residue_lsb(step * (6.4 - 64), step * (6.4 - 7), 7)
        self.assertAlmostEqual(residue, -0.6, places=9)

    def test_bad_residue(self):
        with self.assertRaises(ValueError):
            measure.residue_lsb(0.1, 0.0, 64)
        with self.assertRaises(ValueError):
            measure.residue_lsb(-0.5, 0.0, 121)      # DAC moved the wrong way
        with self.assertRaises(ValueError):
            measure.residue_lsb(float("nan"), 0.0, 121)

    def test_largest_magnitude_in_both_orders(self):
        self.assertEqual(measure.largest_magnitude([0.1, -0.3]), -0.3)
        self.assertEqual(measure.largest_magnitude([-0.3, 0.1]), -0.3)
        self.assertEqual(measure.largest_magnitude([0.3, -0.1]), 0.3)
        with self.assertRaises(ValueError):
            measure.largest_magnitude([])


class Power(unittest.TestCase):
    def test_constant_and_pulse(self):
        times = np.linspace(0, 400e-9, 401)
        volts = np.full_like(times, 1.2)
        self.assertAlmostEqual(measure.average_power(times, volts, np.full_like(times, -1e-3), 0, 200e-9),
                               1.2e-3, places=12)
        amps = np.where((times >= 100e-9) & (times < 150e-9), -2e-3, 0.0)
        self.assertAlmostEqual(measure.average_power(times, volts, amps, 0, 200e-9), 0.6e-3, delta=0.02e-3)
        self.assertAlmostEqual(measure.average_power(times, volts, amps, 200e-9, 400e-9), 0.0, places=12)

    def test_sink_counts_negative(self):
        times = np.linspace(0, 100e-9, 11)
        self.assertLess(measure.average_power(times, np.full(11, 0.2), np.full(11, 1e-3), 0, 100e-9), 0)

    def test_bad_window(self):
        times = np.linspace(0, 100e-9, 11)
        with self.assertRaises(ValueError):
            measure.average_power(times, np.ones(11), np.ones(11), 0, 200e-9)
        with self.assertRaises(ValueError):
            measure.average_power(times, np.ones(11), np.ones(10), 0, 50e-9)
        with self.assertRaises(ValueError):
            measure.average_power(times[::-1], np.ones(11), np.ones(11), 0, 50e-9)


if __name__ == "__main__":
    unittest.main()

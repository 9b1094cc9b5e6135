import unittest
from pathlib import Path
from unittest import mock

from camshare import deck, logic

CASES = Path(__file__).resolve().parent / "cases"
SCHEDULE_LOG = (CASES / "logic_schedule.log").read_text()
RESET_LOG = (CASES / "logic_reset.log").read_text()


class Schedule(unittest.TestCase):
    def test_known_log(self):
        figures = logic.schedule_figures(SCHEDULE_LOG)
        self.assertEqual(figures, {"failures": 10, "schedule_failures": 3, "code_failures": 5,
                                   "startup_failures": 2, "codes_checked": 1165,
                                   "startup_cases": 3})

    def test_missing_line_fails(self):
        for name in logic.SCHEDULE_LINES:
            text = "\n".join(line for line in SCHEDULE_LOG.splitlines() if not line.startswith(name))
            with self.subTest(name=name), self.assertRaises(ValueError):
                logic.schedule_figures(text)

    def test_garbled_line_fails(self):
        for garbled in ("code_failures = x", "code_failures = 5.0", "code_failures = -5",
                        "code_failures =", "code_failures = 5 7"):
            with self.subTest(line=garbled), self.assertRaises(ValueError):
                logic.schedule_figures(SCHEDULE_LOG.replace("code_failures = 5", garbled))

    def test_twice_printed_line_fails(self):
        with self.assertRaises(ValueError):
            logic.schedule_figures(SCHEDULE_LOG + "schedule_failures = 0\n")

    def test_total_must_be_the_sum(self):
        for total in (2, 3, 5, 8, 0):
            with self.subTest(total=total), self.assertRaises(ValueError):
                logic.schedule_figures(SCHEDULE_LOG.replace("total_failures = 10",
                                                            f"total_failures = {total}"))

    def test_every_startup_case_must_finish(self):
        for cases in (0, 2, 4):
            with self.subTest(cases=cases), self.assertRaises(ValueError):
                logic.schedule_figures(SCHEDULE_LOG.replace("startup_cases = 3",
                                                            f"startup_cases = {cases}"))

    def test_unknown_summary_line_fails(self):
        with self.assertRaises(ValueError):
            logic.schedule_figures(SCHEDULE_LOG + "startup_unknowns = 0\n")

    def test_no_code_checked_fails(self):
        with self.assertRaises(ValueError):
            logic.schedule_figures(SCHEDULE_LOG.replace("codes_checked = 1165", "codes_checked = 0"))

    def test_empty_log_fails(self):
        with self.assertRaises(ValueError):
            logic.schedule_figures("")


class Reset(unittest.TestCase):
    def test_known_log(self):
        figures = logic.reset_figures(RESET_LOG)
        self.assertEqual(figures, {"reset_unknowns": 7, "reset_releases": 4, "reset_checks": 1028})

    def test_missing_line_fails(self):
        for name in logic.RESET_LINES:
            text = "\n".join(line for line in RESET_LOG.splitlines() if not line.startswith(name))
            with self.subTest(name=name), self.assertRaises(ValueError):
                logic.reset_figures(text)

    def test_garbled_line_fails(self):
        for garbled in ("reset_unknowns = x", "reset_unknowns = 7e0", "reset_unknowns: 7"):
            with self.subTest(line=garbled), self.assertRaises(ValueError):
                logic.reset_figures(RESET_LOG.replace("reset_unknowns = 7", garbled))

    def test_schedule_line_in_the_reset_log_fails(self):
        with self.assertRaises(ValueError):
            logic.reset_figures(RESET_LOG + "total_failures = 0\n")

    def test_nothing_checked_fails(self):
        with self.assertRaises(ValueError):
            logic.reset_figures(RESET_LOG.replace("reset_checks = 1028", "reset_checks = 0"))


class Tools(unittest.TestCase):
    def test_missing_simulator_fails(self):
        with mock.patch("shutil.which", return_value=None), self.assertRaises(RuntimeError):
            deck.tool("iverilog")


if __name__ == "__main__":
    unittest.main()

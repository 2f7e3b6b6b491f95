import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow_report  # noqa: E402


def finish_metrics(setup, hold):
    """Finish metrics from {corner: slack}, with the flow's own worst over the corners."""
    metrics = {"finish__timing__setup__ws": min(setup.values()), "finish__timing__hold__ws": min(hold.values())}
    for corner in setup:
        metrics[f"finish__timing__setup__ws__corner:{corner}"] = setup[corner]
        metrics[f"finish__timing__hold__ws__corner:{corner}"] = hold[corner]
    return metrics


ROUTE = {"detailedroute__route__drc_errors__iter:0": 41, "detailedroute__route__drc_errors": 3}


class Figures(unittest.TestCase):
    def test_known_answer(self):
        finish = finish_metrics({"slow": 12.5, "fast": 30.0}, {"slow": 0.4, "fast": 0.2})
        self.assertEqual(
            flow_report.figures(finish, ROUTE),
            {"setup_slack_ns": 12.5, "hold_slack_ns": 0.2, "drc_violations": 3},
        )

    def test_negative_slack_keeps_its_sign(self):
        finish = finish_metrics({"slow": -1.5, "fast": 2.0}, {"slow": 0.3, "fast": -0.05})
        results = flow_report.figures(finish, ROUTE)
        self.assertEqual(results["setup_slack_ns"], -1.5)
        self.assertEqual(results["hold_slack_ns"], -0.05)

    def test_other_metrics_are_not_taken(self):
        finish = finish_metrics({"slow": 12.5, "fast": 30.0}, {"slow": 0.4, "fast": 0.2})
        finish["finish__timing__setup__tns"] = 0
        finish["finish__timing__setup__ws__corner:typ"] = 99.0
        self.assertEqual(flow_report.figures(finish, ROUTE)["setup_slack_ns"], 12.5)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(flow_report.worst({"slow": 1.0, "fast": 2.0}), 1.0)
        self.assertEqual(flow_report.worst({"slow": 2.0, "fast": 1.0}), 1.0)

    def test_both_orders_through_the_metrics(self):
        for slow, fast in ((5.0, 7.0), (7.0, 5.0)):
            finish = finish_metrics({"slow": slow, "fast": fast}, {"slow": fast / 10, "fast": slow / 10})
            results = flow_report.figures(finish, ROUTE)
            self.assertEqual(results["setup_slack_ns"], 5.0)
            self.assertEqual(results["hold_slack_ns"], 0.5)

    def test_nothing_to_pick_fails(self):
        with self.assertRaises(flow_report.BenchError):
            flow_report.worst({})


class MissingOrGarbled(unittest.TestCase):
    def setUp(self):
        self.finish = finish_metrics({"slow": 12.5, "fast": 30.0}, {"slow": 0.4, "fast": 0.2})

    def test_missing_corner_fails(self):
        for name in ("finish__timing__setup__ws__corner:fast", "finish__timing__hold__ws__corner:slow"):
            finish = dict(self.finish)
            del finish[name]
            with self.assertRaises(flow_report.BenchError):
                flow_report.figures(finish, ROUTE)

    def test_missing_flow_worst_fails(self):
        del self.finish["finish__timing__hold__ws"]
        with self.assertRaises(flow_report.BenchError):
            flow_report.figures(self.finish, ROUTE)

    def test_corners_that_miss_the_flow_worst_fail(self):
        self.finish["finish__timing__setup__ws"] = 6.25
        with self.assertRaises(flow_report.BenchError):
            flow_report.figures(self.finish, ROUTE)

    def test_garbled_value_fails(self):
        for value in ("N/A", "12.5", None, True, float("nan"), float("inf"), [12.5]):
            finish = dict(self.finish)
            finish["finish__timing__setup__ws__corner:slow"] = value
            with self.assertRaises(flow_report.BenchError):
                flow_report.figures(finish, ROUTE)

    def test_missing_violations_fail(self):
        with self.assertRaises(flow_report.BenchError):
            flow_report.figures(self.finish, {"detailedroute__route__drc_errors__iter:0": 41})

    def test_violations_that_are_no_count_fail(self):
        for count in (-1, 2.5, "0"):
            with self.assertRaises(flow_report.BenchError):
                flow_report.figures(self.finish, {"detailedroute__route__drc_errors": count})

    def test_garbled_json_fails(self):
        for text in ("", '{"finish__timing__setup__ws": 1.0', "[1, 2]", "N/A"):
            with self.assertRaises(flow_report.BenchError):
                flow_report.parse_metrics(text, "6_report.json")

    def test_json_with_infinity_fails(self):
        finish = flow_report.parse_metrics('{"finish__timing__setup__ws": Infinity}', "6_report.json")
        with self.assertRaises(flow_report.BenchError):
            flow_report.metric(finish, "finish__timing__setup__ws")

    def test_missing_file_fails(self):
        with self.assertRaises(flow_report.BenchError):
            flow_report.read_metrics(Path(__file__).parent / "cases" / "no_such_report.json")


class RunFlow(unittest.TestCase):
    def test_failing_flow_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "make.log"
            with self.assertRaises(flow_report.BenchError):
                flow_report.run_flow([sys.executable, "-c", "print('routing failed'); raise SystemExit(2)"], log)
            self.assertIn("routing failed", log.read_text())


if __name__ == "__main__":
    unittest.main()

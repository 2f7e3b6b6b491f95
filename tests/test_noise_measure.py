import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise  # noqa: E402
from trim import BenchError  # noqa: E402

# A noise2 listing as ngspice prints it, with parts beside the device totals.
LISTING = """
onoise_total = 4.000000e-08
onoise_total_n.xdut.xinput.xm2.nsg13_lv_nmos = 1.000000e-08
onoise_total_n.xdut.xinput.xm2.nsg13_lv_nmos_flicker = 0.000000e+00
onoise_total_n.xdut.xinput.xm2.nsg13_lv_nmos_flicker = 1.000000e-11
onoise_total_n.xdut.xinput.xm2.nsg13_lv_nmos_idid = 9.000000e-09
onoise_total_n.xdut.xinput.xms1.nsg13_lv_nmos = 6.000000e-09
onoise_total_n.xdut.xtrim.x12.nr1 = 1.100000e-08
onoise_total_n.xdut.xtrim.x12.nr1_body thermal noise = 1.100000e-08
onoise_total_r.xdut.xtrim.rfloat1 = 1.000000e-09
onoise_total_r.xdut.xtrim.rfloat1_thermal = 1.000000e-09
onoise_total_r.xdut.xtrim.rfloat10 = 0.000000e+00
onoise_total_n.xdut.xinter.x3.nsg13_lv_pmos = 8.000000e-09
onoise_total_rpd = 4.000000e-09
inoise_total_rpd = 1.000000e-20
"""


class ReadTotals(unittest.TestCase):
    def test_known_listing(self):
        totals = noise.read_totals(LISTING)
        self.assertEqual(totals["onoise_total"], 4e-8)
        self.assertEqual(totals["onoise_total_rpd"], 4e-9)
        self.assertEqual(totals["onoise_total_r.xdut.xtrim.rfloat10"], 0.0)
        self.assertNotIn("onoise_total_n.xdut.xinput.xm2.nsg13_lv_nmos_idid", totals)
        self.assertEqual(len(totals), 8)

    def test_missing_total_fails(self):
        with self.assertRaises(BenchError):
            noise.read_totals("onoise_total_rpd = 4e-9\n")

    def test_garbled_value_fails(self):
        for line in ("onoise_total = 4e-0x8\n", "onoise_total = nan\n", "onoise_total = -1e-9\n"):
            with self.assertRaises(BenchError):
                noise.read_totals(line)

    def test_repeated_name_fails(self):
        with self.assertRaises(BenchError):
            noise.read_totals("onoise_total = 1e-8\nonoise_total = 2e-8\n")
        with self.assertRaises(BenchError):
            noise.read_totals(LISTING + "onoise_total_rpd = 1e-9\n")


class GroupPowers(unittest.TestCase):
    def test_unknown_device_kind_fails(self):
        listing = LISTING.replace("onoise_total = 4.000000e-08", "onoise_total = 4.1e-08") + "onoise_total_q.xdut.xinput.xq1.npn13g2 = 1e-9\n"
        with self.assertRaises(BenchError):
            noise.group_powers(noise.read_totals(listing))

    def test_groups_by_block_and_kind(self):
        groups = noise.group_powers(noise.read_totals(LISTING))
        self.assertAlmostEqual(groups["input_nmos"], 1.6e-8)
        self.assertAlmostEqual(groups["trim_res"], 1.2e-8)  # rsil, rhigh and plain resistors
        self.assertAlmostEqual(groups["inter_pmos"], 8e-9)
        self.assertAlmostEqual(groups["photodiode"], 4e-9)
        self.assertEqual(len(groups), 4)

    def test_parts_are_not_counted_twice(self):
        # Adding the parts would give 6.2e-8 against a total of 4e-8, and fail.
        groups = noise.group_powers(noise.read_totals(LISTING))
        self.assertAlmostEqual(sum(groups.values()), 4e-8)

    def test_total_that_does_not_add_up_fails(self):
        for total in ("2e-08", "8e-08"):
            with self.assertRaises(BenchError):
                noise.group_powers(noise.read_totals(LISTING.replace("onoise_total = 4.000000e-08", f"onoise_total = {total}")))

    def test_device_outside_the_blocks_fails(self):
        listing = LISTING + "onoise_total_n.xdut.xother.xm1.nsg13_lv_nmos = 1e-9\n"
        with self.assertRaises(BenchError):
            noise.group_powers(noise.read_totals(listing))

    def test_bench_device_other_than_the_photodiode_fails(self):
        listing = LISTING.replace("onoise_total = 4.000000e-08", "onoise_total = 4.1e-08") + "onoise_total_r.rprobe = 1e-9\n"
        with self.assertRaises(BenchError):
            noise.group_powers(noise.read_totals(listing))


if __name__ == "__main__":
    unittest.main()

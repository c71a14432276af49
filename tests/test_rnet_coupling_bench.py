import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from spicebench import run_bench  # noqa: E402

CELLS = ("rnet_coupling_cells.sp",)

NOMINAL = {
    "rnet_cint_n": 6e-12,
    "rnet_cint_p": 6e-12,
    "rnet_body": 0.0,
    "rnet_dacp_vgn": 0.0,
    "rnet_dacp_vgp": 0.0,
    "rnet_dacn_vgn": 0.0,
    "rnet_dacn_vgp": 0.0,
    "rnet_cal_vgn": 0.0,
    "rnet_cal_vgp": 0.0,
    "rnet_leak": 0.0,
    "rnet_q_rise": 0.0,
    "rnet_q_fall": 0.0,
}


def coupling_bench(cells=CELLS, vref=0.9, **changes):
    return run_bench("rnet_coupling.sp", cells, dict(NOMINAL, **changes), vref=vref)


class VirtualGroundCoupling(unittest.TestCase):

    def figures(self, **changes):
        code, log, figures = coupling_bench(**changes)
        self.assertEqual(code, 0, log)
        for name in ("vg_imbalance_ff", "dac_charge_fc", "cal_charge_fc"):
            self.assertIn(name, figures, log)
        return figures

    def test_balanced_network(self):
        figures = self.figures()
        self.assertAlmostEqual(figures["cvgn_pf"], 6.0, delta=1e-4)
        self.assertAlmostEqual(figures["cvgp_pf"], 6.0, delta=1e-4)
        self.assertAlmostEqual(figures["vg_imbalance_ff"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["dac_charge_fc"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["cal_charge_fc"], 0.0, delta=0.01)

    def test_imbalance_on_either_side(self):
        for side in ("rnet_cint_n", "rnet_cint_p"):
            with self.subTest(side=side):
                figures = self.figures(**{side: 6.01e-12})
                self.assertAlmostEqual(figures["vg_imbalance_ff"], 10.0, delta=0.05)

    def test_dac_end_into_its_own_virtual_ground(self):
        # 5 fF from dacp to vgn takes 0.9 V x 5 fF with it at each edge
        figures = self.figures(rnet_dacp_vgn=5e-15)
        self.assertAlmostEqual(figures["dac_charge_fc"], 4.5, delta=0.02)
        self.assertAlmostEqual(figures["dac_own_ff"], 2.5, delta=0.01)

    def test_charge_follows_vref(self):
        code, log, figures = coupling_bench(vref=0.8, rnet_dacp_vgn=5e-15)
        self.assertEqual(code, 0, log)
        self.assertAlmostEqual(figures["dac_charge_fc"], 4.0, delta=0.02)

    def test_dac_end_into_the_other_virtual_ground(self):
        for name in ("rnet_dacp_vgp", "rnet_dacn_vgn"):
            with self.subTest(coupling=name):
                figures = self.figures(**{name: 5e-15})
                self.assertAlmostEqual(figures["dac_charge_fc"], 4.5, delta=0.02)
                self.assertAlmostEqual(figures["dac_cross_ff"], 2.5, delta=0.01)

    def test_both_dac_ends_add(self):
        figures = self.figures(rnet_dacp_vgn=5e-15, rnet_dacn_vgp=5e-15)
        self.assertAlmostEqual(figures["dac_charge_fc"], 9.0, delta=0.03)

    def test_common_mode_coupling_cancels(self):
        # dacp into both virtual grounds alike moves no differential charge
        figures = self.figures(rnet_dacp_vgn=5e-15, rnet_dacp_vgp=5e-15)
        self.assertAlmostEqual(figures["dac_charge_fc"], 0.0, delta=0.02)

    def test_body_capacitance_makes_the_path_lag(self):
        # 40 fF at the middle of each 800 kohm path gives a quarter of it, -10 fF each
        figures = self.figures(rnet_body=40e-15)
        self.assertAlmostEqual(figures["dac_own_ff"], -10.0, delta=0.05)
        self.assertAlmostEqual(figures["dac_charge_fc"], 18.0, delta=0.1)

    def test_cal_coupling(self):
        # 2 fF from cal to vgn moves 1.2 V x 2 fF at either edge
        figures = self.figures(rnet_cal_vgn=2e-15)
        self.assertAlmostEqual(figures["cal_charge_fc"], 2.4, delta=0.02)
        figures = self.figures(rnet_cal_vgp=2e-15)
        self.assertAlmostEqual(figures["cal_charge_fc"], 2.4, delta=0.02)

    def test_worse_cal_edge_in_either_order(self):
        for rise, fall in ((3e-15, 1e-15), (1e-15, 3e-15)):
            with self.subTest(rise=rise, fall=fall):
                figures = self.figures(rnet_q_rise=rise, rnet_q_fall=fall)
                self.assertAlmostEqual(figures["cal_charge_fc"], 3.0, delta=0.02)

    def test_steady_current_is_not_charge(self):
        # 10 nA for 1 us would be 10 fC
        figures = self.figures(rnet_leak=10e-9, rnet_q_rise=3e-15)
        self.assertAlmostEqual(figures["cal_charge_fc"], 3.0, delta=0.02)

    def test_garbled_network_fails(self):
        code, log, figures = coupling_bench(cells=("rnet_coupling_garbled.sp",))
        self.assertNotEqual(code, 0, log)
        self.assertEqual(figures, {})

    def test_missing_cells_fail(self):
        code, log, figures = coupling_bench(cells=())
        self.assertNotEqual(code, 0, log)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import gmid  # noqa: E402
import lookup  # noqa: E402


def pulse_pair(in_rise, out_fall, in_fall, out_rise, vdd=1.2):
    """Piecewise-linear input and inverted output with 10 ps edges centred on given times."""
    time = np.linspace(0, 20e-9, 20001)
    edge = 10e-12

    def ramp(center, rising):
        level = np.clip((time - center) / edge + 0.5, 0, 1)
        return level if rising else 1 - level

    vin = vdd * (ramp(in_rise, True) - ramp(in_fall, True))
    vout = vdd * (1 - ramp(out_fall, True) + ramp(out_rise, True))
    return time, vin, vout


class Crossing(unittest.TestCase):
    def test_known_level(self):
        time = np.linspace(0, 1, 11)
        self.assertAlmostEqual(gmid.crossing(time, time, 0.5, 0, rising=True), 0.5)
        self.assertAlmostEqual(gmid.crossing(time, time, 0.25, 0, rising=True), 0.25)
        self.assertAlmostEqual(gmid.crossing(time, 1 - time, 0.25, 0, rising=False), 0.75)

    def test_direction_and_after(self):
        time = np.linspace(0, 2, 201)
        triangle = 1 - np.abs(time - 1)
        self.assertAlmostEqual(gmid.crossing(time, triangle, 0.5, 0, rising=True), 0.5)
        self.assertAlmostEqual(gmid.crossing(time, triangle, 0.5, 0, rising=False), 1.5)
        with self.assertRaises(ValueError):
            gmid.crossing(time, triangle, 0.5, 0.6, rising=True)

    def test_bad_input_fails(self):
        time = np.linspace(0, 1, 11)
        with self.assertRaises(ValueError):
            gmid.crossing(time, np.zeros(11), 0.5, 0, rising=True)
        with self.assertRaises(ValueError):
            gmid.crossing(time, np.full(11, np.nan), 0.5, 0, rising=True)
        with self.assertRaises(ValueError):
            gmid.crossing(time[::-1], time, 0.5, 0, rising=True)
        with self.assertRaises(ValueError):
            gmid.crossing(time, time[:5], 0.5, 0, rising=True)
        with self.assertRaises(ValueError):
            gmid.crossing([], [], 0.5, 0, rising=True)


class EdgeDelays(unittest.TestCase):
    def test_unequal_delays_both_orders(self):
        fall, rise = gmid.edge_delays(*pulse_pair(2e-9, 4e-9, 8e-9, 8.5e-9), 1.2, 0.5e-9)
        self.assertAlmostEqual(fall / 1e-9, 2.0, places=3)
        self.assertAlmostEqual(rise / 1e-9, 0.5, places=3)
        fall, rise = gmid.edge_delays(*pulse_pair(2e-9, 2.5e-9, 8e-9, 10e-9), 1.2, 0.5e-9)
        self.assertAlmostEqual(fall / 1e-9, 0.5, places=3)
        self.assertAlmostEqual(rise / 1e-9, 2.0, places=3)

    def test_output_that_never_switches_fails(self):
        time, vin, _ = pulse_pair(2e-9, 4e-9, 8e-9, 8.5e-9)
        with self.assertRaises(ValueError):
            gmid.edge_delays(time, vin, np.full_like(time, 1.2), 1.2, 0.5e-9)


class Wrdata(unittest.TestCase):
    text = " time  v(in)  v(out)\n 0 0 1.2\n 1e-9 0.6 0.6\n 2e-9 1.2 0\n"

    def test_parse(self):
        data = gmid.read_wrdata(self.text, 2)
        self.assertEqual(list(data), ["time", "v(in)", "v(out)"])
        self.assertAlmostEqual(data["v(in)"][1], 0.6)

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            gmid.read_wrdata(self.text, 3)
        with self.assertRaises(ValueError):
            gmid.read_wrdata(self.text.replace("0.6 0.6", "0.6 x"), 2)
        with self.assertRaises(ValueError):
            gmid.read_wrdata(self.text.replace("0.6 0.6", "0.6"), 2)
        with self.assertRaises(ValueError):
            gmid.read_wrdata("", 2)


class NgspiceRun(unittest.TestCase):
    def test_missing_model_fails(self):
        deck = "* broken\n.lib /nokit/models/cornerMOSlv.lib mos_tt\nvg g 0 0.5\n" \
               "xm g g 0 0 sg13_lv_nmos w=1u l=1u\n.control\nop\nwrdata out.txt v(g)\n.endc\n.end\n"
        with self.assertRaises(RuntimeError):
            gmid.run_ngspice(deck, ["out.txt"])


class Lookup(unittest.TestCase):
    def setUp(self):
        # Synthetic curves with known answers: gm/ID = 10 / vgs, id_w = vgs^2 * 1e-6 / L.
        lookup._gmid.cache_clear()
        lookup._csi.cache_clear()
        self.folder = Path(tempfile.mkdtemp(prefix="lookup_"))
        lines = [gmid.BANNER, "corner,l_um,vds,vgs,id_w,gm_id,gm_gds,ft,cgg_w"]
        for l_um in (1.0, 4.0):
            for vgs in np.linspace(0.1, 1.0, 91):
                lines.append(f"tt,{l_um},0.6,{vgs:.4f},{vgs ** 2 * 1e-6 / l_um:.6e},"
                             f"{10 / vgs:.6g},{50 * l_um},{1e9 / l_um:.4e},{1e-15 * l_um:.4e}")
        (self.folder / "gmid_nmos.csv").write_text("\n".join(lines) + "\n")
        lines = [gmid.BANNER, "corner,i_starve,t_fall,t_rise"]
        for current in (1e-7, 1e-6, 1e-5):
            lines.append(f"tt,{current:.4e},{1e-14 / current:.4e},{3e-10:.4e}")
        (self.folder / "delay_csi.csv").write_text("\n".join(lines) + "\n")

    def test_known_points(self):
        value = lookup.at_gm_id("nmos", "id_w", 20, 1.0, folder=self.folder)
        self.assertAlmostEqual(value / 0.25e-6, 1, places=2)
        value = lookup.at_gm_id("nmos", "vgs", 20, 4.0, folder=self.folder)
        self.assertAlmostEqual(value, 0.5, places=3)
        value = lookup.at_gm_id("nmos", "id_w", 20, 2.0, folder=self.folder)
        self.assertAlmostEqual(value / 0.125e-6, 1, places=2)
        value = lookup.at_gm_id("nmos", "gm_gds", 20, 2.0, folder=self.folder)
        self.assertAlmostEqual(value, 125, places=3)

    def test_out_of_range_fails(self):
        with self.assertRaises(ValueError):
            lookup.at_gm_id("nmos", "id_w", 200, 1.0, folder=self.folder)
        with self.assertRaises(ValueError):
            lookup.at_gm_id("nmos", "id_w", 20, 8.0, folder=self.folder)
        with self.assertRaises(KeyError):
            lookup.at_gm_id("nmos", "id_w", 20, 1.0, corner="ss_cold", folder=self.folder)
        with self.assertRaises(KeyError):
            lookup.at_gm_id("nmos", "gain", 20, 1.0, folder=self.folder)

    def test_delay(self):
        self.assertAlmostEqual(lookup.csi_delay(1e-6, folder=self.folder) / 1e-8, 1, places=4)
        self.assertAlmostEqual(lookup.csi_delay(2e-6, folder=self.folder) / 5e-9, 1, places=4)
        self.assertAlmostEqual(lookup.csi_delay(2e-6, edge="rise", folder=self.folder) / 3e-10, 1,
                               places=4)
        with self.assertRaises(ValueError):
            lookup.csi_delay(2e-5, folder=self.folder)

    def test_missing_or_foreign_table_fails(self):
        with self.assertRaises(FileNotFoundError):
            lookup.read_table(self.folder / "gmid_pmos.csv")
        foreign = self.folder / "foreign.csv"
        foreign.write_text("corner,i_starve\ntt,1\n")
        with self.assertRaises(ValueError):
            lookup.read_table(foreign)
        garbled = self.folder / "garbled.csv"
        garbled.write_text(gmid.BANNER + "\ncorner,i_starve,t_fall\ntt,1\n")
        with self.assertRaises(ValueError):
            lookup.read_table(garbled)

    def test_generated_tables_cover_the_grid(self):
        for device in ("nmos", "pmos"):
            self.assertEqual(lookup.lengths(device), gmid.LENGTHS_UM)
            for corner in gmid.CORNERS:
                curve = lookup.gmid_curve(device, corner, 4.0)
                self.assertEqual(len(curve["vgs"]), gmid.VGS_POINTS)
        lookup.gmid_curve("pmos", "ss_cold", 0.13, vds=gmid.PASS_VDS)


if __name__ == "__main__":
    unittest.main()

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import run_corners  # noqa: E402

PDK_ROOT = Path(os.environ["PDK_ROOT"])


def run_deck(text):
    """Run a deck in a scratch folder; return the exit code and the RESULT figures."""
    with tempfile.TemporaryDirectory(prefix="deck_") as folder:
        folder = Path(folder)
        shutil.copy(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
        (folder / "deck.sp").write_text(text)
        env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=600)
        log = result.stdout + result.stderr
        try:
            figures = run_corners.parse_results(log)
        except ValueError:
            figures = {}
        return result.returncode, figures


# BIAS MEASUREMENT
def bias_deck(wave_n, wave_p, final_block="1u", with_p=True):
    """The bias testbench with the block replaced by sources of known waveforms."""
    text = (CASES / "bias_tb.sp").read_text()
    head, rest = text.split("* SUPPLY AND ENABLE\n")
    _, control = rest.split(".control\n")
    head = head.replace(".include ../../cells/bias.sp\n", "")
    body = [
        "vdd vdd 0 1.2",
        "vblock vdd vddb 0",
        f"iblock vddb 0 pwl(0 0.5n 1u 0.5n 1.01u {final_block})",
        "vmid mid 0 0.6",
        "vnb nb 0 pwl(0 0 1u 0 1.01u 0.3)",
        "vpb pb 0 pwl(0 1.2 1u 1.2 1.01u 0.72)",
        "ven en 0 pwl(0 0 1u 0 1.001u 1.2)",
        "vsense_n mid dn 0",
        f"isense_n dn 0 pwl({wave_n})",
    ]
    if with_p:
        body += ["vsense_p dp mid 0", f"isense_p vdd dp pwl({wave_p})"]
    return head + "\n".join(body) + "\n\n.control\n" + control


RAMP = "0 0 1u 0 1.8u 0.5u 8u 0.5u"            # inside 10 % from 1.72 us: 0.72 us
OVERSHOOT = "0 0 1u 0 1.3u 0.6u 1.6u 0.5u 8u 0.5u"  # leaves 10 % at 1.45 us: 0.45 us


class BiasMeasurement(unittest.TestCase):
    def test_known_start_times_both_orders(self):
        code, figures = run_deck(bias_deck(RAMP, OVERSHOOT))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["t_start_n_us"], 0.72, delta=0.01)
        self.assertAlmostEqual(figures["t_start_p_us"], 0.45, delta=0.01)
        self.assertAlmostEqual(figures["unit_n_ua"], 0.5, delta=0.001)
        self.assertAlmostEqual(figures["iq_ua"], 1.0, delta=0.001)
        self.assertAlmostEqual(figures["iq_off_na"], 0.5, delta=0.01)
        code, figures = run_deck(bias_deck(OVERSHOOT, RAMP))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["t_start_n_us"], 0.45, delta=0.01)
        self.assertAlmostEqual(figures["t_start_p_us"], 0.72, delta=0.01)

    def test_slow_start_fails(self):
        code, figures = run_deck(bias_deck("0 0 1u 0 3.7u 0.5u 8u 0.5u", RAMP))
        self.assertNotEqual(code, 0)
        self.assertAlmostEqual(figures["t_start_n_us"], 2.43, delta=0.01)

    def test_current_out_of_range_fails(self):
        code, _ = run_deck(bias_deck("0 0 1u 0 1.8u 0.3u 8u 0.3u", RAMP))
        self.assertNotEqual(code, 0)
        code, _ = run_deck(bias_deck(RAMP, RAMP, final_block="1.6u"))
        self.assertNotEqual(code, 0)

    def test_unsettled_or_missing_current_fails(self):
        code, _ = run_deck(bias_deck("0 0 1u 0 8u 0.5u", RAMP))
        self.assertNotEqual(code, 0)
        code, _ = run_deck(bias_deck(RAMP, RAMP, with_p=False))
        self.assertNotEqual(code, 0)


# DAC MEASUREMENT
def dac_deck(extra="0", slope="0", enabled=True, held=True):
    """The DAC testbench around a behavioural DAC: 340 nA + 10 nA per code + extra."""
    text = (CASES / "dzdac_tb.sp").read_text()
    code = " + ".join(f"{2 ** bit}*u(0.6 - v(B{bit}N))" for bit in range(6))
    on = "u(1.1 - v(PB))" if enabled else "0"
    model = "\n".join([
        ".subckt dzdac VDD VSS PB B0N B1N B2N B3N B4N B5N IDZ",
        f"bdac VDD IDZ i = {on} * (340n + 10n*({code}) + {extra}) * (1 + {slope}*(v(IDZ) - 0.3))",
        f"bload VDD VSS i = {on} * 0.5u",
        ".ends dzdac",
    ])
    text = text.replace(".include ../../cells/dzdac.sp", model)
    if not held:
        text = text.replace("vidz idz 0 0.3", "ridz idz 0 1meg\nvidz spare 0 0.3")
    return text


def step(code_from, amount):
    """An extra current added at every code at or above code_from."""
    return f"{amount}*u(({' + '.join(f'{2 ** bit}*u(0.6 - v(B{bit}N))' for bit in range(6))}) - {code_from - 0.5})"


class DacMeasurement(unittest.TestCase):
    def test_ideal_dac(self):
        code, figures = run_deck(dac_deck())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["floor_na"], 340, delta=0.05)
        self.assertAlmostEqual(figures["lsb_na"], 10, delta=0.005)
        self.assertAlmostEqual(figures["floor_units"], 34, delta=0.01)
        self.assertAlmostEqual(figures["code32_na"], 660, delta=0.1)
        self.assertAlmostEqual(figures["overhead_ua"], 0.5, delta=0.001)
        self.assertLess(figures["dnl_worst_lsb"], 0.001)

    def test_floor_of_ten_units_either_way_fails(self):
        code, figures = run_deck(dac_deck(extra="100n"))
        self.assertNotEqual(code, 0)
        self.assertAlmostEqual(figures["floor_units"], 44, delta=0.01)
        code, figures = run_deck(dac_deck(extra="-100n"))
        self.assertNotEqual(code, 0)
        self.assertAlmostEqual(figures["floor_units"], 24, delta=0.01)

    def test_worst_dnl_both_orders(self):
        code, figures = run_deck(dac_deck(extra=f"{step(32, '3n')} - {step(48, '1n')}"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["dnl_worst_lsb"], 0.2959, delta=0.002)
        code, figures = run_deck(dac_deck(extra=f"{step(32, '1n')} - {step(48, '3n')}"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["dnl_worst_lsb"], 0.2978, delta=0.002)

    def test_output_resistance(self):
        code, figures = run_deck(dac_deck(slope="0.1"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["hold_pct"], 3.0, delta=0.01)
        code, figures = run_deck(dac_deck(slope="0.4"))
        self.assertNotEqual(code, 0)

    def test_non_monotonic_fails(self):
        code, figures = run_deck(dac_deck(extra=f"-{step(32, '12n')}"))
        self.assertNotEqual(code, 0)
        self.assertLess(figures["step_min_na"], 0)

    def test_dead_or_unheld_output_fails(self):
        code, _ = run_deck(dac_deck(enabled=False))
        self.assertNotEqual(code, 0)
        code, _ = run_deck(dac_deck(held=False))
        self.assertNotEqual(code, 0)


# CORNER RUNNER
class Runner(unittest.TestCase):
    block = ("* CORNER\n.lib models/cornerMOSlv.lib mos_tt\n.lib models/cornerRES.lib res_typ\n"
             ".lib models/cornerCAP.lib cap_typ\n.temp 27\n.param vsupply=1.2\n"
             ".param check_iq=1\n* END CORNER\n")

    def test_corner_block_swapped(self):
        text = run_corners.corner_deck("* deck\n" + self.block + ".end\n", "ss_cold")
        self.assertIn("mos_ss", text)
        self.assertIn("res_wcs", text)
        self.assertIn("cap_wcs", text)
        self.assertIn(".temp -40", text)
        self.assertIn(".param vsupply=1.08", text)
        self.assertIn(".param check_iq=0", text)
        self.assertNotIn("mos_tt", text)

    def test_bad_corner_block_fails(self):
        with self.assertRaises(ValueError):
            run_corners.corner_deck("* deck\n.end\n", "tt")
        with self.assertRaises(ValueError):
            run_corners.corner_deck(self.block.replace(".temp 27\n", ""), "tt")
        with self.assertRaises(KeyError):
            run_corners.corner_deck(self.block, "nokit")

    def test_results_parsed(self):
        log = "noise\nRESULT unit_n_ua 0.52\nRESULT t_start_n_us 1.25e+00\nPASS\n"
        self.assertEqual(run_corners.parse_results(log), {"unit_n_ua": 0.52, "t_start_n_us": 1.25})

    def test_garbled_or_missing_results_fail(self):
        with self.assertRaises(ValueError):
            run_corners.parse_results("PASS\n")
        with self.assertRaises(ValueError):
            run_corners.parse_results("RESULT unit_n_ua\n")
        with self.assertRaises(ValueError):
            run_corners.parse_results("RESULT unit_n_ua 0.5 uA\n")


if __name__ == "__main__":
    unittest.main()

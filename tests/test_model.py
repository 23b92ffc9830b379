# Model tests

import json
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import hohlo_model as model  # noqa: E402


def load_tank_case():
    with open(os.path.join(CASES, "model_tank.json")) as handle:
        return json.load(handle)


def constant_section(channel, capacitance, coupling, conductance):
    """Varactor section of a constant capacitance on both sides, controls 0.5 and 2.0 V."""
    gates = np.round(np.arange(-1.0, 3.5005, 0.01), 6)
    side = {"coupling_f": coupling, "charge_c": (capacitance * gates).tolist(), "conductance_s": [conductance] * 2}
    return {"channel_v": channel, "gate_v": gates.tolist(), "p": side, "n": dict(side)}


def write_columns(path, names, rows):
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<17}" for name in names) + "\n")
        for row in rows:
            handle.write("".join(f" {value: .10e}" for value in row) + "\n")


def write_section_blocks(folder, sections, controls=(0.5, 1.0), frequency=5e9):
    """Varactor block files of constant-capacitance sections, as the bench writes them.

    Each section maps its channel net to a channel level, a capacitance, a
    coupling capacitance and a conductance, which is scaled by the control
    voltage so that each control keeps its own value. One ramp a side spans
    the controls with 1 V to spare.
    """
    omega = 2.0 * math.pi * frequency
    lines = ["setting corner test", "operating operating.dat"]
    names = ["vvar1", "vvar2", "vddv", "vb", "nbias", "tail"]
    values = [0.33, 0.7, 1.8, 0.6, 1.0, 0.002]
    low = min(controls) - 1.0
    high = max(controls) + 1.0
    for name, (level, capacitance, coupling, conductance) in sections.items():
        names.append(f"channel_{name}")
        values.append(level)
        for side in "pn":
            time = np.linspace(0.0, 100e-9, 201)
            voltage = low + (high - low) * time / 100e-9
            current = np.full(len(time), capacitance * (high - low) / 100e-9)
            write_columns(os.path.join(folder, f"coupling_{name}_{side}.dat"),
                          ["frequency", "admittance", "admittance"], [(frequency, 0.0, omega * coupling)])
            lines.append(f"coupling {name} {side} coupling_{name}_{side}.dat")
            ramp = f"varactor_{name}_{side}.dat"
            write_columns(os.path.join(folder, ramp), ["time", "voltage", "current"], zip(time, voltage, current))
            lines.append(f"varactor {name} {side} {ramp}")
            for control in controls:
                small = f"varactor_ac_{name}_{side}_{control:.2f}.dat"
                write_columns(os.path.join(folder, small), ["frequency", "admittance", "admittance"],
                              [(frequency, conductance * control, omega * capacitance)])
                lines.append(f"varactor_ac {name} {side} {control} {small}")
    write_columns(os.path.join(folder, "operating.dat"), names, [values])
    with open(os.path.join(folder, "manifest.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return omega


def drop_manifest_lines(folder, prefix):
    path = os.path.join(folder, "manifest.txt")
    with open(path) as handle:
        lines = handle.read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(line for line in lines if not line.startswith(prefix)) + "\n")


def square_switch(on_conductance):
    """Switch that conducts a fixed amount above 0.5 V on the gate."""
    gates = np.round(np.arange(-1.0, 2.05, 0.1), 6)
    channels = np.round(np.arange(-1.0, 1.05, 0.1), 6)
    row = np.where(gates > 0.5, on_conductance, 1e-12)
    return model.Switch(gates, channels, np.tile(row, (len(channels), 1)))


def square_wave():
    return np.array([1.0] * 32 + [0.0] * 32)


class LcFrequencyTest(unittest.TestCase):

    def test_lossless_tank(self):
        print("lc: 1 nH with 1 pF")
        self.assertAlmostEqual(model.lc_frequency(1e-9, 1e-12) / 5.0329212104e9, 1.0, places=9)

    def test_series_loss_lowers_frequency(self):
        print("lc: 2 nH with 2 pi ohm across 0.5 pF")
        frequency = model.lc_frequency(2e-9, 0.5e-12, 2.0 * math.pi)
        self.assertAlmostEqual(frequency / 5.0080231540e9, 1.0, places=9)

    def test_no_resonance(self):
        print("lc: zero capacitance and overwhelming loss")
        with self.assertRaises(model.ModelError):
            model.lc_frequency(1e-9, 0.0)
        with self.assertRaises(model.ModelError):
            model.lc_frequency(1e-9, 1e-12, 100.0)


class DescribingFunctionTest(unittest.TestCase):

    grid = np.linspace(0.0, 2.0, 401)

    def test_constant_capacitance(self):
        print("varactor: a constant 200 fF behind 1 pF")
        charge = 200e-15 * self.grid
        for amplitude in (0.01, 0.3):
            value = model.describing_capacitance(self.grid, charge, 1e-12, 1.0, amplitude)
            self.assertAlmostEqual(value / model.series(1e-12, 200e-15), 1.0, places=6)

    def test_step_averages_both_sides(self):
        print("varactor: a step from 100 to 300 fF at the bias averages to 200 fF")
        charge = np.where(self.grid < 1.0, 100e-15, 300e-15) * (self.grid - 1.0)
        value = model.describing_capacitance(self.grid, charge, 1.0, 1.0, 0.5)
        self.assertAlmostEqual(value / 200e-15, 1.0, places=2)

    def test_swing_outside_curve(self):
        print("varactor: a swing beyond the simulated range")
        with self.assertRaises(model.ModelError):
            model.describing_capacitance(self.grid, 200e-15 * self.grid, 1e-12, 1.0, 3.0)

    def test_charge_from_ramp(self):
        print("varactor: 1 uA for 1 ns is 1 fC")
        time = np.linspace(0.0, 1e-9, 11)
        charge = model.charge_curve(time, np.linspace(0.0, 1.0, 11), np.full(11, 1e-6))
        self.assertAlmostEqual(charge[-1] / 1e-15, 1.0, places=9)
        with self.assertRaises(model.ModelError):
            model.charge_curve(time, np.linspace(1.0, 0.0, 11), np.full(11, 1e-6))


class TankTest(unittest.TestCase):

    def setUp(self):
        self.tank = model.Tank(load_tank_case())

    def test_known_frequency_and_amplitude(self):
        print("tank: code 0 at 2.0 V, 418.3 fF across 2 nH")
        point = self.tank.solve(0, 2.0)
        self.assertAlmostEqual(point["c_total_f"] / 418.3333e-15, 1.0, places=5)
        self.assertAlmostEqual(point["f_vco_hz"] / 5.5022953462e9, 1.0, places=7)
        self.assertAlmostEqual(point["f_lo_hz"] / 2.7511476731e9, 1.0, places=7)
        self.assertAlmostEqual(point["amplitude_v"], 1.1743590, places=5)

    def test_band_code_lowers_frequency(self):
        print("tank: every higher band code is lower in frequency")
        rows = model.tuning_map(self.tank)
        self.assertEqual(len(rows), 16)
        for control in (0.5, 2.0):
            frequencies = [row["f_vco_hz"] for row in rows if row["control_v"] == control]
            self.assertTrue(all(b < a for a, b in zip(frequencies, frequencies[1:])), frequencies)
        self.assertAlmostEqual(rows[15]["f_vco_hz"] / 4.1557979141e9, 1.0, places=7)

    def test_gate_bias_is_the_control_voltage(self):
        print("tank: one charge curve, 100 fF below 1.25 V and 200 fF above, read at each control voltage")
        low = self.tank.solve(3, 0.5)
        high = self.tank.solve(3, 2.0)
        self.assertAlmostEqual(low["c_varactor_f"] / (model.series(1e-12, 100e-15) / 2.0), 1.0, places=6)
        self.assertAlmostEqual(high["c_varactor_f"] / (model.series(1e-12, 200e-15) / 2.0), 1.0, places=6)
        self.assertAlmostEqual(low["f_vco_hz"] / 4.9568975958e9, 1.0, places=7)
        self.assertAlmostEqual(high["f_vco_hz"] / 4.7842263331e9, 1.0, places=7)

    def test_losses_beyond_gain(self):
        print("tank: a loss above the pair's gain does not start")
        parameters = load_tank_case()
        section = parameters["varactor"]["sections"]["vvar1"]
        section["p"]["conductance_s"] = [1e-2, 1e-2]
        section["n"]["conductance_s"] = [1e-2, 1e-2]
        with self.assertRaises(model.ModelError):
            model.Tank(parameters).solve(0, 0.5)

    def test_missing_parameter(self):
        print("tank: a parameter set without its coil")
        parameters = load_tank_case()
        del parameters["coil"]
        with self.assertRaises(model.ModelError):
            model.Tank(parameters)

    def test_unsimulated_control(self):
        print("tank: a control voltage that was not simulated")
        with self.assertRaises(model.ModelError):
            self.tank.solve(0, 0.7)

    def test_steepest_control_in_both_orders(self):
        print("tank: steepest control voltage other than 0.9 V, rows in both orders")
        lo = {0.5: 2.30e9, 0.7: 2.36e9, 0.9: 2.44e9, 1.1: 2.50e9, 1.3: 2.52e9}
        rows = [{"band_code": 4, "control_v": control, "f_lo_hz": frequency} for control, frequency in lo.items()]
        rows.append({"band_code": 5, "control_v": 0.7, "f_lo_hz": 2.90e9})
        for ordered in (rows, rows[::-1]):
            steep = model.steepest_control(ordered, 4, 0.9)
            self.assertAlmostEqual(steep["control_v"], 0.7)
            self.assertAlmostEqual(steep["slope_hz_per_v"] / 0.35e9, 1.0, places=9)
            self.assertAlmostEqual(steep["f_lo_hz"], 2.36e9)
        self.assertAlmostEqual(model.steepest_control(rows, 4, 0.7)["control_v"], 0.9)
        with self.assertRaises(model.ModelError):
            model.steepest_control(rows, 5, 0.9)

    def test_nearest_code_in_both_orders(self):
        print("tank: nearest code to 2.44 GHz, rows in both orders")
        rows = [{"band_code": 3, "control_v": 0.9, "f_lo_hz": 2.47e9},
                {"band_code": 4, "control_v": 0.9, "f_lo_hz": 2.43e9},
                {"band_code": 5, "control_v": 0.5, "f_lo_hz": 2.44e9}]
        self.assertEqual(model.nearest_code(rows, 0.9, 2.44e9)["band_code"], 4)
        self.assertEqual(model.nearest_code(rows[::-1], 0.9, 2.44e9)["band_code"], 4)
        self.assertEqual(model.nearest_code(rows, 0.9, 2.46e9)["band_code"], 3)
        with self.assertRaises(model.ModelError):
            model.nearest_code(rows, 1.6, 2.44e9)


class VaractorSectionTest(unittest.TestCase):

    def test_two_sections_add(self):
        print("sections: 200 fF and 100 fF behind 1 pF, each side in series, add across the tank")
        parameters = load_tank_case()
        parameters["varactor"]["sections"] = {"vss": constant_section(0.0, 200e-15, 1e-12, 4e-4),
                                              "vvar1": constant_section(0.33, 100e-15, 1e-12, 2e-4)}
        tank = model.Tank(parameters)
        capacitance, conductance = tank.varactor(0.5, 0.4)
        omega = tank.omega
        expected = 0j
        for small, loss in ((200e-15, 4e-4), (100e-15, 2e-4)):
            side = complex(loss, omega * model.series(1e-12, small))
            expected += model.series(side, side)
        self.assertAlmostEqual(capacitance / (expected.imag / omega), 1.0, places=6)
        self.assertAlmostEqual(conductance / expected.real, 1.0, places=9)

    def test_split_section_tunes_alike(self):
        print("sections: one section split into two halves tunes exactly as before")
        whole = model.Tank(load_tank_case()).solve(3, 0.5)
        parameters = load_tank_case()
        section = parameters["varactor"]["sections"].pop("vvar1")
        for side in "pn":
            section[side]["coupling_f"] /= 2.0
            section[side]["charge_c"] = (np.array(section[side]["charge_c"]) / 2.0).tolist()
            section[side]["conductance_s"] = [value / 2.0 for value in section[side]["conductance_s"]]
        parameters["varactor"]["sections"] = {"vvar1": section, "vvar2": section}
        split = model.Tank(parameters).solve(3, 0.5)
        self.assertAlmostEqual(split["c_varactor_f"] / whole["c_varactor_f"], 1.0, places=9)
        self.assertAlmostEqual(split["f_vco_hz"] / whole["f_vco_hz"], 1.0, places=9)

    def test_section_without_side(self):
        print("sections: a section without its n side, and no section at all")
        parameters = load_tank_case()
        del parameters["varactor"]["sections"]["vvar1"]["n"]
        with self.assertRaises(model.ModelError):
            model.Tank(parameters)
        parameters = load_tank_case()
        parameters["varactor"]["sections"] = {}
        with self.assertRaises(model.ModelError):
            model.Tank(parameters)

    def test_curve_per_control_or_short_curve(self):
        print("sections: a charge curve per control voltage, and a curve short of 2.0 V, are refused")
        parameters = load_tank_case()
        section = parameters["varactor"]["sections"]["vvar1"]
        section["p"]["charge_c"] = [section["p"]["charge_c"]] * 2
        with self.assertRaises(model.ModelError):
            model.Tank(parameters)
        parameters = load_tank_case()
        section = parameters["varactor"]["sections"]["vvar1"]
        section["gate_v"] = section["gate_v"][:250]
        for side in "pn":
            section[side]["charge_c"] = section[side]["charge_c"][:250]
        with self.assertRaises(model.ModelError):
            model.Tank(parameters)

    def test_section_gain(self):
        print("sections: C = 100 fF + 100 fF/V behind a large coupling, LO gain -f C'/(4 C_total)")
        parameters = load_tank_case()
        section = parameters["varactor"]["sections"]["vvar1"]
        gates = np.array(section["gate_v"])
        for side in "pn":
            section[side]["coupling_f"] = 1e-6
            section[side]["charge_c"] = (100e-15 * gates + 50e-15 * gates ** 2).tolist()
        tank = model.Tank(parameters)
        for control in (0.5, 2.0):
            total = 300e-15 + 35e-15 + (100e-15 + 100e-15 * control) / 2.0
            lo = 1.0 / (2.0 * math.pi * math.sqrt(2e-9 * total)) / 2.0
            gains = model.section_gains(tank, 0, control)
            self.assertEqual(list(gains), ["vvar1"])
            self.assertAlmostEqual(gains["vvar1"] / (-lo * 100e-15 / (4.0 * total)), 1.0, places=4)
        with self.assertRaises(model.ModelError):
            tank.solve(0, 0.5, {"vvar3": 0.01})

    def test_section_gains_add_to_control_slope(self):
        print("sections: two unequal sections, their gains add to the slope of a common bias step")
        parameters = load_tank_case()
        gates = np.array(parameters["varactor"]["sections"]["vvar1"]["gate_v"])
        sections = {}
        for name, slope in (("vss", 40e-15), ("vvar2", 120e-15)):
            section = constant_section(0.0, 0.0, 1e-12, 4e-4)
            for side in "pn":
                section[side]["charge_c"] = (100e-15 * gates + 0.5 * slope * gates ** 2).tolist()
            sections[name] = section
        parameters["varactor"]["sections"] = sections
        tank = model.Tank(parameters)
        gains = model.section_gains(tank, 2, 0.5)
        self.assertLess(gains["vss"], 0.0)

        # Each side's slope reaches the tank through its 1 pF coupling, (Cc / (Cc + C))^2
        ratio = 3.0 * ((1e-12 + 120e-15) / (1e-12 + 160e-15)) ** 2
        self.assertAlmostEqual(gains["vvar2"] / gains["vss"] / ratio, 1.0, places=2)

        # Move both sections together
        step = 0.01
        up = tank.solve(2, 0.5, {"vss": step, "vvar2": step})["f_lo_hz"]
        down = tank.solve(2, 0.5, {"vss": -step, "vvar2": -step})["f_lo_hz"]
        self.assertAlmostEqual(sum(gains.values()) / ((up - down) / (2.0 * step)), 1.0, places=3)

    def test_section_fit(self):
        print("sections: two sections fitted from block files keep their own level, capacitance and loss")
        with tempfile.TemporaryDirectory() as folder:
            omega = write_section_blocks(folder, {"vvar1": (0.33, 200e-15, 1e-12, 4e-4),
                                                  "vvar2": (0.7, 100e-15, 0.8e-12, 2e-4)})
            varactor = model.fit_varactors(model.read_manifest(folder, ("operating", "varactor")), omega)
        self.assertEqual(varactor["control_v"], [0.5, 1.0])
        self.assertEqual(sorted(varactor["sections"]), ["vvar1", "vvar2"])
        for name, level, capacitance, coupling, conductance in (("vvar1", 0.33, 200e-15, 1e-12, 4e-4),
                                                                ("vvar2", 0.7, 100e-15, 0.8e-12, 2e-4)):
            section = varactor["sections"][name]
            self.assertAlmostEqual(section["channel_v"], level)
            gates = np.array(section["gate_v"])
            self.assertLess(gates[0], 0.5 - 0.9)
            self.assertGreater(gates[-1], 1.0 + 0.9)
            for side in "pn":
                charge = np.array(section[side]["charge_c"])
                self.assertEqual(charge.shape, gates.shape)
                self.assertAlmostEqual(float(np.mean(np.gradient(charge, gates))) / capacitance, 1.0, places=6)
                self.assertAlmostEqual(section[side]["coupling_f"] / coupling, 1.0, places=9)
                for value, control in zip(section[side]["conductance_s"], (0.5, 1.0)):
                    self.assertAlmostEqual(value / (conductance * control), 1.0, places=9)

    def test_missing_section_file(self):
        print("sections: a section's ramp file that is not there")
        with tempfile.TemporaryDirectory() as folder:
            omega = write_section_blocks(folder, {"vvar1": (0.33, 200e-15, 1e-12, 4e-4),
                                                  "vvar2": (0.7, 100e-15, 1e-12, 2e-4)})
            os.remove(os.path.join(folder, "varactor_vvar2_n.dat"))
            with self.assertRaises(model.ModelError):
                model.fit_varactors(model.read_manifest(folder, ("operating", "varactor")), omega)

    def test_garbled_section_file(self):
        print("sections: a garbled line in a section's ramp file and in its admittance file")
        for garbled in ("varactor_vvar2_p.dat", "varactor_ac_vvar2_p_0.50.dat"):
            with tempfile.TemporaryDirectory() as folder:
                omega = write_section_blocks(folder, {"vvar1": (0.33, 200e-15, 1e-12, 4e-4),
                                                      "vvar2": (0.7, 100e-15, 1e-12, 2e-4)})
                with open(os.path.join(folder, garbled), "a") as handle:
                    handle.write(" 5.0e9 nan? 1.0e-3\n")
                with self.assertRaises(model.ModelError):
                    model.fit_varactors(model.read_manifest(folder, ("operating", "varactor")), omega)

    def test_section_entries_incomplete(self):
        print("sections: a side's ramp or one control's admittance missing, and a level missing")
        for prefix in ("varactor vvar2 n", "varactor_ac vvar2 n 1.0"):
            with tempfile.TemporaryDirectory() as folder:
                omega = write_section_blocks(folder, {"vvar1": (0.33, 200e-15, 1e-12, 4e-4),
                                                      "vvar2": (0.7, 100e-15, 1e-12, 2e-4)})
                drop_manifest_lines(folder, prefix)
                with self.assertRaises(model.ModelError):
                    model.fit_varactors(model.read_manifest(folder, ("operating", "varactor")), omega)
        with tempfile.TemporaryDirectory() as folder:
            omega = write_section_blocks(folder, {"vvar2": (0.7, 100e-15, 1e-12, 2e-4)})
            write_columns(os.path.join(folder, "operating.dat"), ["vvar1", "vvar2", "vddv", "vb", "nbias", "tail"],
                          [(0.33, 0.7, 1.8, 0.6, 1.0, 0.002)])
            with self.assertRaises(model.ModelError):
                model.fit_varactors(model.read_manifest(folder, ("operating", "varactor")), omega)


class QuadTest(unittest.TestCase):

    options = {"if_periods": 24, "settle_periods": 4, "source_ohms": 1e-3, "source_henries": 0.0}

    def gain_db(self, switch, powers=(-30.0,), hold=0.0):
        rows = model.compression_sweep(switch, square_wave(), 2.4e9, hold, powers=powers, **self.options)
        return rows

    def test_ideal_switch_gives_two_over_pi(self):
        print("quad: 1 ohm switches into 1 kohm give 2/pi")
        rows = self.gain_db(square_switch(1.0))
        expected = 20.0 * math.log10(2.0 / math.pi * 1000.0 / 1001.0)
        self.assertAlmostEqual(rows[0]["conversion_db"], expected, places=2)

    def test_on_resistance_loss(self):
        print("quad: 1 kohm switches into 1 kohm lose another 6 dB")
        rows = self.gain_db(square_switch(1e-3))
        expected = 20.0 * math.log10(2.0 / math.pi * 0.5)
        self.assertAlmostEqual(rows[0]["conversion_db"], expected, places=2)

    def test_compression_grows_with_input(self):
        print("quad: square-law switches compress at high input")
        gates = np.round(np.arange(-1.0, 2.05, 0.05), 6)
        channels = np.round(np.arange(-1.6, 1.65, 0.05), 6)
        overdrive = np.maximum(gates[None, :] - channels[:, None] - 0.4, 0.0)
        switch = model.Switch(gates, channels, 0.02 * overdrive + 1e-9)
        rows = self.gain_db(switch, powers=(-30.0, 0.0, 6.0, 10.0))
        compressions = [row["compression_db"] for row in rows]
        self.assertTrue(all(b < a for a, b in zip(compressions, compressions[1:])), compressions)
        self.assertLess(compressions[-1], -1.0)

    def test_sweep_ends_at_table_edge(self):
        print("quad: a sweep past the switch table ends at its edge once the gain is 1 dB down")
        gates = np.round(np.arange(-1.0, 2.05, 0.05), 6)
        channels = np.round(np.arange(-1.0, 1.05, 0.05), 6)
        overdrive = np.maximum(gates[None, :] - channels[:, None] - 0.4, 0.0)
        switch = model.Switch(gates, channels, 0.02 * overdrive + 1e-9)
        rows = self.gain_db(switch, powers=(-30.0, 0.0, 3.0, 6.0, 10.0))
        self.assertEqual([row["input_dbm"] for row in rows], [-30.0, 0.0, 3.0, 6.0])
        self.assertLess(rows[-1]["compression_db"], -1.0)

    def test_sweep_leaves_table_before_compression(self):
        print("quad: a sweep that leaves the switch table before 1 dB of compression fails")
        gates = np.round(np.arange(-1.0, 2.05, 0.05), 6)
        channels = np.round(np.arange(-0.2, 0.25, 0.05), 6)
        linear = 0.02 * np.maximum(gates[None, :] - 0.4, 0.0) + 0.0 * channels[:, None] + 1e-9
        switch = model.Switch(gates, channels, linear)
        with self.assertRaises(model.ModelError):
            self.gain_db(switch, powers=(-30.0, -20.0, 0.0, 10.0))

    def test_source_coil(self):
        print("quad: 10 nH source coils before two quads of 2 kohm input each")
        options = dict(self.options, source_henries=10e-9, steps=256)
        rows = model.compression_sweep(square_switch(1.0), square_wave(), 2.4e9, 0.0, powers=(-30.0,), **options)

        # Backward Euler gives the coil a small series resistance as well
        step = 1.0 / (2.4e9 * 256)
        omega = 2.0 * math.pi * 2.4e9 * (1.0 + 1.0 / 24)
        coils = 2.0 * 10e-9 / step * (1.0 - np.exp(-1j * omega * step))
        expected = 1001.0 / abs(1001.0 + coils)
        self.assertAlmostEqual(rows[0]["rf_amplitude_v"] / rows[0]["emf_v"], expected, places=2)

    def test_switch_in_saturation(self):
        print("quad: a square-law switch carries k/2 (overdrive)^2 once pinched off")
        gates = np.round(np.arange(-1.0, 2.05, 0.05), 6)
        channels = np.round(np.arange(-1.6, 1.65, 0.05), 6)
        switch = model.Switch(gates, channels, 0.02 * np.maximum(gates[None, :] - channels[:, None] - 0.4, 0.0))
        self.assertAlmostEqual(switch.mean_conductance(1.4, 1.5, 0.0) * 1.5, 0.01, places=9)
        self.assertAlmostEqual(switch.mean_conductance(1.4, 0.0, 1.5) * 1.5, 0.01, places=9)
        self.assertAlmostEqual(switch.mean_conductance(1.4, 0.4, 0.0) * 0.4, 0.0064, places=9)
        self.assertAlmostEqual(float(switch.mean_conductance(1.4, 0.2, 0.2)), 0.016, places=9)
        with self.assertRaises(model.ModelError):
            switch.mean_conductance(1.4, 1.7, 0.0)

    def test_negative_conductance_fails(self):
        print("quad: a switch table with the current sign swapped")
        with self.assertRaises(model.ModelError):
            square_switch(-1e-3)

    def test_available_power(self):
        print("quad: 0 dBm from 2 x 50 ohm is 0.894 V of EMF")
        self.assertAlmostEqual(model.emf_amplitude(0.0), 0.8944272, places=6)

    def test_p1db_interpolates(self):
        print("quad: 1 dB compression between 2 and 4 dBm")
        rows = [{"input_dbm": 0.0, "compression_db": 0.0}, {"input_dbm": 2.0, "compression_db": -0.5},
                {"input_dbm": 4.0, "compression_db": -1.5}]
        self.assertAlmostEqual(model.p1db(rows), 3.0)
        with self.assertRaises(model.ModelError):
            model.p1db(rows[:2])


class BlockDataTest(unittest.TestCase):

    def test_coil_fit(self):
        print("data: coil file of 2 nH and 2 pi ohm")
        coil = model.fit_coil(os.path.join(CASES, "model_coil.dat"))
        for inductance, resistance in zip(coil["inductance_h"], coil["resistance_ohm"]):
            self.assertAlmostEqual(inductance / 2e-9, 1.0, places=6)
            self.assertAlmostEqual(resistance / (2.0 * math.pi), 1.0, places=6)

    def test_missing_file(self):
        print("data: a missing file")
        with self.assertRaises(model.ModelError):
            model.read_columns(os.path.join(CASES, "model_absent.dat"), ["frequency"])

    def test_garbled_file(self):
        print("data: a garbled line")
        with self.assertRaises(model.ModelError):
            model.fit_coil(os.path.join(CASES, "model_garbled.dat"))

    def test_missing_column(self):
        print("data: a column that is not there")
        with self.assertRaises(model.ModelError):
            model.read_columns(os.path.join(CASES, "model_coil.dat"), ["time"])

    def test_quad_manifest(self):
        print("data: a quad manifest needs its own entries but no tank entries")
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "manifest.txt"), "w") as handle:
                handle.write("setting corner tt\noperating operating.dat\nswitch switch.dat\ngate gate.dat\n")
            with self.assertRaises(model.ModelError):
                model.read_manifest(folder, model.QUAD_KINDS)
            with open(os.path.join(folder, "manifest.txt"), "a") as handle:
                handle.write("hold hold.dat\n")
            entries = model.read_manifest(folder, model.QUAD_KINDS)
            self.assertEqual(entries["hold"][()], os.path.join(folder, "hold.dat"))
            with self.assertRaises(model.ModelError):
                model.read_manifest(folder)

    def test_bad_manifest(self):
        print("data: a manifest line with a missing field")
        with self.assertRaises(model.ModelError):
            model.read_manifest(os.path.join(CASES, "model_bad_manifest"))
        with self.assertRaises(model.ModelError):
            model.fit_parameters(os.path.join(CASES, "model_absent"))

    def test_garbled_parameters(self):
        print("data: a parameter file that is not JSON")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "parameters.json")
            with open(path, "w") as handle:
                handle.write('{"corner": "tt", "coil": ')
            with self.assertRaises(model.ModelError):
                model.read_json(path)

    def test_fundamental_of_capacitor(self):
        print("data: a 300 fF capacitor driven with a sine reads +300 fF")
        frequency = 5e9
        time = np.linspace(0.0, 4e-9, 8001)
        voltage = 0.3 * np.sin(2.0 * np.pi * frequency * time)
        current = 300e-15 * 0.3 * 2.0 * np.pi * frequency * np.cos(2.0 * np.pi * frequency * time)
        phasor = model.fundamental(time, voltage, frequency, 10)
        self.assertAlmostEqual(phasor.imag, -0.3, places=4)
        admittance = model.fundamental(time, current, frequency, 10) / phasor
        self.assertAlmostEqual(admittance.imag / (2.0 * np.pi * frequency) / 300e-15, 1.0, places=3)
        admittance = model.fundamental(time, -current, frequency, 10) / phasor
        self.assertLess(admittance.imag, 0.0)

    def test_summary_value(self):
        print("data: a summary number by name and by name and key, and missing or non-numeric ones")
        summary = {"f_lo_hz": 2.44e9, "section_gains_hz_per_v": {"vss": -3.5e7, "vvar1": -1.5e8},
                   "corner": "tt", "flag": True}
        self.assertEqual(model.summary_value(summary, "f_lo_hz", None, "s"), 2.44e9)
        self.assertEqual(model.summary_value(summary, "section_gains_hz_per_v", "vvar1", "s"), -1.5e8)
        for name, key in (("corner", None), ("flag", None), ("section_gains_hz_per_v", None),
                          ("section_gains_hz_per_v", "vvar2"), ("f_lo_hz", "vss"), ("absent", None)):
            with self.assertRaises(model.ModelError):
                model.summary_value(summary, name, key, "s")
        with self.assertRaises(model.ModelError):
            model.summary_value([], "f_lo_hz", None, "s")

    def test_percent_error(self):
        print("data: agreement error in both directions")
        self.assertAlmostEqual(model.percent_error(2.46e9, 2.44e9), 0.8196721, places=6)
        self.assertAlmostEqual(model.percent_error(2.42e9, 2.44e9), 0.8196721, places=6)
        with self.assertRaises(model.ModelError):
            model.percent_error(2.44e9, 0.0)


if __name__ == "__main__":
    unittest.main()

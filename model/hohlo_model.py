#!/usr/bin/env python3
# HOHLO tank and quad model

import argparse
import json
import math
import os
import sys

import numpy as np

PROGRAM = "model/hohlo_model.py"


class ModelError(Exception):
    pass


class SwitchRangeError(ModelError):
    pass


# Bench terminations of the quads
RF_SOURCE_OHMS = 50.0
RF_SOURCE_HENRIES = 1e-9
IF_LOAD_OHMS = 1000.0

# Compression sweep, available power of the differential RF source
SWEEP_START_DBM = -30.0
SWEEP_STEP_DB = 2.0
SWEEP_STOP_DBM = 12.0

# IF window of the quad simulation, in LO periods
IF_PERIODS = 244
SETTLE_PERIODS = 20
STEPS_PER_PERIOD = 64

# Points of the describing-function average over one cycle
CYCLE_POINTS = 1024

# Bias step of the section gains
SECTION_STEP_V = 0.01


# Reading block simulations

def read_columns(path, names):
    """Read named columns of an ngspice wrdata file.

    A complex vector is written as two adjacent columns of one name, real part
    first, and is returned as one complex array.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise ModelError(f"{path} is empty")
    header = rows[0][1].split()
    values = []
    for number, line in rows[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise ModelError(f"{path} line {number}: {len(fields)} fields, {len(header)} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path} line {number}: cannot parse '{line.strip()[:80]}'") from None
        if not all(math.isfinite(value) for value in row):
            raise ModelError(f"{path} line {number}: value is not finite")
        values.append(row)
    if not values:
        raise ModelError(f"{path} holds no data rows")
    table = np.array(values)
    result = {}
    for name in names:
        columns = [index for index, key in enumerate(header) if key == name]
        if len(columns) == 1:
            result[name] = table[:, columns[0]]
        elif len(columns) == 2 and columns[1] == columns[0] + 1:
            result[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        elif not columns:
            raise ModelError(f"{path}: no column {name} (columns: {' '.join(header)})")
        else:
            raise ModelError(f"{path}: column {name} appears {len(columns)} times")
    return result


def read_single(path, names):
    """Read one row of named real values."""
    data = read_columns(path, names)
    for name in names:
        if len(data[name]) != 1 or np.iscomplexobj(data[name]):
            raise ModelError(f"{path}: {name} is not a single real value")
    return {name: float(data[name][0]) for name in names}


def read_admittance(path):
    """Read one AC admittance point as (frequency, admittance)."""
    data = read_columns(path, ["frequency", "admittance"])
    if len(data["frequency"]) != 1 or not np.iscomplexobj(data["admittance"]):
        raise ModelError(f"{path}: one complex admittance point expected")
    frequency = float(np.real(data["frequency"][0]))
    if frequency <= 0:
        raise ModelError(f"{path}: frequency {frequency} Hz is not positive")
    return frequency, complex(data["admittance"][0])


MANIFEST_FIELDS = {
    "setting": 3, "operating": 2, "fixed": 3, "varactor": 4, "coupling": 4,
    "varactor_ac": 5, "band": 5, "coil": 2, "switch": 2, "gate": 2, "hold": 2,
}


QUAD_KINDS = ("setting", "operating", "switch", "gate", "hold")


def read_manifest(folder, required=tuple(MANIFEST_FIELDS)):
    """Read the list of block data files that the bench wrote."""
    path = os.path.join(folder, "manifest.txt")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    entries = {kind: {} for kind in MANIFEST_FIELDS}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind not in MANIFEST_FIELDS:
            raise ModelError(f"{path} line {number}: unknown entry '{kind}'")
        if len(fields) != MANIFEST_FIELDS[kind]:
            raise ModelError(f"{path} line {number}: {len(fields)} fields, {MANIFEST_FIELDS[kind]} expected")
        key = tuple(fields[1:-1])
        if key in entries[kind]:
            raise ModelError(f"{path} line {number}: {kind} {' '.join(key)} is listed twice")
        value = fields[-1]
        if kind != "setting":
            value = os.path.join(folder, value)
        entries[kind][key] = value
    for kind in required:
        if not entries[kind]:
            raise ModelError(f"{path} lists no {kind} entry")
    return entries


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{what} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} is not finite")
    return value


# Signal analysis

def fundamental(time, values, frequency, periods):
    """Complex amplitude of one tone over the last whole periods.

    The reference is a cosine, so A*cos(wt + p) gives A*exp(jp).
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise ModelError(f"{periods} periods of {frequency:.6g} Hz do not fit in {stop - time[0]:.4g} s of data")
    if np.any(np.diff(time) <= 0):
        raise ModelError("time does not rise")
    grid = start + np.arange(periods * 256) / (256 * frequency)
    samples = np.interp(grid, time, values)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def percent_error(model, reference):
    """Absolute difference as a percentage of the reference."""
    if not reference > 0:
        raise ModelError(f"reference {reference} is not positive")
    return abs(model - reference) / reference * 100.0


# Tank equations

def lc_frequency(inductance, capacitance, resistance=0.0):
    """Resonance of a coil with series loss across a capacitor.

    The admittance's imaginary part vanishes where
    w^2 = 1/(L*C) - (R/L)^2.
    """
    if not (inductance > 0 and capacitance > 0):
        raise ModelError(f"no resonance for L = {inductance} H and C = {capacitance} F")
    omega_squared = 1.0 / (inductance * capacitance) - (resistance / inductance) ** 2
    if omega_squared <= 0:
        raise ModelError("the coil's loss leaves no resonance")
    return math.sqrt(omega_squared) / (2.0 * math.pi)


def series(first, second):
    """Two capacitances or admittances in series."""
    return first * second / (first + second)


def charge_curve(time, voltage, current):
    """Charge against voltage from a ramp and the current into it."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise ModelError("ramp time does not rise")
    if np.any(np.diff(voltage) <= 0):
        raise ModelError("ramp voltage does not rise")
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    return np.concatenate([[0.0], np.cumsum(steps)])


def describing_capacitance(gate_voltage, charge, coupling, bias, amplitude):
    """Large-signal capacitance of a varactor behind a coupling capacitor.

    The tank end swings as amplitude*sin(theta). The coupling capacitor and
    the varactor carry the same charge, and the gate's mean stays at the bias
    because the gate resistor carries no DC. The result is the fundamental of
    that charge over the amplitude.
    """
    gate_voltage = np.asarray(gate_voltage, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if not amplitude > 0:
        raise ModelError(f"amplitude {amplitude} V is not positive")
    if not coupling > 0:
        raise ModelError(f"coupling capacitance {coupling} F is not positive")
    tank_voltage = gate_voltage + charge / coupling
    if np.any(np.diff(tank_voltage) <= 0):
        raise ModelError("the varactor's charge curve is not monotonic")
    if not gate_voltage[0] < bias < gate_voltage[-1]:
        raise ModelError(f"bias {bias} V lies outside the charge curve")
    slope = np.gradient(charge, gate_voltage)
    theta = 2.0 * np.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS
    centre = np.interp(bias, gate_voltage, tank_voltage)

    # Find the offset that keeps the gate's mean at the bias
    offset = 0.0
    for _ in range(100):
        drive = centre + offset + amplitude * np.sin(theta)
        if drive.min() < tank_voltage[0] or drive.max() > tank_voltage[-1]:
            raise ModelError(f"a {amplitude:.3f} V swing takes the varactor gate outside its simulated range")
        gate = np.interp(drive, tank_voltage, gate_voltage)
        error = gate.mean() - bias
        if abs(error) < 1e-9:
            break
        gain = np.mean(1.0 / (1.0 + np.interp(gate, gate_voltage, slope) / coupling))
        offset -= error / gain
    else:
        raise ModelError("the varactor's gate bias did not converge")

    # Take the fundamental of the charge
    gate_charge = np.interp(gate, gate_voltage, charge)
    return 2.0 * np.mean(gate_charge * np.sin(theta)) / amplitude


class VaractorSection:
    """Varactors on one channel net, one on each tank side behind its coupling capacitor.

    Each gate is tied to the control voltage by its resistor and the channel
    sits at a fixed level, so one charge curve a side, against the gate
    voltage, serves every control voltage. The gate's bias is the control
    voltage, and its conductance is taken at each one.
    """

    def __init__(self, name, values, controls):
        self.name = name
        self.channel = float(values["channel_v"])
        self.controls = np.asarray(controls, dtype=float)
        self.gate_voltage = np.array(values["gate_v"], dtype=float)
        self.charge = {side: np.array(values[side]["charge_c"], dtype=float) for side in "pn"}
        self.coupling = {side: float(values[side]["coupling_f"]) for side in "pn"}
        self.conductance = {side: np.array(values[side]["conductance_s"], dtype=float) for side in "pn"}
        grid = self.gate_voltage
        if grid.ndim != 1 or len(grid) < 2 or not np.all(np.isfinite(grid)):
            raise ModelError(f"varactor section {name} gate needs two or more finite values")
        if not math.isfinite(self.channel):
            raise ModelError(f"varactor section {name} channel level is not finite")
        if not (grid[0] < self.controls.min() and self.controls.max() < grid[-1]):
            raise ModelError(f"the charge curves of varactor section {name} do not span every control voltage")
        for side in "pn":
            if self.charge[side].shape != grid.shape:
                raise ModelError(f"varactor section {name} side {side} needs one charge value per gate voltage")
            if self.conductance[side].shape != self.controls.shape:
                raise ModelError(f"varactor section {name} side {side} needs one conductance per control voltage")
            if not self.coupling[side] > 0:
                raise ModelError(f"varactor section {name} side {side} coupling capacitance is not positive")

    def admittance(self, index, amplitude, omega, offset=0.0):
        """Differential large-signal admittance at one simulated control voltage.

        The gate's bias is the control voltage, moved by the offset when the
        section's gate-to-channel bias is perturbed. Each side sees half of
        the differential swing, and the two sides are in series across the
        tank.
        """
        bias = self.controls[index] + offset
        sides = {}
        for side in "pn":
            capacitance = describing_capacitance(self.gate_voltage, self.charge[side],
                                                 self.coupling[side], bias, amplitude / 2.0)
            sides[side] = complex(self.conductance[side][index], omega * capacitance)
        return series(sides["p"], sides["n"])


class Tank:
    """Coil, fixed part, band bank and varactors of the VCO."""

    def __init__(self, parameters):
        try:
            self.corner = str(parameters["corner"])
            self.frequency = float(parameters["tank_frequency_hz"])
            self.omega = 2.0 * math.pi * self.frequency
            coil = parameters["coil"]
            self.coil_frequency = np.array(coil["frequency_hz"], dtype=float)
            self.coil_inductance = np.array(coil["inductance_h"], dtype=float)
            self.coil_resistance = np.array(coil["resistance_ohm"], dtype=float)
            fixed = parameters["fixed"]
            self.amplitudes = np.array(fixed["amplitude_v"], dtype=float)
            self.fixed_capacitance = np.array(fixed["capacitance_f"], dtype=float)
            self.fixed_conductance = np.array(fixed["conductance_s"], dtype=float)
            varactor = parameters["varactor"]
            self.controls = np.array(varactor["control_v"], dtype=float)
            self.sections = [VaractorSection(name, values, self.controls)
                             for name, values in varactor["sections"].items()]
            band = parameters["band"]
            self.band = {side: [{state: complex(band[side][bit][state]["conductance_s"],
                                                self.omega * band[side][bit][state]["capacitance_f"])
                                 for state in ("on", "off")} for bit in range(3)]
                         for side in "pn"}
        except (KeyError, TypeError, ValueError, IndexError, AttributeError) as error:
            raise ModelError(f"tank parameters are incomplete or malformed: {error!r}") from None
        self.check()

    def check(self):
        for name, values in [("coil frequency", self.coil_frequency), ("coil inductance", self.coil_inductance),
                             ("fixed amplitude", self.amplitudes), ("fixed capacitance", self.fixed_capacitance),
                             ("varactor control", self.controls)]:
            if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
                raise ModelError(f"{name} needs two or more finite values")
        if np.any(np.diff(self.coil_frequency) <= 0) or np.any(np.diff(self.amplitudes) <= 0):
            raise ModelError("coil frequencies and fixed amplitudes must rise")
        if np.any(self.coil_inductance <= 0) or np.any(self.coil_resistance < 0):
            raise ModelError("coil inductance must be positive and its resistance not negative")
        if len(self.fixed_capacitance) != len(self.amplitudes) or len(self.fixed_conductance) != len(self.amplitudes):
            raise ModelError("fixed capacitance and conductance need one value per amplitude")
        if not self.sections:
            raise ModelError("the tank has no varactor section")

    def coil(self, frequency):
        """Series inductance and resistance of the coil at a frequency."""
        if not self.coil_frequency[0] <= frequency <= self.coil_frequency[-1]:
            raise ModelError(f"{frequency / 1e9:.4f} GHz lies outside the coil simulation")
        return (float(np.interp(frequency, self.coil_frequency, self.coil_inductance)),
                float(np.interp(frequency, self.coil_frequency, self.coil_resistance)))

    def fixed(self, amplitude):
        """Large-signal capacitance and conductance of the pair, buffer and fixed capacitors."""
        if not self.amplitudes[0] <= amplitude <= self.amplitudes[-1]:
            raise ModelError(f"amplitude {amplitude:.3f} V lies outside the fixed-part simulation")
        return (float(np.interp(amplitude, self.amplitudes, self.fixed_capacitance)),
                float(np.interp(amplitude, self.amplitudes, self.fixed_conductance)))

    def band_admittance(self, code):
        """Differential admittance of the band bank at its analysis frequency."""
        if code not in range(8):
            raise ModelError(f"band code {code} is not 0 to 7")
        total = 0j
        for bit in range(3):
            state = "on" if (code >> bit) & 1 else "off"
            total += series(self.band["p"][bit][state], self.band["n"][bit][state])
        return total

    def varactor(self, control, amplitude, offsets=None):
        """Differential large-signal capacitance and conductance of every varactor section.

        The sections sit in parallel across the tank, so their admittances
        add. Offsets, by section name, move a section's gate bias.
        """
        index = int(np.argmin(np.abs(self.controls - control)))
        if abs(self.controls[index] - control) > 1e-6:
            raise ModelError(f"control voltage {control} V was not simulated")
        offsets = offsets or {}
        unknown = set(offsets) - {section.name for section in self.sections}
        if unknown:
            raise ModelError(f"no varactor section {' '.join(sorted(unknown))}")
        total = sum(section.admittance(index, amplitude, self.omega, offsets.get(section.name, 0.0))
                    for section in self.sections)
        return total.imag / self.omega, total.real

    def solve(self, code, control, offsets=None):
        """Oscillation frequency and amplitude of one code and control voltage.

        The frequency makes the tank's susceptance vanish, and the amplitude
        makes the pair's negative conductance cancel every loss.
        """
        band = self.band_admittance(code)
        band_capacitance = band.imag / self.omega
        amplitude = float(np.mean(self.amplitudes))
        frequency = self.frequency
        for _ in range(100):
            fixed_capacitance, fixed_conductance = self.fixed(amplitude)
            varactor_capacitance, varactor_conductance = self.varactor(control, amplitude, offsets)
            capacitance = fixed_capacitance + band_capacitance + varactor_capacitance
            inductance, resistance = self.coil(frequency)
            next_frequency = lc_frequency(inductance, capacitance, resistance)
            omega = 2.0 * math.pi * next_frequency
            coil_conductance = resistance / (resistance ** 2 + (omega * inductance) ** 2)
            loss = coil_conductance + band.real + varactor_conductance
            next_amplitude = self.balance(loss)
            done = abs(next_frequency - frequency) < 1e-8 * frequency and abs(next_amplitude - amplitude) < 1e-7
            frequency = next_frequency
            amplitude = 0.5 * (amplitude + next_amplitude)
            if done:
                break
        else:
            raise ModelError(f"band code {code} at {control} V did not converge")
        return {"band_code": code, "control_v": control, "f_vco_hz": frequency, "f_lo_hz": frequency / 2.0,
                "amplitude_v": amplitude, "c_total_f": capacitance, "c_fixed_f": fixed_capacitance,
                "c_band_f": band_capacitance, "c_varactor_f": varactor_capacitance}

    def balance(self, loss):
        """Amplitude at which the fixed part's conductance cancels a loss."""
        if np.any(np.diff(self.fixed_conductance) <= 0):
            raise ModelError("the pair's conductance does not rise with amplitude")
        if -loss < self.fixed_conductance[0]:
            raise ModelError(f"a loss of {loss * 1e3:.3f} mS exceeds the pair's gain, so the tank would not start")
        if -loss > self.fixed_conductance[-1]:
            raise ModelError(f"a loss of {loss * 1e3:.3f} mS puts the amplitude above the fixed-part simulation")
        return float(np.interp(-loss, self.fixed_conductance, self.amplitudes))


def tuning_map(tank):
    """Solve every band code at every simulated control voltage."""
    return [tank.solve(code, float(control)) for code in range(8) for control in tank.controls]


def section_gains(tank, code, control, step=SECTION_STEP_V):
    """LO gain of each section's gate-to-channel bias, in Hz/V.

    Each section's gate bias moves by a step either way with the others held,
    and the gain is the central difference of the LO.
    """
    gains = {}
    for section in tank.sections:
        up = tank.solve(code, control, {section.name: step})["f_lo_hz"]
        down = tank.solve(code, control, {section.name: -step})["f_lo_hz"]
        gains[section.name] = (up - down) / (2.0 * step)
    return gains


def nearest_code(rows, control, target):
    """Band code whose LO at one control voltage is nearest a target."""
    best = None
    for row in rows:
        if abs(row["control_v"] - control) > 1e-6:
            continue
        distance = abs(row["f_lo_hz"] - target)
        if best is None or distance < best[0] or (distance == best[0] and row["band_code"] < best[1]["band_code"]):
            best = (distance, row)
    if best is None:
        raise ModelError(f"the map holds no point at {control} V")
    return best[1]


def steepest_control(rows, code, skip):
    """Simulated control voltage, other than one, where a code's LO moves fastest.

    The slope is taken by central differences over the simulated control
    voltages, one-sided at the ends. Of equal slopes the lower voltage wins.
    """
    points = sorted((row["control_v"], row["f_lo_hz"]) for row in rows if row["band_code"] == code)
    if len(points) < 3:
        raise ModelError(f"the map holds {len(points)} points of code {code}, three or more needed")
    controls = np.array([control for control, _ in points])
    if np.any(np.diff(controls) <= 0):
        raise ModelError(f"the map repeats a control voltage of code {code}")
    slopes = np.abs(np.gradient(np.array([frequency for _, frequency in points]), controls))
    best = None
    for control, slope, (_, frequency) in zip(controls, slopes, points):
        if abs(control - skip) < 1e-6:
            continue
        if best is None or slope > best["slope_hz_per_v"]:
            best = {"control_v": float(control), "f_lo_hz": frequency, "slope_hz_per_v": float(slope)}
    return best


# Quad equations

class Switch:
    """Channel conductance of one quad switch against gate and channel voltage."""

    def __init__(self, gates, channels, conductance):
        self.gates = np.asarray(gates, dtype=float)
        self.channels = np.asarray(channels, dtype=float)
        self.table = np.asarray(conductance, dtype=float)
        for name, grid in [("gate", self.gates), ("channel", self.channels)]:
            if grid.ndim != 1 or len(grid) < 2:
                raise ModelError(f"switch {name} grid needs two or more points")
            steps = np.diff(grid)
            if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
                raise ModelError(f"switch {name} grid must rise in equal steps")
        if self.table.shape != (len(self.channels), len(self.gates)) or not np.all(np.isfinite(self.table)):
            raise ModelError("switch table does not match its grids")
        if np.any(self.table < -1e-6 * self.table.max()):
            raise ModelError("switch conductance is negative, so a current sign is wrong")
        self.gate_step = self.gates[1] - self.gates[0]
        self.channel_step = self.channels[1] - self.channels[0]

        # Integrate the conductance along the channel from its lowest level
        steps = 0.5 * (self.table[1:] + self.table[:-1]) * self.channel_step
        self.integral = np.concatenate([np.zeros((1, len(self.gates))), np.cumsum(steps, axis=0)])

    def cell(self, gate, channel):
        """Grid cell and fractions of a point."""
        x = (np.asarray(gate) - self.gates[0]) / self.gate_step
        y = (np.asarray(channel) - self.channels[0]) / self.channel_step
        if np.any(x < 0) or np.any(x > len(self.gates) - 1) or np.any(y < 0) or np.any(y > len(self.channels) - 1):
            raise SwitchRangeError("a quad switch leaves its simulated gate or channel range")
        i = np.minimum(x.astype(int), len(self.gates) - 2)
        j = np.minimum(y.astype(int), len(self.channels) - 2)
        return i, j, x - i, y - j

    def conductance(self, gate, channel):
        """Bilinear look-up."""
        i, j, u, v = self.cell(gate, channel)
        table = self.table
        return ((1 - u) * (1 - v) * table[j, i] + u * (1 - v) * table[j, i + 1]
                + (1 - u) * v * table[j + 1, i] + u * v * table[j + 1, i + 1])

    def integral_at(self, gate, channel):
        """Integral of the bilinear conductance along the channel up to a level."""
        i, j, u, v = self.cell(gate, channel)
        distance = v * self.channel_step
        columns = []
        for k in (i, i + 1):
            low = self.table[j, k]
            high = self.table[j + 1, k]
            columns.append(self.integral[j, k] + low * distance
                           + (high - low) * distance ** 2 / (2.0 * self.channel_step))
        return (1 - u) * columns[0] + u * columns[1]

    def mean_conductance(self, gate, first, second):
        """Channel current over channel voltage between two ends.

        The current is the integral of the channel's own conductance from one
        end's level to the other's, which holds in triode and in saturation
        for a long-channel device.
        """
        first = np.asarray(first, dtype=float)
        second = np.asarray(second, dtype=float)
        span = first - second
        short = np.abs(span) < 1e-6
        current = self.integral_at(gate, first) - self.integral_at(gate, second)
        middle = self.conductance(gate, 0.5 * (first + second))
        return np.where(short, middle, current / np.where(short, 1.0, span))


# Switches as (RF node, LO phase, IF node), nodes rfp rfn ip in qp qn
QUAD_SWITCHES = [(0, 0, 2), (1, 0, 3), (0, 1, 3), (1, 1, 2),
                 (0, 2, 4), (1, 2, 5), (0, 3, 5), (1, 3, 4)]

# Delays of the LO phases I, Ib, Q and Qb, in periods
PHASE_DELAYS = [0.0, 0.5, 0.25, 0.75]


def emf_amplitude(power_dbm, source_ohms=RF_SOURCE_OHMS):
    """Differential EMF peak of a source whose available power is given."""
    watts = 1e-3 * 10.0 ** (power_dbm / 10.0)
    return math.sqrt(8.0 * 2.0 * source_ohms * watts)


def simulate_quads(switch, gate_wave, lo_frequency, emf, hold_capacitance,
                   source_ohms=RF_SOURCE_OHMS, source_henries=RF_SOURCE_HENRIES, load_ohms=IF_LOAD_OHMS,
                   if_periods=IF_PERIODS, settle_periods=SETTLE_PERIODS, steps=STEPS_PER_PERIOD):
    """Both quads on one RF source, by backward Euler in time.

    Each RF side is fed through its resistance and coil in series. Each
    switch conducts the integral of its channel conductance between its two
    ends. Its ratio to the channel voltage is taken from the previous step, so
    each step is one linear solve. Every EMF amplitude in the list runs at
    once. Returns the differential RF amplitude at the pins and the I and Q IF
    amplitudes, one per EMF.
    """
    gate_wave = np.asarray(gate_wave, dtype=float)
    emf = np.atleast_1d(np.asarray(emf, dtype=float))
    if gate_wave.ndim != 1 or len(gate_wave) < 8:
        raise ModelError("the LO gate waveform needs eight or more points a period")
    period = 1.0 / lo_frequency
    step = period / steps
    if_frequency = lo_frequency / if_periods
    rf_frequency = lo_frequency + if_frequency
    count = (settle_periods + if_periods) * steps
    time = step * np.arange(1, count + 1)

    # Sample the four LO phases
    phase_points = np.arange(len(gate_wave) + 1) / len(gate_wave)
    wrapped = np.append(gate_wave, gate_wave[0])
    gates = np.stack([np.interp(np.mod(time / period - delay, 1.0), phase_points, wrapped)
                      for delay in PHASE_DELAYS], axis=1)
    drive = 0.5 * np.sin(2.0 * np.pi * rf_frequency * time)

    # Stamp the fixed parts
    # The source's resistance and coil make one branch whose backward Euler
    # form is a conductance beside a current set by the last step's current.
    points = len(emf)
    coil = source_henries / step
    source_conductance = 1.0 / (source_ohms + coil)
    base = np.zeros((6, 6))
    base[0, 0] = base[1, 1] = source_conductance
    for node in range(2, 6):
        base[node, node] = hold_capacitance / step + 1.0 / load_ohms
    first = np.array([a for a, _, _ in QUAD_SWITCHES])
    second = np.array([b for _, _, b in QUAD_SWITCHES])
    phases = np.array([p for _, p, _ in QUAD_SWITCHES])
    stamps = np.zeros((len(QUAD_SWITCHES), 36))
    for k, (a, b) in enumerate(zip(first, second)):
        stamps[k, 6 * a + a] = stamps[k, 6 * b + b] = 1.0
        stamps[k, 6 * a + b] = stamps[k, 6 * b + a] = -1.0

    # Step through time
    window = settle_periods * steps
    rf_sum = np.zeros(points, dtype=complex)
    i_sum = np.zeros(points, dtype=complex)
    q_sum = np.zeros(points, dtype=complex)
    state = np.zeros((points, 6))
    right = np.zeros((points, 6))
    source_current = np.zeros((points, 2))
    for n in range(count):
        conductance = switch.mean_conductance(gates[n, phases], state[:, first], state[:, second])
        matrix = base + (conductance @ stamps).reshape(points, 6, 6)
        source = np.stack([emf * drive[n], -emf * drive[n]], axis=1) + coil * source_current
        right[:, :2] = source_conductance * source
        right[:, 2:] = hold_capacitance / step * state[:, 2:]
        state = np.linalg.solve(matrix, right[..., None])[..., 0]
        source_current = source_conductance * (source - state[:, :2])

        # Accumulate the tones over whole IF periods
        if n >= window:
            rf_sum += (state[:, 0] - state[:, 1]) * np.exp(-2j * np.pi * rf_frequency * time[n])
            i_sum += (state[:, 2] - state[:, 3]) * np.exp(-2j * np.pi * if_frequency * time[n])
            q_sum += (state[:, 4] - state[:, 5]) * np.exp(-2j * np.pi * if_frequency * time[n])

    scale = 2.0 / (count - window)
    return {"rf_amplitude_v": np.abs(rf_sum) * scale, "i_amplitude_v": np.abs(i_sum) * scale,
            "q_amplitude_v": np.abs(q_sum) * scale}


def sweep_powers():
    """Available input powers of the compression sweep."""
    count = int(round((SWEEP_STOP_DBM - SWEEP_START_DBM) / SWEEP_STEP_DB)) + 1
    return SWEEP_START_DBM + SWEEP_STEP_DB * np.arange(count)


def compression_sweep(switch, gate_wave, lo_frequency, hold_capacitance, powers=None, **options):
    """Conversion gain against available input power."""
    powers = sweep_powers() if powers is None else np.asarray(powers, dtype=float)
    emf = np.array([emf_amplitude(power) for power in powers])
    try:
        result = simulate_quads(switch, gate_wave, lo_frequency, emf, hold_capacitance, **options)
    except SwitchRangeError:
        powers, emf, result = sweep_inside_table(switch, gate_wave, lo_frequency, hold_capacitance,
                                                 powers, emf, options)
    rows = []
    for k, power in enumerate(powers):
        output = min(result["i_amplitude_v"][k], result["q_amplitude_v"][k])
        if not (output > 0 and result["rf_amplitude_v"][k] > 0):
            raise ModelError(f"no IF output at {power:.1f} dBm")
        row = {"input_dbm": float(power), "emf_v": float(emf[k]),
               "rf_amplitude_v": float(result["rf_amplitude_v"][k]), "if_amplitude_v": float(output),
               "conversion_db": 20.0 * math.log10(output / result["rf_amplitude_v"][k]),
               "source_gain_db": 20.0 * math.log10(output / emf[k])}
        row["compression_db"] = row["source_gain_db"] - (rows[0]["source_gain_db"] if rows else row["source_gain_db"])
        rows.append(row)
        print(f"model: {power:6.1f} dBm in, conversion {row['conversion_db']:.3f} dB,"
              f" compression {row['compression_db']:.3f} dB", flush=True)
    return rows


def sweep_inside_table(switch, gate_wave, lo_frequency, hold_capacitance, powers, emf, options):
    """Run the sweep one power at a time up to the switch table's edge.

    The sweep ends at the last power whose RF pins stay inside the table, and
    only once the gain there has fallen 1 dB, so P1dB is still bracketed.
    """
    kept = []
    results = []
    for power, amplitude in zip(powers, emf):
        try:
            results.append(simulate_quads(switch, gate_wave, lo_frequency, np.array([amplitude]),
                                          hold_capacitance, **options))
        except SwitchRangeError:
            if len(kept) < 2:
                raise
            gains = [20.0 * math.log10(min(r["i_amplitude_v"][0], r["q_amplitude_v"][0]) / e)
                     for r, e in zip(results, kept)]
            if gains[-1] - gains[0] > -1.0:
                raise SwitchRangeError(f"the RF pins leave the switch table at {power:.1f} dBm,"
                                       " before the gain falls 1 dB") from None
            print(f"model: the sweep ends below {power:.1f} dBm, where the RF pins leave the switch table",
                  flush=True)
            break
        kept.append(amplitude)
    count = len(kept)
    merged = {key: np.array([r[key][0] for r in results]) for key in results[0]}
    return np.asarray(powers[:count], dtype=float), np.asarray(kept), merged


def p1db(rows):
    """Input power where the gain from the source has fallen 1 dB."""
    for previous, row in zip(rows, rows[1:]):
        if row["compression_db"] <= -1.0 < previous["compression_db"]:
            fraction = (-1.0 - previous["compression_db"]) / (row["compression_db"] - previous["compression_db"])
            return previous["input_dbm"] + fraction * (row["input_dbm"] - previous["input_dbm"])
    raise ModelError(f"the gain never falls 1 dB up to {rows[-1]['input_dbm']:.1f} dBm")


# Fitting the block simulations

def fit_settings(entries):
    """Corner, supply, operating point and analysis frequencies."""
    settings = {key[0]: value for key, value in entries["setting"].items()}
    for name in ("corner", "vdd", "tank_frequency", "lo_frequency"):
        if name not in settings:
            raise ModelError(f"manifest has no setting {name}")
    parameters = {"corner": settings["corner"], "vdd_v": number(settings["vdd"], "VDD"),
                  "tank_frequency_hz": number(settings["tank_frequency"], "tank frequency"),
                  "lo_frequency_hz": number(settings["lo_frequency"], "LO frequency")}
    parameters["operating"] = read_single(entries["operating"][()], ["vvar1", "vvar2", "vddv", "vb", "nbias", "tail"])
    return parameters


def fit_quad(entries, parameters):
    """Quad switch, gate drive and hold node."""
    parameters["switch"] = fit_switch(entries["switch"][()])
    parameters["gate_drive"] = fit_gate(entries["gate"][()], parameters["lo_frequency_hz"])
    hold_frequency, admittance = read_admittance(entries["hold"][()])
    parameters["hold_f"] = admittance.imag / (2.0 * math.pi * hold_frequency)
    if not parameters["hold_f"] > 0:
        raise ModelError("the hold node's capacitance is not positive")


def fit_parameters(folder):
    """Turn the bench's block simulations into model parameters."""
    entries = read_manifest(folder)
    parameters = fit_settings(entries)
    tank_frequency = parameters["tank_frequency_hz"]
    omega = 2.0 * math.pi * tank_frequency

    # Coil
    parameters["coil"] = fit_coil(entries["coil"][()])

    # Fixed part at each amplitude
    fixed = []
    for key, path in entries["fixed"].items():
        amplitude = number(key[0], f"fixed amplitude in {path}")
        data = read_columns(path, ["time", "current", "voltage"])
        current = fundamental(data["time"], data["current"], tank_frequency, 20)
        voltage = fundamental(data["time"], data["voltage"], tank_frequency, 20)
        if abs(abs(voltage) - amplitude) > 0.02 * amplitude:
            raise ModelError(f"{path}: drive is {abs(voltage):.4f} V, {amplitude} V expected")
        admittance = current / voltage
        fixed.append((amplitude, admittance.imag / omega, admittance.real))
    fixed.sort()
    parameters["fixed"] = {"amplitude_v": [row[0] for row in fixed],
                           "capacitance_f": [row[1] for row in fixed],
                           "conductance_s": [row[2] for row in fixed]}

    # Varactors
    parameters["varactor"] = fit_varactors(entries, omega)

    # Band bits
    band = {}
    for side in "pn":
        band[side] = []
        for bit in range(3):
            states = {}
            for state in ("on", "off"):
                key = (side, str(bit), state)
                if key not in entries["band"]:
                    raise ModelError(f"manifest has no band entry {' '.join(key)}")
                _, admittance = read_admittance(entries["band"][key])
                states[state] = {"capacitance_f": admittance.imag / omega, "conductance_s": admittance.real}
            band[side].append(states)
    parameters["band"] = band

    # Quad switch, gate drive and hold node
    fit_quad(entries, parameters)
    return parameters


def fit_coil(path):
    """Series inductance and resistance from the coil's differential admittance."""
    data = read_columns(path, ["frequency", "admittance"])
    if not np.iscomplexobj(data["admittance"]):
        raise ModelError(f"{path}: the admittance is not complex")
    frequency = np.real(data["frequency"])
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: two or more rising frequencies expected")
    impedance = 1.0 / data["admittance"]
    return {"frequency_hz": frequency.tolist(),
            "inductance_h": (impedance.imag / (2.0 * np.pi * frequency)).tolist(),
            "resistance_ohm": impedance.real.tolist()}


def fit_varactors(entries, omega):
    """Charge curves, coupling, loss and channel level of every varactor section.

    A section is named by its channel net, and its level is the operating
    point's channel_NET value. Each side has one charge curve and one
    small-signal conductance per control voltage.
    """
    names = sorted({key[0] for kind in ("varactor", "coupling", "varactor_ac") for key in entries[kind]})
    if not names:
        raise ModelError("the manifest lists no varactor section")
    for name in names:
        for side in "pn":
            for kind in ("varactor", "coupling"):
                if (name, side) not in entries[kind]:
                    raise ModelError(f"manifest has no {kind} entry {name} {side}")
    controls = {(name, side): sorted(number(key[2], "varactor_ac control") for key in entries["varactor_ac"]
                                     if key[:2] == (name, side))
                for name in names for side in "pn"}
    reference = controls[(names[0], "p")]
    if len(reference) < 2:
        raise ModelError(f"varactor section {names[0]} has {len(reference)} control voltages, two or more needed")
    for (name, side), found in controls.items():
        if found != reference:
            raise ModelError(f"the varactor_ac entries of section {name} side {side} do not share"
                             f" the control voltages of section {names[0]}")
    levels = read_single(entries["operating"][()], [f"channel_{name}" for name in names])
    sections = {}
    for name in names:
        sections[name] = fit_section(entries, omega, name, reference)
        sections[name]["channel_v"] = levels[f"channel_{name}"]
    return {"control_v": reference, "sections": sections}


def fit_section(entries, omega, name, controls):
    """Charge curves on a shared grid, coupling and loss of one section's two sides."""
    curves = {}
    for side in "pn":
        data = read_columns(entries["varactor"][(name, side)], ["time", "voltage", "current"])
        curves[side] = (data["voltage"], charge_curve(data["time"], data["voltage"], data["current"]))
    low = max(voltage[0] for voltage, _ in curves.values())
    high = min(voltage[-1] for voltage, _ in curves.values())
    grid = np.arange(math.ceil(low / 0.005) * 0.005, high, 0.005)
    if len(grid) < 10:
        raise ModelError(f"the varactor ramps of section {name} share too little range")
    result = {"gate_v": grid.tolist()}
    for side in "pn":
        _, admittance = read_admittance(entries["coupling"][(name, side)])
        voltage, charge = curves[side]
        conductances = []
        for control in controls:
            key = next(key for key in entries["varactor_ac"] if key[:2] == (name, side) and float(key[2]) == control)
            _, small = read_admittance(entries["varactor_ac"][key])
            conductances.append(small.real)
        result[side] = {"coupling_f": admittance.imag / omega, "charge_c": np.interp(grid, voltage, charge).tolist(),
                        "conductance_s": conductances}
    return result


def fit_switch(path):
    """Conductance table of one switch."""
    data = read_columns(path, ["gate", "channel", "conductance"])
    gates = np.unique(np.round(data["gate"], 9))
    channels = np.unique(np.round(data["channel"], 9))
    if len(gates) * len(channels) != len(data["gate"]):
        raise ModelError(f"{path}: the sweep is not a full grid of gate and channel voltages")
    table = np.full((len(channels), len(gates)), np.nan)
    rows = np.searchsorted(channels, np.round(data["channel"], 9))
    columns = np.searchsorted(gates, np.round(data["gate"], 9))
    table[rows, columns] = data["conductance"]
    if np.isnan(table).any():
        raise ModelError(f"{path}: the sweep repeats a point and misses another")
    Switch(gates, channels, table)
    return {"gate_v": gates.tolist(), "channel_v": channels.tolist(), "conductance_s": table.tolist()}


def fit_gate(path, lo_frequency):
    """Last LO period of the drawn gate net, on 256 points."""
    data = read_columns(path, ["time", "gate"])
    time = data["time"]
    period = 1.0 / lo_frequency
    if time[-1] - time[0] < 20 * period:
        raise ModelError(f"{path}: fewer than 20 LO periods")
    grid = time[-1] - period + period * np.arange(256) / 256
    return {"points": np.interp(grid, time, data["gate"]).tolist()}


# Outputs

def write_csv(path, columns, rows, source):
    with open(path, "w") as handle:
        handle.write(f"# Written by {PROGRAM} from {source}\n")
        handle.write(",".join(name for name, _ in columns) + "\n")
        for row in rows:
            handle.write(",".join(form.format(row[name]) for name, form in columns) + "\n")


MAP_COLUMNS = [("band_code", "{:d}"), ("control_v", "{:.3f}"), ("f_vco_hz", "{:.6e}"), ("f_lo_hz", "{:.6e}"),
               ("amplitude_v", "{:.4f}"), ("c_total_f", "{:.5e}"), ("c_fixed_f", "{:.5e}"),
               ("c_band_f", "{:.5e}"), ("c_varactor_f", "{:.5e}")]

SWEEP_COLUMNS = [("input_dbm", "{:.2f}"), ("emf_v", "{:.5e}"), ("rf_amplitude_v", "{:.5e}"),
                 ("if_amplitude_v", "{:.5e}"), ("conversion_db", "{:.4f}"), ("source_gain_db", "{:.4f}"),
                 ("compression_db", "{:.4f}")]


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not valid JSON: {error}") from None


def quad_inputs(parameters):
    """Switch, gate waveform, LO and hold capacitance from the parameters."""
    try:
        table = parameters["switch"]
        switch = Switch(table["gate_v"], table["channel_v"], table["conductance_s"])
        gate_wave = np.array(parameters["gate_drive"]["points"], dtype=float)
        lo_frequency = float(parameters["lo_frequency_hz"])
        hold = float(parameters["hold_f"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"quad parameters are incomplete or malformed: {error!r}") from None
    if not (hold > 0 and lo_frequency > 0):
        raise ModelError("hold capacitance and LO frequency must be positive")
    return switch, gate_wave, lo_frequency, hold


def run(parameters_path, folder, control, target):
    parameters = read_json(parameters_path)
    tank = Tank(parameters)

    # Tune every code
    rows = tuning_map(tank)
    write_csv(os.path.join(folder, "model_tuning_map.csv"), MAP_COLUMNS, rows, parameters_path)
    for code in range(8):
        band = [row for row in rows if row["band_code"] == code]
        print(f"model: code {code}, LO {band[0]['f_lo_hz'] / 1e9:.4f} to {band[-1]['f_lo_hz'] / 1e9:.4f} GHz,"
              f" amplitude {band[0]['amplitude_v']:.3f} to {band[-1]['amplitude_v']:.3f} V", flush=True)
    chosen = nearest_code(rows, control, target)
    print(f"model: code {chosen['band_code']} puts the LO at {chosen['f_lo_hz'] / 1e9:.5f} GHz at {control} V"
          f" with {chosen['amplitude_v']:.3f} V of tank swing", flush=True)
    steep = steepest_control(rows, chosen["band_code"], control)
    print(f"model: code {chosen['band_code']} is steepest at {steep['control_v']:.2f} V,"
          f" {steep['slope_hz_per_v'] / 1e6:.1f} MHz/V, LO {steep['f_lo_hz'] / 1e9:.5f} GHz", flush=True)
    gains = section_gains(tank, chosen["band_code"], control)
    for name, gain in gains.items():
        print(f"model: section {name} moves the LO {gain / 1e6:.1f} MHz/V of its gate-to-channel bias", flush=True)
    print(f"model: the sections add to {sum(gains.values()) / 1e6:.1f} MHz/V at {control} V", flush=True)

    summary = {"corner": tank.corner, "band_code": chosen["band_code"], "control_v": control,
               "f_lo_hz": chosen["f_lo_hz"], "f_vco_hz": chosen["f_vco_hz"],
               "amplitude_v": chosen["amplitude_v"], "steep_control_v": steep["control_v"],
               "steep_f_lo_hz": steep["f_lo_hz"], "c_total_f": chosen["c_total_f"],
               "section_gains_hz_per_v": gains}
    summary.update(compress(parameters, parameters_path, folder))
    with open(os.path.join(folder, "model_summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1)


def compress(parameters, source, folder):
    """Compression sweep of the quads, written as model_compression.csv."""
    switch, gate_wave, lo_frequency, hold = quad_inputs(parameters)
    sweep = compression_sweep(switch, gate_wave, lo_frequency, hold)
    write_csv(os.path.join(folder, "model_compression.csv"), SWEEP_COLUMNS, sweep, source)
    compression_point = p1db(sweep)
    print(f"model: input P1dB {compression_point:.2f} dBm, small-signal conversion"
          f" {sweep[0]['conversion_db']:.3f} dB", flush=True)
    return {"p1db_dbm": compression_point, "conversion_db": sweep[0]["conversion_db"]}


def summary_value(summary, name, key, source):
    """One number of a summary, by name or by name and key."""
    value = summary.get(name) if isinstance(summary, dict) else None
    what = name
    if key is not None:
        value = value.get(key) if isinstance(value, dict) else None
        what = f"{name} {key}"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{source} holds no number {what}")
    return value


def main(arguments):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    commands = parser.add_subparsers(dest="command", required=True)
    fit = commands.add_parser("fit")
    fit.add_argument("blocks")
    fit.add_argument("parameters")
    solve = commands.add_parser("run")
    solve.add_argument("parameters")
    solve.add_argument("folder")
    solve.add_argument("--control", type=float, required=True)
    solve.add_argument("--target", type=float, required=True)
    quads = commands.add_parser("compress")
    quads.add_argument("blocks")
    quads.add_argument("folder")
    value = commands.add_parser("value")
    value.add_argument("summary")
    value.add_argument("name")
    value.add_argument("key", nargs="?")
    error = commands.add_parser("error")
    error.add_argument("model", type=float)
    error.add_argument("reference", type=float)
    options = parser.parse_args(arguments)

    try:
        if options.command == "fit":
            parameters = fit_parameters(options.blocks)
            with open(options.parameters, "w") as handle:
                json.dump(parameters, handle)
            print(f"model: parameters of corner {parameters['corner']} written to {options.parameters}")
        elif options.command == "run":
            run(options.parameters, options.folder, options.control, options.target)
        elif options.command == "compress":
            entries = read_manifest(options.blocks, QUAD_KINDS)
            parameters = fit_settings(entries)
            fit_quad(entries, parameters)
            summary = compress(parameters, options.blocks, options.folder)
            with open(os.path.join(options.folder, "model_compression.json"), "w") as handle:
                json.dump(summary, handle, indent=1)
        elif options.command == "value":
            print(summary_value(read_json(options.summary), options.name, options.key, options.summary))
        else:
            print(f"{percent_error(options.model, options.reference):.6g}")
    except ModelError as problem:
        print(f"{PROGRAM}: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Parameters of the Ebemix model from its block simulations."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

LO_HZ = 800e6
PHASES = 1250
TRANSCONDUCTORS = 4
# LO phase and drain side of M1..M4
LO_PHASE = ("a", "a", "b", "b")
DRAIN_SIDE = ("p", "n", "n", "p")
TABLE_COLUMNS = ("gate", "share", "rate", "capacitance", "g1", "g2", "g3", "gds", "gds2", "gds3",
                 "g1d", "g1dd", "g2d", "supply", "rate_supply", "cap1", "cap2", "switch2",
                 "switch3")
# the gate node's sweep: VB from 0 to 0.8 V in 10 mV, its slopes read over +-50 mV, and
# the switches' current read over +-60 mV of gate deviation
GATE_SWEEP = tuple(round(0.01 * step, 2) for step in range(81))
GATE_HALF_WIDTH = 0.05
SWITCH_SPAN = 0.06
SUPPLY_STEP = 0.02
# the running block's steady window, its supply step, and the window after the step
RUNNING_WINDOW = (190e-9, 200e-9)
SUPPLY_RAMP = (201e-9, 202e-9)
STEPPED_WINDOW = (202.5e-9, 212.5e-9)


class FitError(Exception):
    pass


def read_table(path, columns):
    """Numbers in a whitespace table with a fixed count of columns."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 4 or data.shape[1] != columns:
        raise FitError(f"{path}: expected {columns} columns, got {data.shape[1]} "
                       f"in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: holds a value that is not a number")
    return data


def read_number(path):
    """One finite number alone in a text file."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    words = open(path).read().split()
    try:
        value = float(words[0]) if len(words) == 1 else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FitError(f"{path}: expected one number")
    return value


def read_results(path):
    """Named rows of numbers, as the AC block deck echoes them."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    results = {}
    for line in open(path):
        words = line.replace('"', " ").split()
        if not words or words[0].startswith("*"):
            continue
        try:
            results[words[0]] = np.array([float(word) for word in words[1:]])
        except ValueError:
            raise FitError(f"{path}: unparsed line {line.strip()!r}") from None
        if not np.all(np.isfinite(results[words[0]])):
            raise FitError(f"{path}: {words[0]} holds a value that is not a number")
    return results


def result(results, name, count):
    if name not in results or len(results[name]) != count:
        raise FitError(f"block AC results: {name} missing or not {count} numbers")
    return results[name]


def fold(time, signal, start, stop, period=1 / LO_HZ, points=PHASES):
    """Mean of a periodic signal over the whole periods between start and stop, on a
    uniform phase grid.

    Phase zero is time zero of the run, so the model's LO phase lines up with the
    transistor benches' sources.
    """
    first = math.ceil(max(start, time[0]) / period - 1e-9)
    last = math.floor(min(stop, time[-1]) / period + 1e-9)
    if last - first < 1:
        raise FitError(f"no whole LO period between {start:.4e} and {stop:.4e} s")
    step = period / points
    grid = first * period + step * np.arange((last - first) * points)
    return np.interp(grid, time, signal).reshape(last - first, points).mean(axis=0)


def taylor(x, y, at, half_width=0.04, degree=5):
    """Taylor coefficients y, y', y''/2, y'''/6 at each point of `at`, by local polynomials."""
    coefficients = np.empty((len(at), 4))
    for index, centre in enumerate(at):
        near = np.abs(x - centre) <= half_width
        if np.count_nonzero(near) < degree + 3:
            raise FitError(f"too few points within {half_width} V of {centre:.3f} V")
        fit = np.polynomial.polynomial.polyfit(x[near] - centre, y[near], degree)
        coefficients[index] = fit[:4]
    return coefficients


def gate_coupling(ratio, omega):
    """Coupling ratio and node rate from RF pin to gate, with the switch frozen.

    For C_t dv_g/dt = C_c dv_rf/dt - g v_g, the ratio is k j w / (j w + r), with
    k = C_c / C_t and r = g / C_t.
    """
    if ratio == 0:
        raise FitError("no RF reaches the gate")
    inverse = 1 / ratio
    if inverse.real <= 0:
        raise FitError(f"gate coupling {ratio:.4g} has no positive capacitive ratio")
    coupling = 1 / inverse.real
    return coupling, -omega * inverse.imag * coupling


def admittance(impedance, omega):
    """Conductance and capacitance of a node from its impedance at one frequency."""
    if impedance == 0:
        raise FitError("zero impedance")
    value = 1 / impedance
    return value.real, value.imag / omega


def single_pole(gain, frequency):
    """DC gain and pole of A0 / (1 + j f / fp) through one complex gain."""
    if gain == 0:
        raise FitError("zero gain")
    inverse = 1 / gain
    if inverse.real <= 0 or inverse.imag <= 0:
        raise FitError(f"gain {gain:.4g} at {frequency:.3g} Hz is not a single lagging pole")
    dc_gain = 1 / inverse.real
    return dc_gain, frequency / (inverse.imag * dc_gain)


class Grid2:
    """Bilinear look-up of a table on a regular grid."""

    def __init__(self, first, second, values):
        self.first, self.second, self.values = first, second, values

    def _locate(self, axis, value):
        position = np.clip((value - axis[0]) / (axis[1] - axis[0]), 0, len(axis) - 1 - 1e-9)
        index = np.floor(position).astype(int)
        return index, position - index

    def __call__(self, first, second):
        i, a = self._locate(self.first, first)
        j, b = self._locate(self.second, second)
        v = self.values
        return ((1 - a) * (1 - b) * v[i, j] + a * (1 - b) * v[i + 1, j]
                + (1 - a) * b * v[i, j + 1] + a * b * v[i + 1, j + 1])


def sweep_grid(data, inner_count):
    """A two-source DC sweep written by wrdata: inner sweep, value; rows outer-major."""
    rows = data.shape[0]
    if rows % inner_count:
        raise FitError(f"a sweep of {rows} rows is not whole runs of {inner_count}")
    inner = data[:inner_count, 0]
    values = data[:, 1].reshape(rows // inner_count, inner_count)
    return inner, values


def gate_capacitance(path, coupling_caps, omega):
    """Each gate node's capacitance against its voltage, from the gate node block sweep.

    The sweep writes, per phase and VB, the ratio of each on-gate to its RF pin; with the
    switches carrying no current the gate sits at VB, and for C_t dv/dt = C_c dv_rf/dt -
    g v the ratio is k jw / (jw + r) with k = C_c / C_t (gate_coupling), so C_t(VB) =
    C_c / k. Returns per transconductor (gate voltages, capacitances).
    """
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    rows = {"0": [], "1": []}
    for line in open(path):
        words = line.replace('"', " ").split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != 6 or words[0] not in rows:
            raise FitError(f"{path}: unparsed line {line.strip()!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise FitError(f"{path}: unparsed line {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise FitError(f"{path}: a value that is not a number in {line.strip()!r}")
        rows[words[0]].append(values)
    curves = {}
    for phase, devices in (("0", (0, 1)), ("1", (2, 3))):
        data = np.array(rows[phase])
        if data.shape[0] < 2 * GATE_HALF_WIDTH / 0.01 + 3:
            raise FitError(f"{path}: phase {phase} holds {data.shape[0]} points, too few")
        if np.any(np.diff(data[:, 0]) <= 0):
            raise FitError(f"{path}: phase {phase}'s VB does not increase")
        for column, device in zip((1, 3), devices):
            ratios = data[:, column] + 1j * data[:, column + 1]
            ratios_k = [gate_coupling(ratio, omega)[0] for ratio in ratios]
            curves[device] = (data[:, 0], coupling_caps[device] / np.array(ratios_k))
    return curves


def capacitance_slopes(voltages, capacitances, gate):
    """Relative slopes of a node's capacitance at each point of a gate waveform.

    With C(V0 + v) = C(V0) (1 + a1 v + a2 v^2), returns a1 = C'/C and a2 = C''/(2 C) at
    each V0 of gate, each read by a local cubic over +-GATE_HALF_WIDTH of the sweep; the
    waveform is held inside the sweep's range less that width.
    """
    inner = voltages[(voltages >= voltages[0] + GATE_HALF_WIDTH - 1e-9)
                     & (voltages <= voltages[-1] - GATE_HALF_WIDTH + 1e-9)]
    coefficients = taylor(voltages, capacitances, inner, GATE_HALF_WIDTH, 3)
    level = np.clip(gate, inner[0], inner[-1])
    value = np.interp(level, inner, coefficients[:, 0])
    if np.any(value <= 0):
        raise FitError("the gate node's capacitance is not positive")
    return (np.interp(level, inner, coefficients[:, 1]) / value,
            np.interp(level, inner, coefficients[:, 2]) / value)


def switch_terms(conductance, gate, span=SWITCH_SPAN, points=13):
    """Second- and third-order terms of the switches' current in the gate's deviation.

    conductance(v) gives the switches' conductance at each phase for a deviation v of
    the gate from its running waveform; a quadratic G0 + G1 v + G2 v^2 fitted over +-span
    integrates to a current G0 v + G1 v^2 / 2 + G2 v^3 / 3, so the terms are G1 / 2 and
    G2 / 3, per phase.
    """
    offsets = np.linspace(-span, span, points)
    values = np.array([conductance(offset) for offset in offsets])
    if values.shape != (points, len(gate)) or not np.all(np.isfinite(values)):
        raise FitError("the switches' conductance is not a number along the gate")
    fits = np.polynomial.polynomial.polyfit(offsets, values, 2)
    return fits[1] / 2, fits[2] / 3


def switch_conductance(path, inner_count, outer_start, outer_step, sign):
    """Conductance against drain voltage of a switch copy, as a look-up (gate, drain)."""
    data = read_table(path, 2)
    drain, current = sweep_grid(data, inner_count)
    gate = outer_start + outer_step * np.arange(current.shape[0])
    conductance = sign * np.gradient(current, drain, axis=1)
    return Grid2(gate, drain, conductance)


def transconductor_coefficients(paths, levels):
    """Per transconductor, Taylor coefficients in gate voltage at each drain level.

    The quad block deck writes, per phase, the on-gates of the P and N side and their
    drain currents, over VB (inner) and the drain level (outer).
    """
    tables = {}
    for phase, path in paths.items():
        data = read_table(path, 8)
        count = data.shape[0] // len(levels)
        if count * len(levels) != data.shape[0]:
            raise FitError(f"{path}: {data.shape[0]} rows are not {len(levels)} drain levels")
        for side, gate_column, current_column in (("p", 1, 5), ("n", 3, 7)):
            gates = data[:, gate_column].reshape(len(levels), count)
            currents = data[:, current_column].reshape(len(levels), count)
            # With VB near zero both switches are off and the gate floats, so the grid
            # starts where every drain level's gate has arrived.
            grid = np.linspace(gates.min(axis=1).max(), gates.max(axis=1).min() - 0.05, 400)
            coefficients = np.array([taylor(g, i, grid) for g, i in zip(gates, currents)])
            tables[(phase, side)] = (grid, coefficients)
    return tables


def along(grid, coefficients, levels, gate, drain):
    """The current's Taylor coefficients in gate and drain voltage along a running waveform.

    Each gate coefficient is a cubic in the drain voltage over the drain levels, so the
    terms reach third order in both together.
    """
    at_levels = np.array([[np.interp(gate, grid, coefficients[level, :, order])
                           for order in range(4)] for level in range(len(levels))])
    offsets = np.asarray(levels) - np.mean(levels)
    centre = drain - np.mean(levels)
    derivatives = {}
    for order, name in enumerate(("i0", "g1", "g2", "g3")):
        fits = np.polynomial.polynomial.polyfit(offsets, at_levels[:, order, :], 3)
        derivatives[name] = [
            fits[0] + fits[1] * centre + fits[2] * centre ** 2 + fits[3] * centre ** 3,
            fits[1] + 2 * fits[2] * centre + 3 * fits[3] * centre ** 2,
            fits[2] + 3 * fits[3] * centre,
            fits[3] + 0 * centre]
    return {"i0": derivatives["i0"][0], "gds": derivatives["i0"][1],
            "gds2": derivatives["i0"][2], "gds3": derivatives["i0"][3],
            "g1": derivatives["g1"][0], "g1d": derivatives["g1"][1], "g1dd": derivatives["g1"][2],
            "g2": derivatives["g2"][0], "g2d": derivatives["g2"][1], "g3": derivatives["g3"][0]}


def load_terms(path, centre):
    """Load current into a drain node as a cubic about the running level: -G, quadratic, cubic."""
    data = read_table(path, 2)
    fits = np.polynomial.polynomial.polyfit(data[:, 0] - centre, data[:, 1], 3)
    if fits[1] >= 0:
        raise FitError(f"{path}: the load does not conduct more as the drain falls")
    return -fits[1], fits[2], fits[3]


def buffer_cubic(path, first_hz=100e6, second_hz=110e6, window=100e-9, step=1e-12):
    """The buffer's cubic over its linear gain, from a two-tone at its input.

    For y = b1 x + b3 x^3 the product at 2 f1 - f2 is 3/4 b3 X1^2 conj(X2), and what the
    input already holds there passes through b1, so it is taken out first.
    """
    time, (core_p, core_n, out_p, out_n) = measure.load(path, 4)
    start, stop = measure.last_window(time, window)
    grid, (core_p, core_n, out_p, out_n) = measure.uniform(
        time, [core_p, core_n, out_p, out_n], start, stop, step)
    inputs, outputs = core_p - core_n, out_p - out_n

    product_hz = 2 * first_hz - second_hz
    first = measure.tone(grid, inputs, first_hz)
    second = measure.tone(grid, inputs, second_hz)
    if abs(first) == 0 or abs(second) == 0:
        raise FitError(f"{path}: the buffer's input holds no two-tone")
    linear = measure.tone(grid, outputs, first_hz) / first
    cubic = ((measure.tone(grid, outputs, product_hz)
              - linear * measure.tone(grid, inputs, product_hz))
             / (0.75 * first ** 2 * np.conj(second)))
    return float((cubic / linear).real)


def running_waveforms(path):
    """One folded LO period of each gate, kick node, LO phase, VB and IF node, in the
    steady window and in the window after the supply step."""
    time, signals = measure.load(path, 13)
    names = ["g1", "g2", "g3", "g4", "k1", "k2", "k3", "k4", "loa", "lob", "vb", "ifp", "ifn"]
    return [{name: fold(time, signal, start, stop) for name, signal in zip(names, signals)}
            for start, stop in (RUNNING_WINDOW, STEPPED_WINDOW)]


def periodic_shift(wave, shift):
    """A folded waveform delayed by `shift` seconds."""
    step = 1 / (PHASES * LO_HZ)
    phase = np.arange(PHASES) * step
    return np.interp(phase - shift, phase, wave, period=PHASES * step)


def crossing_times(wave, level, rising):
    """Times within the period where a folded waveform crosses a level one way."""
    step = 1 / (PHASES * LO_HZ)
    above = wave >= level
    index = np.nonzero(above != np.roll(above, 1))[0]
    index = index[above[index] == rising]
    before = wave[index - 1]
    fraction = (level - before) / (wave[index] - before)
    return (index - 1 + fraction) * step


def edge_shift(low, high, vdd):
    """Mean shift of an LO phase's half-supply crossings between two supplies."""
    shifts = []
    for rising in (True, False):
        before = crossing_times(low, vdd / 2, rising)
        after = crossing_times(high, (vdd + SUPPLY_STEP) / 2, rising)
        if len(before) != 1 or len(after) != 1:
            raise FitError("an LO phase does not cross half the supply once each way a period")
        period = 1 / LO_HZ
        shifts.append((after[0] - before[0] + period / 2) % period - period / 2)
    return float(np.mean(shifts))


def parameters(folder, vdd):
    """Every parameter of the model at one corner, from the block runs in a folder."""
    omega_rf = 2 * math.pi * 900e6
    omega_if = 2 * math.pi * 100e6
    running, high = running_waveforms(os.path.join(folder, "running.dat"))
    lo_shift = np.mean([edge_shift(running[name], high[name], vdd) for name in ("loa", "lob")])
    vb_step = float(np.mean(high["vb"]) - np.mean(running["vb"]))
    ac = read_results(os.path.join(folder, "ac.txt"))
    levels = list(read_table(os.path.join(folder, "levels.txt"), 1)[:, 0])
    centre = float(np.mean(levels))
    load, load_quadratic, load_cubic = load_terms(os.path.join(folder, "load.dat"), centre)
    buffer_compression = buffer_cubic(os.path.join(folder, "buffer.dat"))

    # switches of the gate node
    pullup = switch_conductance(os.path.join(folder, "pullup.dat"), 121, -0.9, 0.02, -1)
    pulldown = switch_conductance(os.path.join(folder, "pulldown.dat"), 121, 0.0, 0.02, 1)
    source = 0.6

    def switch(vb, kick, lo, gate):
        return (pullup(source - (vb - kick), source - (vb - gate))
                + pulldown(lo, gate))

    # node capacitance from the off state, where the pull-down's conductance is sure
    tables = {name: np.empty((TRANSCONDUCTORS, PHASES)) for name in TABLE_COLUMNS}
    quad = transconductor_coefficients(
        {"a": os.path.join(folder, "quad_a.dat"), "b": os.path.join(folder, "quad_b.dat")}, levels)
    scalars = {}
    ops = {state: result(ac, f"op_{state}", 5) for state in (0, 1)}
    ratios = {state: result(ac, f"rf_{state}", 10) for state in (0, 1)}
    for index in range(TRANSCONDUCTORS):
        on_state, off_state = (0, 1) if LO_PHASE[index] == "a" else (1, 0)
        ratio = {state: complex(ratios[state][2 * index], ratios[state][2 * index + 1])
                 for state in (0, 1)}
        k_on, rate_on = gate_coupling(ratio[on_state], omega_rf)
        k_off, rate_off = gate_coupling(ratio[off_state], omega_rf)
        vb_off = ops[off_state][4]
        gate_off = ops[off_state][index]
        conductance_off = float(switch(vb_off, 0.0, vdd, gate_off))
        if rate_off <= 0 or conductance_off <= 0:
            raise FitError(f"M{index + 1}: no conductance at the off gate")
        cap_off = conductance_off / rate_off
        coupling_cap = k_off * cap_off
        cap_on = coupling_cap / k_on
        scalars[f"coupling_cap_{index + 1}"] = coupling_cap

        def share_and_rate(waves):
            # the gate's share of the way to VB sets its node capacitance between the states
            gate = waves[f"g{index + 1}"]
            share = np.clip(gate / np.mean(waves["vb"]), 0, 1)
            capacitance = cap_off + (cap_on - cap_off) * share
            rate = switch(waves["vb"], waves[f"k{index + 1}"], waves["lo" + LO_PHASE[index]],
                          gate) / capacitance
            return share, capacitance, rate

        gate = running[f"g{index + 1}"]
        drain = running["if" + DRAIN_SIDE[index]]
        weight, capacitance, rate = share_and_rate(running)
        tables["gate"][index] = gate
        tables["share"][index] = weight
        tables["capacitance"][index] = capacitance
        tables["rate"][index] = rate

        # what the supply does to the gate beyond the LO's delay and VB's own step, and to
        # the switch, whose release sets the instant of the held RF sample
        moved = periodic_shift(gate, lo_shift)
        tables["supply"][index] = (high[f"g{index + 1}"] - moved - weight * vb_step) / SUPPLY_STEP
        rate_high = share_and_rate(high)[2]
        tables["rate_supply"][index] = (rate_high - periodic_shift(rate, lo_shift)) / SUPPLY_STEP

        grid, coefficients = quad[(LO_PHASE[index], DRAIN_SIDE[index])]
        terms = along(grid, coefficients, levels, gate, drain)
        for name in ("g1", "g2", "g3", "gds", "gds2", "gds3", "g1d", "g1dd", "g2d"):
            tables[name][index] = terms[name]

    # the gate node's nonlinear parts: its capacitance's slopes against the gate voltage,
    # from the gate node sweep of the drawn quad, and the switches' current beyond its
    # linear term, from the switch copies, along each running gate
    curves = gate_capacitance(os.path.join(folder, "gate_node.txt"),
                              [scalars[f"coupling_cap_{index + 1}"]
                               for index in range(TRANSCONDUCTORS)], omega_rf)
    for index in range(TRANSCONDUCTORS):
        gate = running[f"g{index + 1}"]
        tables["cap1"][index], tables["cap2"][index] = capacitance_slopes(*curves[index], gate)
        waves = (running["vb"], running[f"k{index + 1}"], running["lo" + LO_PHASE[index]])
        tables["switch2"][index], tables["switch3"][index] = switch_terms(
            lambda offset, waves=waves, gate=gate: switch(*waves, gate + offset), gate)

    # IF nodes, buffer and supply paths
    common_g, common_c = admittance(complex(*result(ac, "if_common", 2)), omega_if)
    differential = result(ac, "if_differential", 4)
    diff_g, diff_c = admittance(complex(differential[0], differential[1]) / 2, omega_if)
    buffer_gain, buffer_pole = single_pole(complex(differential[2], differential[3]), 100e6)
    pins = np.mean([complex(*result(ac, f"rf_{state}", 10)[8:10]) for state in (0, 1)])
    vb_supply = np.mean([complex(*result(ac, f"vb_{state}", 2)) for state in (0, 1)])
    omega_supply = 2 * math.pi * 10e6
    feedthrough = running["ifp"] - running["ifn"]
    scalars.update({
        "common_conductance": common_g, "common_capacitance": common_c,
        "differential_conductance": diff_g, "differential_capacitance": diff_c,
        "buffer_gain": buffer_gain, "buffer_pole_hz": buffer_pole,
        "load_conductance": load, "load_quadratic": load_quadratic, "load_cubic": load_cubic,
        "buffer_cubic": buffer_compression,
        "vb": float(np.mean(running["vb"])), "vdd": vdd,
        "vb_supply_gain": vb_supply.real, "vb_supply_lead_s": vb_supply.imag / omega_supply,
        "lo_delay_per_volt": lo_shift / SUPPLY_STEP,
        "pin_gain": abs(pins), "pin_phase": math.atan2(pins.imag, pins.real),
    })
    return scalars, tables, feedthrough - np.mean(feedthrough)


def write(folder, scalars, tables, feedthrough, tables_name="model_tables.txt"):
    """The model's parameter file and its one-period tables."""
    with open(os.path.join(folder, "model_scalars.txt"), "w") as handle:
        for name, value in scalars.items():
            handle.write(f"{name} {value:.9e}\n")
        handle.write("end 0\n")
    with open(os.path.join(folder, tables_name), "w") as handle:
        for phase in range(PHASES):
            row = [tables[name][index, phase] for index in range(TRANSCONDUCTORS)
                   for name in TABLE_COLUMNS] + [feedthrough[phase]]
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")

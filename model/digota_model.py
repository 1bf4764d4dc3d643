"""Discrete-time model of the DIGOTA switching law."""

import bisect
import json
import math

import numpy as np

# input difference grid of the phase map, in V
DIFFERENCES = sorted({sign * step for sign in (1, -1) for step in
                      (0, 0.25e-3, 0.5e-3, 1e-3, 2e-3, 3e-3, 5e-3, 7.5e-3, 10e-3, 15e-3, 20e-3,
                       30e-3, 50e-3, 75e-3, 100e-3, 150e-3, 200e-3, 250e-3)})

# rail levels at the start of a rising phase, as shares from the input to vdd
RAIL_SHARES = (0.0, 0.25, 0.5, 0.7, 0.85, 0.95, 1.0)

# integration steps per crossing time (rising phase) and per reset fall time
RISING_STEPS = 200
RESET_STEPS = 10

# longest rising phase, in crossing times, before a stage counts as never crossing
LONGEST = 20

# the two stage outputs must leave a reset within this of each other, or the phase carries a lead
RESET_SPREAD = 1e-3

KEYS = ("vdd", "trip", "c_load", "c_stage", "c_rail", "c_threshold", "couplings", "edges", "table", "threshold",
        "driver", "chain", "noise", "rise_slope")

# the law's nodes, in the order of its state: the shared rail, the stage outputs, the restore
# threshold stages' nodes
RAIL, OUT_P, OUT_M, NODE_P, NODE_M = range(5)


class ParameterError(Exception):
    """The parameter file is missing, unreadable or incomplete."""


def load(path):
    """Model parameters from the JSON file that blocks.py writes."""
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from error
    missing = [key for key in KEYS if key not in parameters] if isinstance(parameters, dict) else list(KEYS)
    if missing:
        raise ParameterError(f"{path}: no {', '.join(missing)}")
    return parameters


def grid_index(axis, value):
    """Lower grid index and the share towards the next, for linear interpolation on axis."""
    position = np.interp(value, axis, np.arange(len(axis)))
    low = np.minimum(position.astype(int), len(axis) - 2)
    return low, position - low


class Stages:
    """fi_stage and tail currents from the DC tables, trilinear in (input, rail, output)."""

    def __init__(self, table):
        try:
            self.inputs, self.rails, self.outs = (np.array(table[key], float) for key in ("inputs", "rails", "outs"))
            shape = (len(self.inputs), len(self.rails), len(self.outs))
            self.grids = {name: np.array(table[name], float).reshape(shape)
                          for name in ("rise_out", "rise_rail", "reset_out", "reset_rail")}
            self.tail = {"rise": np.array(table["tail_on"], float), "reset": np.array(table["tail_off"], float)}
        except (KeyError, TypeError, ValueError) as error:
            raise ParameterError(f"stage table: {error}") from error
        # In the rising phase vsn floats, and only the stage nfets charge it: their net current is
        # nil, so the pfets' current, drawn from the rail, is all that reaches the stage output.
        self.grids["rise_out"] = self.grids["rise_rail"]
        if min(shape) < 2 or any(len(tail) != shape[1] for tail in self.tail.values()):
            raise ParameterError(f"stage table of shape {shape} does not match its tail")

    def current(self, phase, vin, vrail, vout):
        """(current into the stage output, current drawn from the rail), each an array over lanes."""
        i, fi = grid_index(self.inputs, vin)
        j, fj = grid_index(self.rails, vrail)
        k, fk = grid_index(self.outs, vout)
        found = []
        for name in (f"{phase}_out", f"{phase}_rail"):
            grid = self.grids[name]
            value = 0.0
            for di, wi in ((0, 1 - fi), (1, fi)):
                for dj, wj in ((0, 1 - fj), (1, fj)):
                    for dk, wk in ((0, 1 - fk), (1, fk)):
                        value = value + wi * wj * wk * grid[i + di, j + dj, k + dk]
            found.append(value)
        return found

    def tail_current(self, phase, vrail):
        return np.interp(vrail, self.rails, self.tail[phase])


class Threshold:
    """The restore threshold stage: current into its node from a DC table, bilinear in (input, node)."""

    def __init__(self, table):
        try:
            self.inputs, self.nodes = (np.array(table[key], float) for key in ("inputs", "nodes"))
            self.grid = np.array(table["current"], float).reshape(len(self.inputs), len(self.nodes))
            self.trip = float(table["trip"])
        except (KeyError, TypeError, ValueError) as error:
            raise ParameterError(f"threshold table: {error}") from error
        if min(self.grid.shape) < 2:
            raise ParameterError(f"threshold table of shape {self.grid.shape}")

    def current(self, vin, vnode):
        i, fi = grid_index(self.inputs, vin)
        k, fk = grid_index(self.nodes, vnode)
        grid = self.grid
        return ((1 - fi) * ((1 - fk) * grid[i, k] + fk * grid[i, k + 1])
                + fi * ((1 - fk) * grid[i + 1, k] + fk * grid[i + 1, k + 1]))


def capacitance(parameters):
    """Maxwell capacitance matrix of the law's nodes: each node's total on the diagonal, less
    each coupling between two of them off it."""
    couplings = parameters["couplings"]
    matrix = np.diag([parameters["c_rail"], parameters["c_stage"], parameters["c_stage"],
                      parameters["c_threshold"], parameters["c_threshold"]])
    for a, b, name in ((RAIL, OUT_P, "rail_stage"), (RAIL, OUT_M, "rail_stage"), (OUT_P, OUT_M, "stage_stage"),
                       (OUT_P, NODE_P, "stage_threshold"), (OUT_M, NODE_M, "stage_threshold")):
        matrix[a, b] = matrix[b, a] = -couplings[name]
    # a node's total holds its couplings: the rest goes to nodes that the law holds
    held = np.diag(matrix) - np.sum(np.abs(matrix - np.diag(np.diag(matrix))), axis=1)
    if np.any(held < 0):
        raise ParameterError(f"a node's couplings exceed its capacitance: {matrix.tolist()}")
    return matrix


class Law:
    """C dv/dt = I(v) on the rail, the stage outputs and the threshold nodes."""

    def __init__(self, parameters):
        self.stages = Stages(parameters["table"])
        self.threshold = Threshold(parameters["threshold"])
        try:
            self.inverse = np.linalg.inv(capacitance(parameters))
            edges = parameters["edges"]
            # rail_b's edges move every node at once: the charge that each puts on the rail and
            # on each stage output, through the capacitance matrix
            self.steps = {name: self.inverse @ np.array([edges[name]["rail"], edges[name]["stage"],
                                                         edges[name]["stage"], 0.0, 0.0])
                          for name in ("fall", "rise")}
        except (KeyError, TypeError, np.linalg.LinAlgError) as error:
            raise ParameterError(f"capacitances: {error}") from error

    def derivatives(self, phase, vinp, vinm, state):
        vsp, fp, fm, node_p, node_m = state
        out_p, draw_p = self.stages.current(phase, vinp, vsp, fp)
        out_m, draw_m = self.stages.current(phase, vinm, vsp, fm)
        currents = np.array([self.stages.tail_current(phase, vsp) - draw_p - draw_m, out_p, out_m,
                             self.threshold.current(fp, node_p), self.threshold.current(fm, node_m)])
        return self.inverse @ currents

    def edge(self, name, state):
        """The state just after rail_b falls (start of a rising phase) or rises (start of a reset)."""
        return state + self.steps[name][:, None]


def integrate(law, phase, vinp, vinm, state, step, finished):
    """Heun steps on every lane until finished(time, state, old, step) says each lane is done.

    finished returns a mask of lanes that end in this step; those keep their state and time, and
    only the lanes still running are stepped.
    """
    lanes = state.shape[1]
    time = np.zeros(lanes)
    running = np.ones(lanes, bool)
    while np.any(running):
        live = np.nonzero(running)[0]
        now, inp, inm = state[:, live], vinp[live], vinm[live]
        slope = law.derivatives(phase, inp, inm, now)
        guess = now + step * slope
        new = state.copy()
        new[:, live] = now + step / 2 * (slope + law.derivatives(phase, inp, inm, guess))
        old, state = state, new
        time = time + step * running
        running &= ~finished(time, state, old, step)
    return time, state


class Crossings:
    """Times at which both threshold nodes are first past their trip, interpolated within a step.

    A node already past the trip when the phase starts counts from the phase's start.
    """

    def __init__(self, state, trip, falling):
        self.trip, self.falling = trip, falling
        self.times = np.full((2, state.shape[1]), np.nan)
        for row, node in ((0, NODE_P), (1, NODE_M)):
            self.times[row, self.past(state[node])] = 0.0

    def past(self, value):
        return value < self.trip if self.falling else value > self.trip

    def update(self, time, state, old, step):
        for row, node in ((0, NODE_P), (1, NODE_M)):
            now, before = state[node], old[node]
            fresh = self.past(now) & np.isnan(self.times[row])
            share = (self.trip - before[fresh]) / (now[fresh] - before[fresh])
            self.times[row, fresh] = time[fresh] - step + share * step
        return np.max(self.times, axis=0)


class PhaseMap:
    """One limit cycle of the law, integrated on a grid of (vinm, vinp - vinm, rail at the start).

    Rising phase: rail_b's falling edge moves every node, the rail pfet feeds the shared rail,
    the stages ramp from the reset level, each threshold node falls through its trip as its
    stage output drives it, and the phase ends end_delay after the later one. Reset phase:
    rail_b's rising edge moves every node, the rail floats, the reset devices pull both outputs
    down, and the next rising phase starts start_delay after the later threshold node is back up
    through its trip. The stage outputs and threshold nodes at the end of a reset must not
    depend on where they started (no lead carried); the rail does, and is the state that the
    map carries from cycle to cycle.
    """

    def __init__(self, parameters):
        self.parameters = parameters
        self.law = Law(parameters)
        self.stages = self.law.stages
        vdd, trip = parameters["vdd"], parameters["trip"]
        inputs = self.stages.inputs
        crossing = trip / parameters["rise_slope"]
        grid = [(vinm, difference, share) for vinm in inputs for difference in DIFFERENCES for share in RAIL_SHARES]
        vinm = np.array([point[0] for point in grid])
        vinp = vinm + np.array([point[1] for point in grid])
        vsp = vinm + (vdd - vinm) * np.array([point[2] for point in grid])
        inside = (vinp >= inputs[0]) & (vinp <= inputs[-1])
        vinm, vinp, vsp = vinm[inside], vinp[inside], vsp[inside]

        # two cycles from every grid point: the first from outputs at vss and threshold nodes at
        # vdd, the second from where the first reset left them; the reset must forget its start,
        # so both end alike
        low, high = np.zeros_like(vsp), np.full_like(vsp, vdd)
        first = self.one_cycle(vinp, vinm, np.array([vsp, low, low, high, high]), crossing)
        second = self.one_cycle(vinp, vinm, np.array([vsp] + list(first["end"][1:])), crossing)
        valid = first["valid"] & second["valid"]
        lead = np.max(np.abs(second["end"][1:, valid] - first["end"][1:, valid]))
        if lead > RESET_SPREAD:
            raise ParameterError(f"stage nodes leave the reset {1e3 * lead:.3g} mV off the previous cycle's level: "
                                 "the phase carries a lead")
        rising, length, reset, end = (second[key] for key in ("crossings", "length", "reset", "end"))

        shape = (len(inputs), len(DIFFERENCES), len(RAIL_SHARES))

        def gridded(values):
            full = np.full(inside.shape, np.nan)
            full[inside] = np.where(valid, values, np.nan)
            return full.reshape(shape)

        self.floor = float(np.mean(end[OUT_P:OUT_M + 1, valid]))
        self.axes = (inputs, np.array(DIFFERENCES), np.array(RAIL_SHARES))
        self.figures = {
            "dt": gridded(rising.times[0] - rising.times[1]),
            "first": gridded(np.nanmin(rising.times, axis=0)),
            "last": gridded(np.nanmax(rising.times, axis=0)),
            "rise": gridded(length),
            "reset": gridded(reset),
            "rail": gridded((end[0] - vinm) / np.maximum(vdd - vinm, 1e-9)),
        }
        self.crossing = float(np.nanmean(self.cycle(vdd / 2, 0.0, self.rail_fixed_point(vdd / 2, 0.0))["first"]))

    def one_cycle(self, vinp, vinm, state, crossing):
        """A rising phase and the reset after it, on every lane, from the given start."""
        chain, law = self.parameters["chain"], self.law
        trip = law.threshold.trip

        # rising phase: ends end_delay after the later threshold node falls through its trip
        state = law.edge("fall", state)
        rising = Crossings(state, trip, falling=True)

        def risen(time, state, old, step):
            late = rising.update(time, state, old, step)
            return (~np.isnan(late) & (time >= late + chain["end_delay"])) | (time > LONGEST * crossing)

        length, state = integrate(law, "rise", vinp, vinm, state, crossing / RISING_STEPS, risen)
        crossed = ~np.any(np.isnan(rising.times), axis=0)

        # reset phase: ends start_delay after the later threshold node is back above its trip
        state = law.edge("rise", state)
        resetting = Crossings(state, trip, falling=False)

        def reset_done(time, state, old, step):
            late = resetting.update(time, state, old, step)
            return (~np.isnan(late) & (time >= late + chain["start_delay"])) | (time > LONGEST * crossing)

        fall = self.parameters["trip"] / (self.reset_slope(vinm, state[RAIL]) + 1e-30)
        reset, end = integrate(law, "reset", vinp, vinm, state, float(np.median(fall)) / RESET_STEPS, reset_done)
        fell = ~np.any(np.isnan(resetting.times), axis=0)
        return {"crossings": rising, "length": length, "reset": reset, "end": end, "valid": crossed & fell}

    def reset_slope(self, vinm, vsp):
        current, _ = self.stages.current("reset", vinm, vsp, np.full_like(vinm, self.parameters["trip"]))
        return -current / self.parameters["c_stage"]

    def cycle(self, vinm, difference, share):
        """Every map figure at one point, trilinear; a point outside the map fails."""
        point, weights = [], []
        for axis, value in zip(self.axes, (vinm, difference, share)):
            if not axis[0] <= value <= axis[-1]:
                raise ParameterError(f"{value:.4g} outside the phase map's {axis[0]:.4g} to {axis[-1]:.4g}")
            low = min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)
            point.append(low)
            weights.append((value - axis[low]) / (axis[low + 1] - axis[low]))
        found = {}
        for name, grid in self.figures.items():
            block = grid[point[0]:point[0] + 2, point[1]:point[1] + 2, point[2]:point[2] + 2]
            for weight in weights:
                block = block[0] * (1 - weight) + block[1] * weight
            if np.isnan(block):
                raise ParameterError(f"no limit cycle in the phase map at vinm {vinm:.4g} V, difference {difference:.4g} V")
            found[name] = float(block)
        return found

    def rail_fixed_point(self, vinm, difference, cycles=20):
        """The rail share that repeats from cycle to cycle at a held input."""
        share = 1.0
        for _ in range(cycles):
            share = min(max(self.cycle(vinm, difference, share)["rail"], 0.0), 1.0)
        return share


class Driver:
    """Charge that out_driver puts on out: Q(dt) per pulse and the idle currents between pulses."""

    def __init__(self, parameters):
        driver, chain = parameters["driver"], parameters["chain"]
        self.outs = np.array(driver["outs"])
        self.currents = {state: np.array(driver[state]) for state in ("up", "down", "wait", "done", "reset")}
        self.middle = parameters["vdd"] / 2
        self.pulses = chain["pulses"]
        self.zero = chain["zero_charge"]

    def current(self, state, vout):
        return float(np.interp(vout, self.outs, self.currents[state]))

    def pulse(self, dt, vout):
        """Charge of a pulse of width dt, up where positive: the measured Q(dt), scaled by I_drv(vout)."""
        name = "up" if dt > 0 else "down"
        record = self.pulses[name]
        widths, charges, width = record["widths"], record["charges"], abs(dt)
        if width <= widths[-1]:
            charge = float(np.interp(width, [0.0] + widths, [0.0] + charges))
        else:
            charge = charges[-1] + record["current"] * (width - widths[-1])
        scale = self.current(name, vout) / self.current(name, self.middle)
        return math.copysign(charge * scale, dt)

    def idle(self, vout, cycle):
        """Charge between pulses: the equal-crossing cycle's charge of the charge bench, whose idle
        leakage the bench took out, and the idle driver's leakage at vout over this cycle's stretches."""
        spans = {"wait": cycle["first"], "done": cycle["rise"] - cycle["last"], "reset": cycle["reset"]}
        return self.zero + sum(self.current(state, vout) * span for state, span in spans.items())


class Follower:
    """The unity follower: vinm = out, one pulse per limit cycle, out += Q / C_L."""

    def __init__(self, parameters, jitter=0.0, seed=1, phase_map=None):
        self.parameters = parameters
        self.map = phase_map or PhaseMap(parameters)
        self.driver = Driver(parameters)
        self.jitter = jitter
        self.random = np.random.default_rng(seed)

    def run(self, source, stop, out=None):
        """Waveform columns as the transistor benches write them, from t = 0 to stop."""
        vdd = self.parameters["vdd"]
        out = vdd / 2 if out is None else out
        share = self.map.rail_fixed_point(out, 0.0)
        time, edge = 0.0, 1e-9
        points = []
        while time < stop:
            vinp, vinm = source(time), out
            cycle = self.map.cycle(vinm, vinp - vinm, share)
            dt = cycle["dt"] + self.jitter * self.random.standard_normal()
            charge = self.driver.pulse(dt, out) + self.driver.idle(out, cycle)
            begin = time + cycle["first"]
            end = max(begin + abs(dt), begin)
            rise = time + cycle["rise"]
            after = out + charge / self.parameters["c_load"]
            points += [(time, out, 0.0), (begin, out, 0.0), (min(end, rise), after, 0.0),
                       (rise, after, 0.0), (rise + edge, after, vdd)]
            time = rise + cycle["reset"]
            points.append((time - edge, after, vdd))
            out, share = after, min(max(cycle["rail"], 0.0), 1.0)
        times = np.array([point[0] for point in points])
        return {
            "time": times,
            "v(src)": np.array([source(moment) for moment in times]),
            "v(out)": np.array([point[1] for point in points]),
            "v(xdut.rail_b)": np.array([point[2] for point in points]),
            "v(ref)": np.full(len(points), vdd / 2),
        }

    def period(self):
        cycle = self.map.cycle(self.parameters["vdd"] / 2, 0.0, self.map.rail_fixed_point(self.parameters["vdd"] / 2, 0.0))
        return cycle["rise"] + cycle["reset"]


def open_loop_current(follower, difference, vout):
    """Mean output current of the open loop: inputs mid-supply + difference and mid-supply, out held."""
    vinm = follower.parameters["vdd"] / 2
    share = follower.map.rail_fixed_point(vinm, difference)
    cycle = follower.map.cycle(vinm, difference, share)
    charge = follower.driver.pulse(cycle["dt"], vout) + follower.driver.idle(vout, cycle)
    return charge / (cycle["rise"] + cycle["reset"])


def open_loop_gain(follower, step=0.5e-3, swing=0.02):
    """DC gain Gm / G_out at the input difference that holds out at mid-supply."""
    middle = follower.parameters["vdd"] / 2
    low, high = -20e-3, 20e-3
    if not open_loop_current(follower, low, middle) < 0 < open_loop_current(follower, high, middle):
        raise ParameterError("the open-loop output current does not change sign over +-20 mV")
    for _ in range(40):
        centre = (low + high) / 2
        if open_loop_current(follower, centre, middle) > 0:
            high = centre
        else:
            low = centre
    balance = (low + high) / 2
    transconductance = (open_loop_current(follower, balance + step, middle)
                        - open_loop_current(follower, balance - step, middle)) / (2 * step)
    conductance = -(open_loop_current(follower, balance, middle + swing)
                    - open_loop_current(follower, balance, middle - swing)) / (2 * swing)
    if transconductance <= 0 or conductance <= 0:
        raise ParameterError(f"Gm {transconductance:.3g} S and G_out {conductance:.3g} S: no finite DC gain")
    return {"gain": transconductance / conductance, "balance": balance, "gm": transconductance, "go": conductance}


def restored(parameters, dt):
    """The pulse t_P - t_M at p and m for threshold nodes that cross dt apart: the restore
    chain's transfer on the charge bench, where p's fall pulls m through their wiring."""
    try:
        record = parameters["chain"]["restore"]
        widths, found = np.array(record["widths"], float), np.array(record["restored"], float)
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"restore transfer: {error}") from error
    if len(widths) < 3 or not np.all(np.diff(widths) > 0) or not widths[0] <= dt <= widths[-1]:
        raise ParameterError(f"restore transfer of {len(widths)} widths does not hold {dt:.3g} s")
    return float(np.interp(dt, widths, found))


def held_width(phase_map, vinm, difference):
    """Signed pulse width t_P - t_M at p and m of a held input, the rail at its fixed point there."""
    dt = phase_map.cycle(vinm, difference, phase_map.rail_fixed_point(vinm, difference))["dt"]
    return restored(phase_map.parameters, dt)


def pulse_per_volt(follower, step=0.5e-3):
    """Small-signal pulse width per volt of input difference at mid-supply."""
    middle = follower.parameters["vdd"] / 2
    widths = [held_width(follower.map, middle, sign * step) for sign in (1, -1)]
    return (widths[0] - widths[1]) / (2 * step)


def noise(parameters, follower, band=(1.0, 5e3), folds=2000):
    """Input-referred noise: the pair's .noise density averaged over each crossing and sampled
    once per cycle (aliases folded into the band), plus the restore stages' crossing jitter.

    Returns (in-band rms in V, per-cycle timing error in s). An estimate from .noise, not from a
    transient: ngspice's devices are silent in transient.
    """
    spectrum = parameters["noise"]
    frequency, density = np.array(spectrum["frequency"]), np.array(spectrum["pair_density"])
    crossing = follower.map.crossing
    rate = 1 / follower.period()
    per_volt = pulse_per_volt(follower)

    # pair: density through the crossing's averaging window
    def windowed(f):
        return np.interp(f, frequency, density, right=0.0) * np.sinc(f * crossing) ** 2

    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 200)
    folded = windowed(grid)
    for order in range(1, folds):
        folded = folded + windowed(order * rate - grid) + windowed(order * rate + grid)
    pair_band = np.trapezoid(folded, grid)
    wide = np.logspace(math.log10(band[0]), math.log10(frequency[-1]), 2000)
    pair_cycle = math.sqrt(np.trapezoid(windowed(wide), wide))

    # restore stages: two independent crossings, white from cycle to cycle
    restore_time = math.sqrt(2) * spectrum["restore_sigma_v"] / parameters["rise_slope"]
    restore_input = restore_time / abs(per_volt)
    restore_band = restore_input ** 2 * 2 * (band[1] - band[0]) / rate

    jitter = math.hypot(pair_cycle * per_volt, restore_time)
    return math.sqrt(pair_band + restore_band), jitter

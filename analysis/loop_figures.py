import os

import numpy as np

import block_figures

# STIMULUS
# Transfer n: x held through phase 1 of cycle n, count units to refp in its phase 2. The drives
# x - y are +0.3, -0.5 and +0.4 V, so v1 steps to 0.2, -0.13 and 0.13 V and v2 stays within 0.3 V;
# x and y both change sign, so that a lost x or a turned DAC sign leaves a residual instead of a
# different gain.
TRANSFERS = [(-0.1, 2), (0.3, 8), (0.2, 3)]
COMMON_MODE_V = 0.9
UNIT_LEVEL_V = 0.2
FIRST_PHASE1_NS = 12.5
RELEASE_NS = 5.0
CYCLE_NS = 50.0
INPUT_MOVE_NS = -12.5
SELECT_MOVE_NS = 15.0
EDGE_NS = 0.2
# the last phase 2 ends about 0.7 ns after its cycle
STOP_AFTER_NS = 2.0
# x and the sampled v1 are read this long before phase 1 ends, v1 and v2 before phase 2 ends
READ_BEFORE_NS = 0.5
# x must hold within HELD_V over the last HELD_NS of each phase 1
HELD_NS = 10.0
HELD_V = 1e-3
# a fitted line must hold every transfer within this share of the largest step
RESIDUAL_SHARE = 0.01
GAIN_RANGE = (0.1, 10.0)


def level(count):
    """Differential DAC level of count units at refp."""
    return UNIT_LEVEL_V * (count - 4)


def pwl(points):
    return " ".join(f"{time:g}n {value:.6g}" for time, value in points)


def moves(values, offset_ns, before):
    """Points of a source that takes values[n] at cycle n's start plus offset_ns."""
    points = [(0.0, before)]
    current = before
    for n, value in enumerate(values):
        start = FIRST_PHASE1_NS + CYCLE_NS * n + offset_ns
        if start <= 0:
            points = [(0.0, value)]
        else:
            points += [(start, current), (start + EDGE_NS, value)]
        current = value
    return points


def selections():
    """Unit selection of each transfer in the logic's rotating order; one list of 0/1 a unit."""
    pointer = 0
    chosen = []
    for _, count in TRANSFERS:
        units = {(pointer + i) % 8 for i in range(count)}
        chosen.append([1 if unit in units else 0 for unit in range(8)])
        pointer = (pointer + count) % 8
    return chosen


def stimuli(vdd):
    xs = [x for x, _ in TRANSFERS]
    replacements = {
        "INPUTP": pwl(moves([COMMON_MODE_V + x / 2 for x in xs], INPUT_MOVE_NS, COMMON_MODE_V + xs[0] / 2)),
        "INPUTN": pwl(moves([COMMON_MODE_V - x / 2 for x in xs], INPUT_MOVE_NS, COMMON_MODE_V - xs[0] / 2)),
        "RESET": pwl([(0.0, 0.0), (RELEASE_NS, 0.0), (RELEASE_NS + EDGE_NS, vdd)]),
        "STOP": f"{FIRST_PHASE1_NS + CYCLE_NS * len(TRANSFERS) + STOP_AFTER_NS:g}n",
    }
    chosen = selections()
    for unit in range(8):
        replacements[f"SELECT{unit}"] = pwl(moves([vdd * row[unit] for row in chosen], SELECT_MOVE_NS, 0.0))
    return replacements


# READING

def falling_edges(time_s, wave, threshold):
    below = wave < threshold
    crossings = np.where(~below[:-1] & below[1:])[0]
    return np.array([np.interp(threshold, [wave[i + 1], wave[i]], [time_s[i + 1], time_s[i]])
                     for i in crossings])


def rising_edges(time_s, wave, threshold):
    return falling_edges(time_s, -wave, -threshold)


def driven(data, at, vdd):
    """Units whose refp gate is low at a time."""
    return int(sum(np.interp(at, data["time"], data[f"v(hin{unit})"]) < vdd / 2 for unit in range(8)))


def failure(message):
    return block_figures.FiguresError("integrators: " + message)


def transfer_readings(data, vdd, transfers=len(TRANSFERS)):
    """Per transfer n: x and v1 at the end of phase 1 of cycle n, the count of units at refp in
    its phase 2, and v1 and v2 at the end of that phase 2 and of the phase 2 before it (reset's
    for the first). Fails where x moves late in a phase 1 or the selection inside a phase 2."""
    for name in ["time", "v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)", "v(inp)", "v(inn)", "v(p1)", "v(p2)"] \
            + [f"v(hin{unit})" for unit in range(8)] + [f"v(select{unit})" for unit in range(8)]:
        if name not in data:
            raise failure(f"{name} missing from the record")
    time_s = data["time"]
    ends1 = falling_edges(time_s, data["v(p1)"], vdd / 2)
    ends2 = falling_edges(time_s, data["v(p2)"], vdd / 2)
    if len(ends1) < transfers:
        raise failure(f"{len(ends1)} ends of phase 1, {transfers} needed")
    bounds = np.concatenate([[-np.inf], ends1[:transfers], ends1[transfers:transfers + 1], [np.inf]])
    phase2 = []
    for n in range(transfers + 1):
        inside = ends2[(ends2 > bounds[n]) & (ends2 < bounds[n + 1])]
        if len(inside) != 1:
            label = "reset's phase 2" if n == 0 else f"the phase 2 of transfer {n - 1}"
            raise failure(f"{len(inside)} falling edges of p2 where {label} should end")
        phase2.append(inside[0])
    reads1 = ends1[:transfers] - READ_BEFORE_NS * 1e-9
    reads2 = np.array(phase2) - READ_BEFORE_NS * 1e-9
    v1 = data["v(o1p)"] - data["v(o1n)"]
    v2 = data["v(o2p)"] - data["v(o2n)"]
    x = data["v(inp)"] - data["v(inn)"]
    starts2 = rising_edges(time_s, data["v(p2)"], vdd / 2)
    counts = []
    for n, end in enumerate(phase2[1:]):
        held = (time_s > ends1[n] - HELD_NS * 1e-9) & (time_s < ends1[n])
        if not held.any() or np.ptp(x[held]) > HELD_V:
            raise failure(f"x moves late in the phase 1 of transfer {n}")
        before = starts2[starts2 < end]
        if not len(before):
            raise failure(f"the phase 2 of transfer {n} has no start")
        inside = (time_s > before[-1] - 1e-9) & (time_s < end)
        if any(np.ptp(data[f"v(select{unit})"][inside]) > vdd / 2 for unit in range(8)):
            raise failure(f"the selection of transfer {n} moves in its phase 2")
        counts.append(driven(data, end - READ_BEFORE_NS * 1e-9, vdd))
    return {"x": np.interp(reads1, time_s, x),
            "sampled": np.interp(reads1, time_s, v1),
            "count": np.array(counts),
            "v1": np.interp(reads2, time_s, v1),
            "v2": np.interp(reads2, time_s, v2)}


def line_fit(drive, step, name):
    """Gain and offset of step = gain drive + offset; fails on drives that cannot tell them
    apart and on a transfer off the line."""
    drive = np.asarray(drive, dtype=float)
    step = np.asarray(step, dtype=float)
    if len(drive) < 3 or len(drive) != len(step):
        raise block_figures.FiguresError(f"{name}: {len(step)} transfers, three or more needed")
    largest = np.max(np.abs(drive))
    positive = drive[drive > 0.05 * largest]
    negative = drive[drive < -0.05 * largest]
    if not len(positive) or not len(negative) or \
            np.max(np.abs(np.subtract.outer(positive, -negative))) < 0.1 * largest:
        raise block_figures.FiguresError(f"{name}: no two transfers of different size and sign")
    gain, offset = np.polyfit(drive, step, 1)
    residual = step - (gain * drive + offset)
    worst = float(np.max(np.abs(residual)))
    if not worst <= RESIDUAL_SHARE * np.max(np.abs(step)):
        raise block_figures.FiguresError(f"{name}: a transfer sits {worst * 1e3:.2f} mV off the fitted "
                                         f"line (gain {gain:.4f})")
    low, high = GAIN_RANGE
    if not low <= gain <= high:
        raise block_figures.FiguresError(f"{name} = {gain:g} outside {low:g} to {high:g}")
    return float(gain), float(offset), worst


def integrator_gains(readings):
    """c1: v1 change per volt of x - y; c2: v2 change per volt of v1 sampled in the same phase 1."""
    v1, v2 = readings["v1"], readings["v2"]
    lengths = {len(readings["x"]), len(readings["count"]), len(readings["sampled"]), len(v1) - 1, len(v2) - 1}
    if len(lengths) != 1:
        raise failure("readings do not pair")
    c1 = line_fit(readings["x"] - level(readings["count"]), np.diff(v1), "c1")
    c2 = line_fit(readings["sampled"], np.diff(v2), "c2")
    return c1, c2


def add_integrator_gains(figures, folder, header, netlist):
    """Simulate the integrators and put c1 and c2 into figures, their CPU seconds into cpu_s."""
    vdd = figures["vdd"]
    replacements = {"HEADER": header, "NETLIST": netlist}
    replacements.update(stimuli(vdd))
    deck = block_figures.render("integrators.sp", folder, "integrators.sp", replacements)
    _, cpu = block_figures.run_deck(deck)
    readings = transfer_readings(block_figures.load_wrdata(os.path.join(folder, "integrators.txt")), vdd)
    expected = [count for _, count in TRANSFERS]
    if list(readings["count"]) != expected:
        raise failure(f"the DAC drove {list(readings['count'])} units, {expected} were selected")
    (c1, _, _), (c2, _, _) = integrator_gains(readings)
    figures["c1"] = c1
    figures["c2"] = c2
    figures["cpu_s"]["integrators"] = cpu

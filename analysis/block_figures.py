import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

# loop_figures imports this module by name: one module, also when this runs as a script
sys.modules.setdefault("block_figures", sys.modules[__name__])
import loop_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATES = os.path.join(ROOT, "bench", "figures")
BOLTZMANN = 1.380649e-23

# QUANTIZER PLAN
# The latch difference of a comparator a few hundred ps after the strobe is proportional to its
# overdrive, so two cycles on each side of a threshold replace a bisection of many.
# Pass 1: cycle 0 puts comparator 0 CALIBRATION_V (at the latch) below its tap, cycles 1 to 8
# put comparator k on its tap; the control section places pass 2 from these, through the slope of
# comparator 0 and the summer's gain. Pass 2: comparator k at its estimated trip point, with v1,
# v2 and the dither moved and x taking back their nominal share, so that one fit over both passes
# gives the summer's gain and weights. The script then takes each comparator's trip point from
# its two cycles. The first cut interpolated pairs 8.6 mV either side of each tap: the latch's
# response bends enough over that span to leave 0.5 mV of error, against 0.05 mV from a point
# within 2 mV of the trip.
# SIMULATOR SETTINGS
# The lines that signoff writes into the .spiceinit of its own deck runs, then the [spice] init
# lines of the configuration, so that these decks run as the deck benches do.
SIGNOFF_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def spice_init():
    import tomllib
    configuration = tomllib.loads(open(os.path.join(ROOT, "signoff", "shimra.toml")).read())
    return SIGNOFF_INIT + list(configuration["spice"]["init"])


SPICEINIT = spice_init()

CALIBRATION_V = 0.006
CLAMP_V = 0.025
V1_PASS2 = [0.0] * 8
V2_PASS2 = [0.0] * 8
DITHER_PASS2 = [0] * 8
NOMINAL_GAIN = 0.127
NOMINAL_WEIGHTS = (3.0, 1.0, 0.025)
# Placement reads each latch at the time comparator 0's larger response reaches PLACE_V; the
# final fit takes the latest read time at which both of a comparator's responses are within
# LINEAR_V, from READ_NS.
PLACE_V = 0.1
LINEAR_V = 0.1
DECISION_SLACK_V = 1e-3
READ_NS = np.arange(0.2, 4.0, 0.01)
CYCLE_NS = 50.0


class FiguresError(Exception):
    pass


def render(template, folder, name, replacements):
    text = open(os.path.join(TEMPLATES, template)).read()
    for key, value in replacements.items():
        text = text.replace("@" + key + "@", value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise FiguresError(f"{template}: markers left unfilled: {sorted(set(left))}")
    path = os.path.join(folder, name)
    with open(path, "w") as deck:
        deck.write(text)
    return path


def run_deck(path):
    """Run one deck with ngspice in batch mode; return its output and CPU seconds."""
    folder = os.path.dirname(path)
    log = path[:-3] + ".log"
    start = os.times()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    end = os.times()
    cpu = (end.children_user + end.children_system) - (start.children_user + start.children_system)
    text = open(log, errors="replace").read()
    if result.returncode != 0:
        raise FiguresError(f"{os.path.basename(path)}: ngspice exited {result.returncode}; see {log}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "simulation(s) aborted" in low \
                or "timestep too small" in low or "no such vector" in low \
                or "measure failed" in low or ("meas" in low and "failed" in low):
            raise FiguresError(f"{os.path.basename(path)}: '{line.strip()}'; see {log}")
    return text, cpu


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise FiguresError(f"not a finite number: {text}")
    return value


def printed(text):
    """name = number lines of a deck's output."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def need(values, name):
    if name not in values:
        raise FiguresError(f"measure {name} missing")
    value = values[name]
    if not math.isfinite(value):
        raise FiguresError(f"measure {name} is {value}")
    return value


# QUANTIZER

def pwl(values, hold_ns=CYCLE_NS):
    """Each value holds for cycle m from 50m + 1 to 50(m + 1) ns, 1 ns edges."""
    points = [f"0 {values[0]:.6g}"]
    for m in range(len(values) - 1):
        end = hold_ns * (m + 1)
        points.append(f"{end:g}n {values[m]:.6g}")
        points.append(f"{end + 1:g}n {values[m + 1]:.6g}")
    return " ".join(points)


def quantizer_saves():
    names = ["v(sump)", "v(sumn)", "v(strobe)", "v(x)", "v(v1)", "v(v2)", "v(ditherhi0)",
             "v(ditherlo0)"]
    for k in range(8):
        names += [f"v(xcomparator{k}.latcha)", f"v(xcomparator{k}.latchb)",
                  f"v(xcomparator{k}.refgatep)", f"v(xcomparator{k}.refgaten)", f"v(out{k})"]
    return names


def load_wrdata(path, least=10):
    with open(path) as data:
        header = data.readline().split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[0] < least or table.shape[1] != len(header):
        raise FiguresError(f"{path}: no waveform data")
    return {name: table[:, i] for i, name in enumerate(header)}


def ideal_threshold(k):
    return (2 * k - 7) * 0.1


def pass2_inputs():
    """v1, v2 and dither of pass 2, each comparator's cycle; v1 and v2 toward zero x."""
    rows = []
    for k in range(8):
        toward = 1.0 if ideal_threshold(k) > 0 else -1.0
        rows.append((toward * abs(V1_PASS2[k]), toward * V2_PASS2[k], DITHER_PASS2[k]))
    return rows


def quantizer_control(vdd, saves):
    """Control section: pass 1, placement of pass 2 in ngspice's own language, pass 2.

    One transient: it stops after pass 1, the control section places pass 2 by altering x's
    PWL and resumes, so pass 2 needs no operating point and no lead-in of its own (the first
    cycle after an operating point read 2 mV off at tt)."""
    half = vdd / 2
    lead = 1
    pass1 = [ideal_threshold(7), ideal_threshold(0) - CALIBRATION_V / NOMINAL_GAIN] + \
        [ideal_threshold(k) for k in range(8)]
    tested = [7, 0] + list(range(8)) + list(range(8))
    first = len(pass1)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9", "save " + " ".join(saves), ""]
    pause = CYCLE_NS * (first - 1) + 25.0 + 5.0
    stop = CYCLE_NS * (len(tested) - 1) + 25.0 + 5.0
    lines += ["* PASS 1", f"stop when time > {pause:g}n", f"tran 50n {stop:g}n", ""]
    lines += ["* EACH CYCLE: STROBE EDGE, LATCH INPUT, GATE DIFFERENCE OF THE COMPARATOR UNDER TEST",
              "let latchdiff = v(sump) - v(sumn)"]
    for k in range(8):
        lines += [f"let gatediff{k} = v(xcomparator{k}.refgatep) - v(xcomparator{k}.refgaten)",
                  f"let latched{k} = v(xcomparator{k}.latchb) - v(xcomparator{k}.latcha)"]
    for m in range(lead, first):
        k = tested[m]
        lines += [f"meas tran edge{m} when v(strobe)={half:g} rise={m + 1}",
                  f"let before{m} = edge{m} - 0.1n",
                  f"meas tran latch{m} find latchdiff at=$&before{m}",
                  f"meas tran gate{m} find gatediff{k} at=$&before{m}",
                  f"meas tran x{m} find v(x) at=$&before{m}",
                  f"let excess{m} = latch{m} - gate{m}"]
    lines += ["",
              "* READ TIME: comparator 0's larger response reaches PLACE_V",
              "let response = abs(latched0)",
              f"meas tran cross1 when response={PLACE_V:g} rise=1 from=$&edge1",
              f"meas tran cross2 when response={PLACE_V:g} rise=1 from=$&edge2",
              "let wait1 = cross1 - edge1",
              "let wait2 = cross2 - edge2",
              "let wait = (wait1 + wait2 - abs(wait1 - wait2))/2"]
    for m in range(lead, first):
        k = tested[m]
        lines += [f"let reading{m} = edge{m} + wait",
                  f"meas tran response{m} find latched{k} at=$&reading{m}"]
    lines += ["",
              "* PLACEMENT",
              "* slope of comparator 0 between its two cycles; summer gain and offset by least squares",
              "let slope = (response2 - response1)/(excess2 - excess1)",
              "let xs = vector(" + str(first - lead) + ")",
              "let ls = vector(" + str(first - lead) + ")"]
    for m in range(lead, first):
        lines += [f"let xs[{m - lead}] = x{m}", f"let ls[{m - lead}] = latch{m}"]
    lines += ["let gain = (mean(xs*ls) - mean(xs)*mean(ls))/(mean(xs*xs) - mean(xs)^2)",
              "let intercept = mean(ls) - gain*mean(xs)"]
    for k in range(8):
        m = first - 8 + k
        lines += [f"let trip{k} = excess{m} - response{m}/slope",
                  f"let trip{k} = (trip{k} + {CLAMP_V:g} - abs(trip{k} - {CLAMP_V:g}))/2",
                  f"let trip{k} = (trip{k} - {CLAMP_V:g} + abs(trip{k} + {CLAMP_V:g}))/2",
                  f"let place{k} = (gate{m} + trip{k} - intercept)/gain",
                  f"echo \"place {k} $&trip{k} $&place{k}\""]
    lines += ["", "* PASS 2", f"let source = vector({4 * len(tested)})"]
    values = [f"{v:.6g}" for v in pass1] + [f"place{k}" for k in range(8)]
    index = 0
    lines += [f"let source[0] = 0", f"let source[1] = {values[0]}"]
    index = 2
    for m in range(len(tested) - 1):
        end = CYCLE_NS * (m + 1)
        lines += [f"let source[{index}] = {end:g}n", f"let source[{index + 1}] = {values[m]}",
                  f"let source[{index + 2}] = {end + 1:g}n", f"let source[{index + 3}] = {values[m + 1]}"]
        index += 4
    lines[lines.index(f"let source = vector({4 * len(tested)})")] = f"let source = vector({index})"
    lines += ["alter @vx[pwl] = [ $&source ]", "delete all", "resume",
              "wrdata quantizer.txt " + " ".join(saves), ".endc"]
    return "\n".join(lines), pass1, tested


def quantizer_deck(folder, header, netlist, vdd):
    saves = quantizer_saves()
    control, pass1, tested = quantizer_control(vdd, saves)
    path = render("quantizer.sp", folder, "quantizer.sp", {
        "HEADER": header, "NETLIST": netlist, "X": pwl(pass1), "CONTROL": control})
    return path, tested


def cycle_readings(data, cycles, tested, vdd):
    """Latch input, gate difference, responses over READ_NS and decision of each cycle."""
    time_s = data["time"]
    strobe = data["v(strobe)"]
    latch = data["v(sump)"] - data["v(sumn)"]
    rows = []
    for m in range(cycles):
        k = tested[m]
        window = np.where((time_s > (25.0 + CYCLE_NS * m - 10.0) * 1e-9) & (strobe > vdd / 2))[0]
        if len(window) == 0 or window[0] == 0:
            raise FiguresError(f"quantizer: no strobe in cycle {m}")
        i = window[0]
        edge = np.interp(vdd / 2, [strobe[i - 1], strobe[i]], [time_s[i - 1], time_s[i]])
        before = edge - 0.1e-9
        gate = data[f"v(xcomparator{k}.refgatep)"] - data[f"v(xcomparator{k}.refgaten)"]
        response = data[f"v(xcomparator{k}.latchb)"] - data[f"v(xcomparator{k}.latcha)"]
        if time_s[-1] < edge + 3e-9:
            raise FiguresError(f"quantizer: cycle {m} ends before its decision")
        rows.append({
            "comparator": k,
            "x": float(np.interp(before, time_s, data["v(x)"])),
            "v1": float(np.interp(before, time_s, data["v(v1)"])),
            "v2": float(np.interp(before, time_s, data["v(v2)"])),
            "dither": float(np.interp(before, time_s, data["v(ditherhi0)"])
                            - np.interp(before, time_s, data["v(ditherlo0)"])) / vdd,
            "latch": float(np.interp(before, time_s, latch)),
            "gate": float(np.interp(before, time_s, gate)),
            "response": np.interp(edge + READ_NS * 1e-9, time_s, response),
            "decision": float(np.interp(edge + 3e-9, time_s, data[f"v(out{k})"])) > vdd / 2,
        })
    return rows


def trip_point(first, second):
    """Latch-referred offset from two cycles of one comparator, the second near its trip."""
    ok = (np.abs(first["response"]) <= LINEAR_V) & (np.abs(second["response"]) <= LINEAR_V)
    if not ok.any():
        raise FiguresError("quantizer: no read time with both responses in range")
    j = np.where(ok)[0][-1]
    excess1 = first["latch"] - first["gate"]
    excess2 = second["latch"] - second["gate"]
    r1, r2 = first["response"][j], second["response"][j]
    if (r2 - r1) * (excess2 - excess1) <= 0:
        return None
    return excess2 - r2 * (excess2 - excess1) / (r2 - r1), READ_NS[j]


def extrapolated_trip(second, slopes):
    """Trip point from the cycle near the trip and the other comparators' slopes.

    Used where pass 2 landed on the same side as pass 1 and as close, so that the two cycles
    give no secant: the comparator's own response at a read time is divided by the median slope
    of the comparators whose secant held, at that read time.
    """
    ok = np.abs(second["response"]) <= LINEAR_V
    if not ok.any() or not slopes:
        raise FiguresError("quantizer: no secant and no slope to extrapolate a trip point")
    j = np.where(ok)[0][-1]
    slope = float(np.median([row[j] for row in slopes]))
    if not slope > 0:
        raise FiguresError("quantizer: the comparators' slopes are not positive")
    return second["latch"] - second["gate"] - second["response"][j] / slope


# OTAS

RANGE_FROM_V = 0.6
RANGE_TOP_V = 1.3
RANGE_STEPS = 5
# the slew runs' outputs must hold within this share of their move over their last 5 ns
SETTLED_SHARE = 1e-3
WHITE_HZ = 1e6
RECORD_CYCLES = 2 ** 18
MODES = {"fast": {"rate_hz": 20e6, "osr": 16}, "lowpower": {"rate_hz": 5e6, "osr": 32}}
# poly resistors must make their thermal noise: the ladder's tap against 4kT R within these
LADDER_NOISE_SHARE = (0.8, 1.25)


def out_max(points, zero_gain):
    """Differential output at which the pin gain falls to half its value at zero output.

    points holds (output, gain) pairs in any order, the bisection's."""
    if not (math.isfinite(zero_gain) and zero_gain > 0):
        raise FiguresError("output range: no gain at zero output")
    if len(points) < 2:
        raise FiguresError("output range: points missing")
    ordered = sorted(points)
    levels = np.array([level for level, _ in ordered])
    gains = np.array([gain for _, gain in ordered])
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise FiguresError("output range: a point is not a number")
    half = zero_gain / 2
    below = np.where(gains < half)[0]
    if len(below) == 0:
        raise FiguresError(f"output range: gain never halves up to {levels[-1]:.2f} V")
    j = below[0]
    if j == 0:
        raise FiguresError(f"output range: gain already halved at {levels[0]:.2f} V")
    return float(np.interp(half, [gains[j], gains[j - 1]], [levels[j], levels[j - 1]]))


def range_points(text):
    """(output, gain) pairs of the range lines, by OTA and mode."""
    points = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 5 and parts[0] == "range":
            points.setdefault((parts[1], parts[2]), []).append((number(parts[3]), number(parts[4])))
    return points


def range_cells(folder):
    """The phase-2 cells with a split source in each level shift, for the OTA deck's loop cells."""
    text = open(os.path.join(TEMPLATES, "phase2.inc")).read()
    text = text.replace("plate_p plate_n\n", "plate_p plate_n split\n")
    text = text.replace(".subckt phase2_ota", ".subckt range_ota").replace(".ends phase2_ota", ".ends range_ota")
    text = text.replace("vshiftp fbp inn 0.55", "vshiftp fbp shiftp 0.55\neshiftp shiftp inn split 0 0.5")
    text = text.replace("vshiftn fbn inp 0.55", "vshiftn fbn shiftn 0.55\neshiftn shiftn inp split 0 -0.5")
    if text.count("eshift") != 4 or text.count(" split\n") != 2:
        raise FiguresError("phase2.inc: level shifts not found for the output-range copies")
    path = os.path.join(folder, "range_cells.inc")
    with open(path, "w") as cells:
        cells.write("* written by analysis/block_figures.py from bench/figures/phase2.inc\n" + text)
    return path


def band_power(frequency, density, low, high):
    """Integral of a density from low to high, a power law between its points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density) or not np.all(np.diff(frequency) > 0):
        raise FiguresError("noise: the spectrum's frequencies are missing or out of order")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise FiguresError("noise: the spectrum holds a value that is not a positive density")
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise FiguresError(f"noise: the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz) does not "
                           f"cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        ratio = f2 / f1
        slope = math.log(s2 / s1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return total


def density_at(frequency, density, at):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise FiguresError(f"noise: the spectrum does not reach {at:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def flicker_excess(frequency, density, white, mode):
    """In-band noise power above the white density, from the record's lowest bin to the band edge."""
    rate, osr = MODES[mode]["rate_hz"], MODES[mode]["osr"]
    low, high = rate / RECORD_CYCLES, rate / (2 * osr)
    excess = band_power(frequency, density, low, high) - white * (high - low)
    if excess < -0.01 * white * (high - low):
        raise FiguresError(f"noise: in-band power {excess:g} V^2 under the white density ({mode})")
    return max(excess, 0.0)


def check_resistor_noise(density, resistance, temp_c):
    """The ladder tap's noise density against 4kT R of the resistance that it sees."""
    ratio = density / (4 * BOLTZMANN * (temp_c + 273.15) * resistance)
    low, high = LADDER_NOISE_SHARE
    if not low <= ratio <= high:
        raise FiguresError(f"ladder noise {density:g} V^2/Hz is {ratio:.2f} times 4kT R: the poly "
                           "resistors' noise is not as modelled")
    return ratio


def ota_figures(folder, header, netlist):
    ota = render("ota.sp", folder, "ota.sp", {
        "HEADER": header, "NETLIST": netlist, "RANGECELLS": range_cells(folder),
        "FROM": f"{RANGE_FROM_V:g}", "TOP": f"{RANGE_TOP_V:g}",
        "STEPS": " ".join(str(step) for step in range(1, RANGE_STEPS + 1))})
    text, cpu_ota = run_deck(ota)
    values = printed(text)
    ranges = range_points(text)
    phase2 = os.path.join(TEMPLATES, "phase2.inc")
    slew = render("slew.sp", folder, "slew.sp", {"HEADER": header, "NETLIST": netlist,
                                                  "PHASE2": phase2})
    text_slew, cpu_slew = run_deck(slew)
    values.update(printed(text_slew))
    result = {}
    for label, ota_name in (("ota1", "ota1"), ("ota2", "ota3")):
        result[label] = {}
        for mode in MODES:
            prefix = f"{ota_name}_{mode}_"
            spectrum = load_wrdata(os.path.join(folder, f"noise{ota_name[-1]}_{mode}.txt"))
            frequency = spectrum["frequency"]
            density = spectrum["inoise_spectrum"] ** 2
            white = density_at(frequency, density, WHITE_HZ)
            gain = need(values, prefix + "dc_gain")
            ugb = need(values, prefix + "loop_ugb_hz")
            drift = need(values, prefix + "drift_v")
            if not drift <= SETTLED_SHARE * abs(need(values, prefix + "step_v")):
                raise FiguresError(f"slew: {ota_name} {mode} still moves {drift * 1e3:.2f} mV in its "
                                   "last 5 ns")
            points = ranges.get((ota_name, mode), [])
            if len(points) != RANGE_STEPS:
                raise FiguresError(f"output range: {ota_name} {mode} has {len(points)} points, "
                                   f"{RANGE_STEPS} expected")
            result[label][mode] = {
                "dc_gain": gain,
                "loop_ugb_hz": ugb,
                "slew_v_per_s": need(values, prefix + "slew_v_per_s"),
                "out_max_v": out_max(points, gain),
                "noise_v2_per_hz": white,
                # ngspice has no periodic noise analysis: white density over the loop's noise
                # bandwidth (pi/2 times its crossover, one pole) is an estimate
                "noise_rms_v": math.sqrt(white * math.pi / 2 * ugb),
                "flicker_excess_v2": flicker_excess(frequency, density, white, mode),
            }
    ladder = need(values, "ladder_noise_v2_per_hz")
    check_resistor_noise(ladder, need(values, "ladder_thevenin_ohm"), float(os.environ["SIGNOFF_TEMP"]))
    return result, ladder, cpu_ota + cpu_slew


# CAPACITORS

def capacitor_figures(folder, header, netlist):
    deck = render("capacitors.sp", folder, "capacitors.sp", {"HEADER": header, "NETLIST": netlist})
    text, cpu = run_deck(deck)
    omega = 2 * math.pi * 1e6
    direct = None
    units = {}
    pairs = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "direct":
            direct = (number(parts[1]), number(parts[2]))
        elif len(parts) == 4 and parts[0] == "unit":
            units[int(parts[1])] = (number(parts[2]), number(parts[3]))
        elif len(parts) == 3 and parts[0] in ("c_int1", "c_int2", "c_s2"):
            pairs[parts[0]] = (number(parts[1]) / omega, number(parts[2]) / omega)
    if direct is None or sorted(units) != list(range(8)) or len(pairs) != 3:
        raise FiguresError("capacitors: missing lines in the deck's output")
    unit_cap = {"p": [(units[k][0] - direct[0]) / omega for k in range(8)],
                "n": [(units[k][1] - direct[1]) / omega for k in range(8)]}
    sides = {name: (a + b) / 2 for name, (a, b) in pairs.items()}
    summer = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "summer":
            summer[parts[1]] = number(parts[2]) / omega
    if sorted(summer) != sorted(["vplatex", "vplatev1", "vplatev2", "vplated0", "vplated1"]):
        raise FiguresError("capacitors: summer lines missing")
    return unit_cap, sides, summer, cpu


def quantizer_figures(folder, header, netlist, vdd):
    deck, tested = quantizer_deck(folder, header, netlist, vdd)
    _, cpu = run_deck(deck)
    rows = cycle_readings(load_wrdata(os.path.join(folder, "quantizer.txt")), len(tested),
                          tested, vdd)
    # cycle 0 settles, cycle 1 calibrates the slope, cycles 2 to 9 put comparator k on its tap,
    # cycles 10 to 17 put it near its trip
    trips = [trip_point(rows[2 + k], rows[10 + k]) for k in range(8)]
    slopes = []
    for k in range(8):
        first, second = rows[2 + k], rows[10 + k]
        if trips[k] is not None:
            slopes.append((second["response"] - first["response"])
                          / ((second["latch"] - second["gate"]) - (first["latch"] - first["gate"])))
    offsets = []
    bounded = 0
    for k in range(8):
        first, second = rows[2 + k], rows[10 + k]
        if trips[k] is None:
            offset = extrapolated_trip(second, slopes)
        else:
            offset, _ = trips[k]
        # The decision of the cycle near the trip bounds the fit: where they disagree, the trip
        # lies between the fit and that cycle's input, which is then taken.
        excess = second["latch"] - second["gate"]
        if second["decision"] != (excess > offset):
            if abs(excess - offset) > DECISION_SLACK_V:
                raise FiguresError(f"quantizer: comparator {k} decided against its fitted trip "
                                   f"point ({excess * 1e3:.3f} mV against {offset * 1e3:.3f} mV)")
            offset = excess
            bounded += 1
        offsets.append(offset)
    xs = np.array([r["x"] for r in rows[1:]])
    latches = np.array([r["latch"] for r in rows[1:]])
    gain = float(np.polyfit(xs, latches, 1)[0])
    return offsets, gain, bounded, cpu


def measure(folder, header, netlist):
    """Simulate the blocks at the corner and sample of header; return the model's figures."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    seed = os.environ.get("SIGNOFF_SEED", "")
    os.makedirs(folder, exist_ok=True)
    # ngspice reads .spiceinit from its working folder: the same settings as signoff's deck runs
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("\n".join(SPICEINIT) + "\n")
    otas, ladder, cpu_ota = ota_figures(folder, header, netlist)
    unit_cap, sides, summer, cpu_cap = capacitor_figures(folder, header, netlist)
    offsets, gain, bounded, cpu_quantizer = quantizer_figures(folder, header, netlist, vdd)
    c_x = summer["vplatex"]
    c_s = (sum(unit_cap["p"]) + sum(unit_cap["n"])) / 2
    kelvin = temp_c + 273.15
    figures = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": int(seed) if seed else None,
        "temp_c": temp_c,
        "vdd": vdd,
        "ota1": otas["ota1"],
        "ota2": otas["ota2"],
        "summer_gain": gain,
        "summer_weights": [1.0, summer["vplatev1"] / c_x, summer["vplatev2"] / c_x],
        # both dither bits high (or both low, negative) against none: the plates move from vcm
        # to the references, refp - refn differential; bit 1 carries two thirds of it, bit 0 one
        "dither_weight": (summer["vplated0"] + summer["vplated1"]) / c_x * (1.3 - 0.5),
        "comparator_offset_v": offsets,
        "threshold_error_v": [o / gain for o in offsets],
        "unit_cap_f": unit_cap,
        "c_int1_f": sides["c_int1"],
        "c_s2_f": sides["c_s2"],
        "c_int2_f": sides["c_int2"],
        # phase 1 samples kT/C_s on each side and phase 2's switches add about as much again:
        # differential variance 2 sides x 2 phases x kT/C_s, C_s the eight units of a side
        "ktc_rms_v": math.sqrt(4 * BOLTZMANN * kelvin / c_s),
        "ladder_noise_v2_per_hz": ladder,
    }
    check(figures)
    figures["cpu_s"] = {"ota": cpu_ota, "capacitors": cpu_cap, "quantizer": cpu_quantizer}
    loop_figures.add_integrator_gains(figures, folder, header, netlist)
    figures["offsets_bounded"] = bounded
    return figures


# PHYSICAL RANGES
# Wide on purpose: a wrong measurement (sign, unit, a missed edge) falls outside, while a design
# fault (a capacitor drawn small, a weak OTA) passes through to the model, whose rows catch it.
RANGES = {
    "dc_gain": (1, 1e7), "loop_ugb_hz": (1e3, 1e11), "slew_v_per_s": (1e3, 1e12),
    "out_max_v": (0.01, 3.6), "noise_v2_per_hz": (1e-21, 1e-11), "noise_rms_v": (1e-8, 1e-2),
    "flicker_excess_v2": (0, 1e-6),
    "summer_gain": (0.001, 1), "dither_weight": (0.0001, 0.4),
    "comparator_offset_v": (-0.5, 0.5), "threshold_error_v": (-2, 2),
    "unit_cap_f": (1e-15, 1e-11), "c_int1_f": (1e-15, 1e-10), "c_s2_f": (1e-15, 1e-10),
    "c_int2_f": (1e-15, 1e-10), "ktc_rms_v": (1e-7, 1e-2),
    "ladder_noise_v2_per_hz": (1e-22, 1e-12),
}


def check(figures):
    def within(name, value):
        low, high = RANGES[name]
        if not (math.isfinite(value) and low <= value <= high):
            raise FiguresError(f"{name} = {value:g} outside {low:g} to {high:g}")
    for ota in ("ota1", "ota2"):
        for mode in ("fast", "lowpower"):
            for name, value in figures[ota][mode].items():
                within(name, value)
    for name in ("summer_gain", "dither_weight", "c_int1_f", "c_s2_f", "c_int2_f", "ktc_rms_v",
                 "ladder_noise_v2_per_hz"):
        within(name, figures[name])
    for name in ("comparator_offset_v", "threshold_error_v"):
        for value in figures[name]:
            within(name, value)
    for side in ("p", "n"):
        for value in figures["unit_cap_f"][side]:
            within("unit_cap_f", value)
    for index in (1, 2):
        if not 0.01 <= figures["summer_weights"][index] <= 100:
            raise FiguresError(f"summer weight {index} = {figures['summer_weights'][index]:g}")


def scalars(figures, prefix=""):
    for key, value in figures.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            yield from scalars(value, name + "_")
        elif isinstance(value, list):
            for i, item in enumerate(value):
                if isinstance(item, (int, float)):
                    yield f"{name}{i}", item
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            yield name, value


def main():
    parser = argparse.ArgumentParser(
        description="block figures for the real-number model, at the run's corner and sample")
    parser.add_argument("--out", required=True, help="JSON file to write")
    args = parser.parse_args()
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                     "SIGNOFF_TEMP"):
            if not os.environ.get(name):
                raise FiguresError(f"{name} is not set: run as a signoff command bench")
        folder = os.path.join(os.environ["SIGNOFF_DIR"], "figures")
        figures = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (FiguresError, OSError, ValueError, KeyError) as error:
        print(f"block_figures: {error}", file=sys.stderr)
        return 1
    cpu = figures.pop("cpu_s")
    bounded = figures.pop("offsets_bounded")
    with open(args.out, "w") as out:
        json.dump(figures, out, indent=1)
    for name, value in scalars(figures):
        if name in ("seed", "temp_c", "vdd"):
            continue
        print(f"{name} = {value:.6g}")
    print(f"offsets_bounded = {bounded}")
    for part, seconds in cpu.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
# overdrive, so two cycles on either side of a trip replace a bisection of many. One transient
# from reset, stopped after each pass so that the control section can place the next.
# Warm-up: six cycles after reset, read by no comparator, since the ladder taps recover from
# reset with a time constant of about 45 ns. They move v1, v2 and the dither for the summer's fit
# and put comparator 0 twice near its tap for the placement slope.
# Rotation state 0: pass 1 puts comparator k on its gate difference, pass 2 at the trip estimated
# from pass 1, pushed across it. State 1 (the move is the largest, t7 to t0 for comparator 7):
# pass A at the trip of state 0, pass B at the trip estimated from pass A through the comparator's
# own slope, pushed across it.
# Reading cycles keep v1, v2 and the dither at zero: with v1 moved 0.1 V and x taking back its
# share, a comparator decided as if 4.5 mV (at the latch) away from its trip, since the summing
# node still follows its sources when the strobe's kickback arrives. The summer's fit reads the
# latch input before the strobe.
# A comparator whose cycles decide alike in a state gets further cycles at the end, at most two
# rounds. The script then takes each trip only from two cycles that decide apart.
# The first cut interpolated pairs 8.6 mV either side of each tap: the latch's response bends
# enough over that span to leave 0.5 mV of error, against 0.05 mV from a point within 2 mV of
# the trip.
# SIMULATOR SETTINGS
# The lines that signoff writes into the .spiceinit of its own deck runs, then the [spice] init
# lines of the configuration, so that these decks run as the deck benches do.
SIGNOFF_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def spice_init():
    import tomllib
    configuration = tomllib.loads(open(os.path.join(ROOT, "signoff", "shimra.toml")).read())
    return SIGNOFF_INIT + list(configuration["spice"]["init"])


SPICEINIT = spice_init()

CLAMP_V = 0.025
NOMINAL_GAIN = 0.127
WARM_UP = 6
STATES = (0, 1)
# warm-up cycles: x, v1, v2, dither. The first four move v1, v2 and the dither for the summer's
# fit, the last two put comparator 0 about 5 mV below and 2 mV above its tap, x alone, for the
# placement's gain and slope.
WARM_UP_CYCLES = [(-0.7, 0.0, 0.0, 0), (0.4, 0.1, 0.0, 1), (0.1, -0.1, 0.2, 0), (0.2, 0.0, -0.2, 1),
                  (-0.7 - 0.005 / NOMINAL_GAIN, 0.0, 0.0, 0), (-0.7 + 0.002 / NOMINAL_GAIN, 0.0, 0.0, 0)]
PUSH_V = 0.3e-3
PUSH_FRACTION = 0.3
EXTRA_ROUNDS = 2
STATIC_CYCLES = WARM_UP + 4 * 8
MAX_CYCLES = STATIC_CYCLES + EXTRA_ROUNDS * 17
# Placement reads each latch at the time comparator 0's larger warm-up response reaches PLACE_V;
# the final fit takes the latest read time at which both of a comparator's responses are within
# LINEAR_V, from READ_NS.
PLACE_V = 0.1
LINEAR_V = 0.1
READ_NS = np.arange(0.2, 4.0, 0.01)
CYCLE_NS = 50.0
DECISION_NS = 3.0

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

def quantizer_saves():
    names = ["v(sump)", "v(sumn)", "v(strobe)", "v(x)", "v(v1)", "v(v2)", "v(ditherhi0)",
             "v(ditherlo0)"] + [f"v(rotation{r})" for r in STATES]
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


def ideal_threshold(j):
    return (2 * j - 7) * 0.1


def static_schedule():
    """Comparator, state, x, v1, v2 and dither of the cycles placed before the run.

    x of the reading cycles is a placeholder that the control section replaces."""
    rows = [(0, 0, x, v1, v2, dither) for x, v1, v2, dither in WARM_UP_CYCLES]
    for k in range(8):
        rows.append((k, 0, ideal_threshold(k), 0.0, 0.0, 0))
    for k in range(8):
        rows.append((k, 0, ideal_threshold(k), 0.0, 0.0, 0))
    for k in range(8):
        rows.append((k, 1, ideal_threshold((k + 1) % 8), 0.0, 0.0, 0))
    for k in range(8):
        rows.append((k, 1, ideal_threshold((k + 1) % 8), 0.0, 0.0, 0))
    return rows


def smaller(a, b):
    return f"(({a}) + ({b}) - abs(({a}) - ({b}))) / 2"


def larger(a, b):
    return f"(({a}) + ({b}) + abs(({a}) - ({b}))) / 2"


def clamped(name, centre):
    """Control lines that hold name within CLAMP_V of centre."""
    return [f"let offset = {name} - {centre}",
            "let offset = " + smaller("offset", "clamp"),
            "let offset = " + larger("offset", "-clamp"),
            f"let {name} = {centre} + offset"]


def control_sources(saves):
    """Rebuild every driven PWL from the schedule vectors for cycles 0 to count - 1.

    Each value holds for cycle m from 50m + 1 to 50(m + 1) ns, 1 ns edges. The rotation lines
    move 4 ns after the strobe rises, as the logic moves them, so the state of cycle m is loaded
    at 29 + 50(m - 1) ns; they run to cycle count, whose state the schedule already holds."""
    lines = ["* SOURCES", "let points = 4 * count - 2"]
    names = ("x", "v1", "v2", "high", "low")
    for name in names:
        lines.append(f"let source_{name} = vector(points) * 0")
    lines += ["let source_x[1] = cycle_x[0]", "let source_v1[1] = cycle_v1[0]",
              "let source_v2[1] = cycle_v2[0]",
              "let source_high[1] = supply * (cycle_dither[0] gt 0)",
              "let source_low[1] = supply * (cycle_dither[0] lt 0)",
              "let m = 0", "while m lt count - 1", "  let at = 50n * (m + 1)"]
    values = {"x": "cycle_x[{i}]", "v1": "cycle_v1[{i}]", "v2": "cycle_v2[{i}]",
              "high": "supply * (cycle_dither[{i}] gt 0)", "low": "supply * (cycle_dither[{i}] lt 0)"}
    for name in names:
        lines += [f"  let source_{name}[4 * m + 2] = at",
                  f"  let source_{name}[4 * m + 3] = " + values[name].format(i="m"),
                  f"  let source_{name}[4 * m + 4] = at + 1n",
                  f"  let source_{name}[4 * m + 5] = " + values[name].format(i="m + 1")]
    lines += ["  let m = m + 1", "end", "let points = 4 * count + 2"]
    for r in STATES:
        lines += [f"let line{r} = vector(points) * 0", f"let line{r}[1] = supply * (cycle_state[0] eq {r})"]
    lines += ["let m = 1", "while m le count", "  let at = 29n + 50n * (m - 1)"]
    for r in STATES:
        lines += [f"  let line{r}[4 * m - 2] = at",
                  f"  let line{r}[4 * m - 1] = supply * (cycle_state[m - 1] eq {r})",
                  f"  let line{r}[4 * m] = at + 0.2n",
                  f"  let line{r}[4 * m + 1] = supply * (cycle_state[m] eq {r})"]
    lines += ["  let m = m + 1", "end",
              "alter @vx[pwl] = [ $&source_x ]",
              "alter @vv1[pwl] = [ $&source_v1 ]",
              "alter @vv2[pwl] = [ $&source_v2 ]",
              "alter @vditherhi0[pwl] = [ $&source_high ]",
              "alter @vditherhi1[pwl] = [ $&source_high ]",
              "alter @vditherlo0[pwl] = [ $&source_low ]",
              "alter @vditherlo1[pwl] = [ $&source_low ]"]
    lines += [f"alter @vrotation{r}[pwl] = [ $&line{r} ]" for r in STATES]
    # delete all clears the save list too, which the first transient would then ignore
    lines += ["let stop_at = 50n * (count - 1) + 30n", "delete all", "save " + " ".join(saves),
              "stop when time > $&stop_at"]
    return lines


def control_measure(vdd):
    """Read cycles measured to count - 1: latch input, gate difference, response at the
    placement's read time and decision of the comparator under test."""
    half = f"{vdd / 2:g}"
    lines = ["* READINGS", "let latchdiff = v(sump) - v(sumn)"]
    for k in range(8):
        lines += [f"let gatediff{k} = v(xcomparator{k}.refgatep) - v(xcomparator{k}.refgaten)",
                  f"let latched{k} = v(xcomparator{k}.latchb) - v(xcomparator{k}.latcha)"]
    lines += ["let m = measured", "while m lt count",
              "  let rise = m + 1",
              f"  meas tran edge when v(strobe)={half} rise=$&rise",
              "  let before = edge - 0.1n",
              "  let read_at = edge + wait",
              f"  let decide = edge + {DECISION_NS:g}n",
              "  meas tran latch find latchdiff at=$&before",
              "  foreach line 0 1 2 3 4 5 6 7",
              "    if cycle_comparator[m] eq $line",
              "      meas tran gate find gatediff$line at=$&before",
              "      meas tran response find latched$line at=$&read_at",
              "      meas tran level find v(out$line) at=$&decide",
              "    end",
              "  end",
              "  let cycle_latch[m] = latch",
              "  let cycle_gate[m] = gate",
              "  let cycle_excess[m] = latch - gate",
              "  let cycle_response[m] = response",
              f"  let cycle_decision[m] = level gt {half}",
              "  let m = m + 1", "end", "let measured = count"]
    return lines


def control_gates(target, cycle, vdd):
    """Gate difference of every comparator before the strobe of a cycle."""
    lines = [f"meas tran edge when v(strobe)={vdd / 2:g} rise={cycle + 1}",
             "let before = edge - 0.1n"]
    for k in range(8):
        lines += [f"meas tran gate find gatediff{k} at=$&before", f"let {target}[{k}] = gate"]
    return lines


def quantizer_control(vdd, saves):
    """Control section: one transient from reset, stopped after each pass to place the next."""
    schedule = static_schedule()
    padding = MAX_CYCLES - len(schedule)
    columns = list(zip(*schedule))
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9", "save " + " ".join(saves), "",
             "* SCHEDULE",
             f"let supply = {vdd:g}", f"let half = {vdd / 2:g}",
             f"let clamp = {CLAMP_V:g}", f"let push = {PUSH_V:g}", f"let fraction = {PUSH_FRACTION:g}"]
    for name, column, last in (("comparator", columns[0], 0), ("state", columns[1], STATES[-1]),
                               ("x", columns[2], 0), ("v1", columns[3], 0), ("v2", columns[4], 0),
                               ("dither", columns[5], 0)):
        # parentheses keep compose from reading "0.2 -0.7" as one difference
        values = [f"({value:.6g})" for value in column] + [f"({last:g})"] * padding
        lines.append(f"compose cycle_{name} values " + " ".join(values))
    for name in ("latch", "gate", "excess", "response", "decision"):
        lines.append(f"let cycle_{name} = vector({MAX_CYCLES}) * 0")
    lines += ["let gate0 = vector(8) * 0", "let gate1 = vector(8) * 0",
              "let trip0 = vector(8) * 0", "let slope0 = vector(8) * 0",
              f"let count = {WARM_UP}", "let measured = 0", "let wait = 1n", ""]
    lines += control_sources(saves)
    lines += [f"tran 50n {CYCLE_NS * MAX_CYCLES + 5:g}n", ""]

    # warm-up: placement gain and weights, read time and slope from comparator 0
    lines += ["* WARM-UP", "let latched0 = v(xcomparator0.latchb) - v(xcomparator0.latcha)",
              "let magnitude = abs(latched0)",
              f"meas tran edge4 when v(strobe)={vdd / 2:g} rise={WARM_UP - 1}",
              f"meas tran edge5 when v(strobe)={vdd / 2:g} rise={WARM_UP}",
              f"meas tran cross4 when magnitude={PLACE_V:g} rise=1 from=$&edge4",
              f"meas tran cross5 when magnitude={PLACE_V:g} rise=1 from=$&edge5",
              "let wait4 = cross4 - edge4", "let wait5 = cross5 - edge5",
              "let wait = (wait4 + wait5 - abs(wait4 - wait5)) / 2"]
    lines += control_measure(vdd)
    lines += ["let gain = (cycle_latch[5] - cycle_latch[4]) / (cycle_x[5] - cycle_x[4])",
              "let intercept = cycle_latch[5] - gain * cycle_x[5]",
              "let slope = abs((cycle_response[5] - cycle_response[4]) / (cycle_excess[5] - cycle_excess[4]))",
              "echo \"warm-up gain $&gain intercept $&intercept slope $&slope wait $&wait\""]
    lines += control_gates("gate0", WARM_UP - 1, vdd)
    lines += ["* PASS 1: EACH COMPARATOR ON ITS GATE DIFFERENCE"]
    for k in range(8):
        lines.append(f"let cycle_x[{WARM_UP + k}] = (gate0[{k}] - intercept) / gain")
    lines += [f"let count = {WARM_UP + 8}"] + control_sources(saves) + ["resume", ""]

    # pass 2 across the trip estimated from pass 1
    lines += control_measure(vdd) + ["* PASS 2: ACROSS THE ESTIMATED TRIP"]
    for k in range(8):
        m = WARM_UP + k
        lines += [f"let estimate = cycle_excess[{m}] - cycle_response[{m}] / slope",
                  *clamped("estimate", f"cycle_excess[{m}]"),
                  f"let target = estimate + (1 - 2 * cycle_decision[{m}]) * (push + fraction * abs(cycle_excess[{m}] - estimate))",
                  f"let cycle_x[{m + 8}] = cycle_x[{m}] + (target - cycle_excess[{m}]) / gain",
                  f"echo \"place {m + 8} comparator {k} target $&target\""]
    lines += [f"let count = {WARM_UP + 16}"] + control_sources(saves) + ["resume", ""]

    # state 1 pass A at the trip of state 0, on the gate that comparator k + 1 had there
    lines += control_measure(vdd) + ["* TRIPS OF STATE 0"]
    for k in range(8):
        first, second = WARM_UP + k, WARM_UP + 8 + k
        lines += [f"let slope0[{k}] = (cycle_response[{second}] - cycle_response[{first}]) / (cycle_excess[{second}] - cycle_excess[{first}] + 1e-9)",
                  f"if slope0[{k}] le 0", f"  let slope0[{k}] = slope", "end",
                  f"let estimate = cycle_excess[{second}] - cycle_response[{second}] / slope0[{k}]",
                  *clamped("estimate", f"cycle_excess[{second}]"),
                  f"let trip0[{k}] = estimate",
                  f"let gate0[{k}] = cycle_gate[{second}]"]
    lines += ["* PASS A: STATE 1"]
    for k in range(8):
        m = WARM_UP + 16 + k
        reference = WARM_UP + 8 + (k + 1) % 8
        lines += [f"let target = trip0[{k}]",
                  f"let cycle_x[{m}] = cycle_x[{reference}] + (gate0[{(k + 1) % 8}] + target - cycle_latch[{reference}]) / gain",
                  f"echo \"place {m} comparator {k} target $&target\""]
    lines += [f"let count = {WARM_UP + 24}"] + control_sources(saves) + ["resume", ""]

    # state 1 pass B across the trip estimated from pass A through the comparator's own slope
    lines += control_measure(vdd) + control_gates("gate1", WARM_UP + 23, vdd)
    lines += ["* PASS B: ACROSS THE ESTIMATED TRIP"]
    for k in range(8):
        m = WARM_UP + 16 + k
        lines += [f"let estimate = cycle_excess[{m}] - cycle_response[{m}] / slope0[{k}]",
                  *clamped("estimate", f"cycle_excess[{m}]"),
                  f"let target = estimate + (1 - 2 * cycle_decision[{m}]) * (push + fraction * abs(cycle_excess[{m}] - estimate))",
                  f"let cycle_x[{m + 8}] = cycle_x[{m}] + (gate1[{k}] + target - cycle_latch[{m}]) / gain",
                  f"echo \"place {m + 8} comparator {k} target $&target\""]
    lines += [f"let count = {STATIC_CYCLES}"] + control_sources(saves) + ["resume", ""]

    # further cycles wherever a comparator's cycles in a state decided alike
    lines += ["* BRACKETS", "let extra_round = 0", "let open = 1",
              "while open gt 0.5"] + ["  " + line for line in control_measure(vdd)] + [
        "  let seen_low = vector(16) * 0", "  let seen_high = vector(16) * 0",
        "  let below = 0 * vector(16) - 1", "  let above = 0 * vector(16) + 1",
        "  let last = 0 * vector(16) - 1", "  let previous = 0 * vector(16) - 1",
        f"  let m = {WARM_UP}", "  while m lt count",
        "    let reading = 8 * cycle_state[m] + cycle_comparator[m]",
        "    if cycle_decision[m]",
        "      let seen_high[reading] = 1",
        "      let above[reading] = " + smaller("above[reading]", "cycle_excess[m]"),
        "    else",
        "      let seen_low[reading] = 1",
        "      let below[reading] = " + larger("below[reading]", "cycle_excess[m]"),
        "    end",
        "    let previous[reading] = last[reading]",
        "    let last[reading] = m",
        "    let m = m + 1", "  end",
        "  let open = 16 - 16 * mean(seen_low * seen_high)",
        f"  if open gt 0.5 and extra_round lt {EXTRA_ROUNDS}",
        "    let present = cycle_state[count - 1]",
        "    let added = 0",
        "    let pass = 0",
        "    while pass lt 2",
        "      let reading = 0",
        "      while reading lt 16",
        "        let held = floor(reading / 8)",
        "        let k = reading - 8 * held",
        "        let wanted = (pass eq 0) * (held eq present) + (pass eq 1) * (held ne present)",
        "        if wanted * (1 - seen_low[reading] * seen_high[reading]) gt 0",
        "          if pass eq 1 and added eq 0",
        "            let cycle_comparator[count] = cycle_comparator[count - 1]",
        "            let cycle_state[count] = present",
        "            let cycle_x[count] = cycle_x[count - 1]",
        "            let count = count + 1",
        "            let added = 1",
        "          end",
        "          let one = last[reading]",
        "          let two = previous[reading]",
        "          let own = slope0[k]",
        "          let secant = (cycle_response[one] - cycle_response[two]) / (cycle_excess[one] - cycle_excess[two] + 1e-9)",
        "          if secant gt 0",
        "            let own = secant",
        "          end",
        "          let estimate = cycle_excess[one] - cycle_response[one] / own",
    ] + ["          " + line for line in clamped("estimate", "cycle_excess[one]")] + [
        "          let stride = (push + fraction * abs(cycle_excess[one] - estimate)) * 2 ^ (extra_round + 1)",
        "          if seen_high[reading]",
        "            let target = " + smaller("estimate", "above[reading]") + " - stride",
        "          else",
        "            let target = " + larger("estimate", "below[reading]") + " + stride",
        "          end",
        "          let cycle_comparator[count] = k",
        "          let cycle_state[count] = held",
        "          let cycle_x[count] = cycle_x[one] + (target - cycle_excess[one]) / gain",
        "          echo \"place $&count comparator $&k state $&held target $&target\"",
        "          let count = count + 1",
        "          let added = 1",
        "        end",
        "        let reading = reading + 1",
        "      end",
        "      let pass = pass + 1",
        "    end",
        "    let cycle_state[count] = cycle_state[count - 1]",
    ] + ["    " + line for line in control_sources(saves)] + [
        "    let extra_round = extra_round + 1",
        "    resume",
        "  else",
        "    let open = 0",
        "  end",
        "end", "",
        "* SCHEDULE AS RUN",
        "let m = 0", "while m lt count",
        "  let k = cycle_comparator[m]", "  let held = cycle_state[m]",
        "  echo \"cycle $&m $&k $&held\"",
        "  let m = m + 1", "end",
        "wrdata quantizer.txt " + " ".join(saves), ".endc"]
    return "\n".join(lines)


def quantizer_deck(folder, header, netlist, vdd):
    control = quantizer_control(vdd, quantizer_saves())
    return render("quantizer.sp", folder, "quantizer.sp", {
        "HEADER": header, "NETLIST": netlist, "CONTROL": control})


def run_schedule(text):
    """Comparator and rotation state of each cycle, from the control section's output."""
    schedule = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "cycle":
            try:
                m, k, state = (int(round(float(part))) for part in parts[1:])
            except ValueError:
                raise FiguresError(f"quantizer: unreadable line '{line.strip()}'")
            schedule[m] = (k, state)
    if not schedule or sorted(schedule) != list(range(len(schedule))):
        raise FiguresError("quantizer: the run's schedule is missing or has gaps")
    if len(schedule) < STATIC_CYCLES:
        raise FiguresError(f"quantizer: only {len(schedule)} cycles run")
    return [schedule[m] for m in range(len(schedule))]


def cycle_readings(data, schedule, vdd):
    """Inputs, latch input, gate differences, responses over READ_NS and decision of each cycle."""
    time_s = data["time"]
    strobe = data["v(strobe)"]
    latch = data["v(sump)"] - data["v(sumn)"]
    rows = []
    for m, (k, state) in enumerate(schedule):
        window = np.where((time_s > (25.0 + CYCLE_NS * m - 10.0) * 1e-9) & (strobe > vdd / 2))[0]
        if len(window) == 0 or window[0] == 0:
            raise FiguresError(f"quantizer: no strobe in cycle {m}")
        i = window[0]
        edge = np.interp(vdd / 2, [strobe[i - 1], strobe[i]], [time_s[i - 1], time_s[i]])
        if edge > (25.0 + CYCLE_NS * m + 5.0) * 1e-9:
            raise FiguresError(f"quantizer: strobe of cycle {m} missing")
        before = edge - 0.1e-9
        if time_s[-1] < edge + DECISION_NS * 1e-9:
            raise FiguresError(f"quantizer: cycle {m} ends before its decision")

        def at(name, moment=before):
            return float(np.interp(moment, time_s, data[name]))

        gates = [at(f"v(xcomparator{c}.refgatep)") - at(f"v(xcomparator{c}.refgaten)") for c in range(8)]
        response = data[f"v(xcomparator{k}.latchb)"] - data[f"v(xcomparator{k}.latcha)"]
        rows.append({
            "cycle": m,
            "comparator": k,
            "state": state,
            "x": at("v(x)"),
            "v1": at("v(v1)"),
            "v2": at("v(v2)"),
            "dither": (at("v(ditherhi0)") - at("v(ditherlo0)")) / vdd,
            "latch": float(np.interp(before, time_s, latch)),
            "gate": gates[k],
            "gates": gates,
            "response": np.interp(edge + READ_NS * 1e-9, time_s, response),
            "decision": at(f"v(out{k})", edge + DECISION_NS * 1e-9) > vdd / 2,
        })
    return rows


def trip_point(first, second):
    """Latch-referred trip of one comparator from two cycles that decide apart.

    The secant of the two responses is read at the latest time at which both are within
    LINEAR_V. A root outside the bracket of the two inputs is taken at the bracket's nearer end,
    and one more than twice the bracket's span outside it fails: the responses then contradict
    the decisions."""
    for row in (first, second):
        if not all(name in row for name in ("latch", "gate", "response", "decision")):
            raise FiguresError("quantizer: cycle record incomplete")
    if first["decision"] == second["decision"]:
        raise FiguresError("quantizer: the two cycles decide alike, so they do not bracket the trip")
    low, high = (first, second) if not first["decision"] else (second, first)
    below = low["latch"] - low["gate"]
    above = high["latch"] - high["gate"]
    if not above > below:
        raise FiguresError(f"quantizer: decisions against the inputs ({below * 1e3:.3f} mV decided "
                           f"low, {above * 1e3:.3f} mV high)")
    ok = (np.abs(low["response"]) <= LINEAR_V) & (np.abs(high["response"]) <= LINEAR_V)
    if not ok.any():
        raise FiguresError("quantizer: no read time with both responses in range")
    j = np.where(ok)[0][-1]
    r_low, r_high = low["response"][j], high["response"][j]
    if not r_high > r_low:
        raise FiguresError("quantizer: latch response not rising with the input")
    span = above - below
    trip = below - r_low * span / (r_high - r_low)
    outside = max(below - trip, trip - above, 0.0)
    if outside > 2 * span:
        raise FiguresError(f"quantizer: secant extrapolated {outside * 1e3:.3f} mV beyond a "
                           f"{span * 1e3:.3f} mV bracket")
    bounded = bool(outside > 0)
    return min(max(trip, below), above), READ_NS[j], bounded


def threshold_position(low, high, trip, gate):
    """x at the trip, from the bracket's own inputs, at the comparator's settled gate difference.

    The summer is not quite linear at the slow corners (at ss_cold its latch input at x = -0.7 V
    sits 1.4 mV off the line through x = -0.3 V), so x is taken between the two cycles rather
    than through the fitted gain."""
    below = low["latch"] - low["gate"]
    above = high["latch"] - high["gate"]
    if not abs(high["x"] - low["x"]) > 1e-7:
        raise FiguresError("quantizer: the bracket's two cycles share one input")
    x = low["x"] + (high["x"] - low["x"]) * (trip - below) / (above - below)
    slope = (high["latch"] - low["latch"]) / (high["x"] - low["x"])
    return x + (gate - (low["gate"] + high["gate"]) / 2) / slope


def bracket(rows):
    """The two cycles of one comparator in one state that decide apart with the least span."""
    lows = [row for row in rows if not row["decision"]]
    highs = [row for row in rows if row["decision"]]
    if not lows or not highs:
        raise FiguresError("quantizer: every cycle decides alike, so none bracket the trip")
    low = max(lows, key=lambda row: row["latch"] - row["gate"])
    high = min(highs, key=lambda row: row["latch"] - row["gate"])
    return low, high


def summer_fit(rows):
    """Least squares latch = gain (x + a1 v1 + a2 v2 + d dither) + intercept over the cycles."""
    design = np.array([[row["x"], row["v1"], row["v2"], row["dither"], 1.0] for row in rows])
    latch = np.array([row["latch"] for row in rows])
    for column, name in ((1, "v1"), (2, "v2"), (3, "dither")):
        if np.count_nonzero(np.abs(design[:, column]) > 1e-6) < 2:
            raise FiguresError(f"quantizer: {name} moved in fewer than two cycles")
    coefficients, _, rank, _ = np.linalg.lstsq(design, latch, rcond=None)
    if rank < 5:
        raise FiguresError("quantizer: summer fit is singular")
    gain = float(coefficients[0])
    if not gain > 0:
        raise FiguresError(f"quantizer: summer gain {gain:g}")
    residual = latch - design @ coefficients
    return {"gain": gain, "weights": [1.0, float(coefficients[1] / gain), float(coefficients[2] / gain)],
            "dither": float(coefficients[3] / gain), "intercept": float(coefficients[4]),
            "residual_v": float(np.sqrt(np.mean(residual ** 2)))}


def split_thresholds(positions):
    """Comparator and threshold parts of x-referred trips, positions[(state, k)].

    Comparator k in state r holds threshold (k + r) mod 8, so the readings of two states link all
    sixteen unknowns in one loop and leave only a common shift open. That shift goes to the
    thresholds: the comparator parts have zero mean. The threshold parts then split into the tap
    scale, the least-squares slope over the nominal thresholds, and the error left on each."""
    equations = []
    values = []
    for (state, k), value in positions.items():
        row = np.zeros(16)
        row[(k + state) % 8] = 1.0
        row[8 + k] = 1.0
        equations.append(row)
        values.append(value)
    held = {(k + state) % 8 for state, k in positions}
    comparators = {k for _, k in positions}
    if held != set(range(8)) or comparators != set(range(8)):
        raise FiguresError("quantizer: readings do not cover every threshold and comparator")
    equations.append(np.concatenate([np.zeros(8), np.ones(8)]))
    values.append(0.0)
    equations = np.array(equations)
    solution, _, rank, _ = np.linalg.lstsq(equations, np.array(values), rcond=None)
    if rank < 16:
        raise FiguresError("quantizer: readings leave thresholds and comparators apart undetermined")
    closure = equations[:-1] @ solution - np.array(values[:-1])
    thresholds = solution[:8]
    comparator = solution[8:]
    nominal = np.array([ideal_threshold(j) for j in range(8)])
    scale = float(thresholds @ nominal / (nominal @ nominal))
    return {"comparator_error_v": [float(v) for v in comparator],
            "threshold_error_v": [float(v) for v in thresholds - scale * nominal],
            "tap_scale": scale, "closure_v": float(np.max(np.abs(closure)))}


def rotation_residual(before, moved, settled):
    """Fraction of each gate difference's move left at the first strobe after it.

    before, moved and settled hold every comparator's gate difference in the last cycle of the
    old state, at the first strobe of the new one, and settled in the new one; the largest move
    weighs most."""
    before, moved, settled = (np.asarray(v, dtype=float) for v in (before, moved, settled))
    travel = before - settled
    if not np.any(np.abs(travel) > 1e-3):
        raise FiguresError("quantizer: no gate moved with the rotation")
    return float(np.sum((moved - settled) * travel) / np.sum(travel ** 2))


def settled_gates(rows, state):
    """Median gate differences of the cycles of one state two or more cycles after a move."""
    chosen = [rows[m]["gates"] for m in range(WARM_UP, len(rows))
              if rows[m]["state"] == state and rows[m - 1]["state"] == state
              and rows[m - 2]["state"] == state]
    if len(chosen) < 4:
        raise FiguresError(f"quantizer: too few settled cycles in rotation state {state}")
    return np.median(np.array(chosen), axis=0)


def quantizer_figures(folder, header, netlist, vdd):
    deck = quantizer_deck(folder, header, netlist, vdd)
    text, cpu = run_deck(deck)
    schedule = run_schedule(text)
    rows = cycle_readings(load_wrdata(os.path.join(folder, "quantizer.txt")), schedule, vdd)
    summer = summer_fit(rows[1:])
    positions = {}
    trips = {}
    bounded = 0
    for state in STATES:
        gates = settled_gates(rows, state)
        for k in range(8):
            cycles = [row for row in rows[WARM_UP:] if row["state"] == state and row["comparator"] == k]
            try:
                low, high = bracket(cycles)
                trip, _, edge = trip_point(low, high)
            except FiguresError as error:
                raise FiguresError(f"{error} (comparator {k}, rotation state {state})")
            bounded += edge
            trips[(state, k)] = trip
            positions[(state, k)] = threshold_position(low, high, trip, gates[k])
    parts = split_thresholds(positions)
    move = next(m for m in range(WARM_UP + 1, len(rows)) if rows[m]["state"] != rows[m - 1]["state"])
    residual = rotation_residual(rows[move - 1]["gates"], rows[move]["gates"],
                                 settled_gates(rows, rows[move]["state"]))
    return {"summer": summer, "parts": parts, "trips": trips, "residual": residual,
            "bounded": bounded, "cycles": len(rows), "cpu": cpu}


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
    unit_cap, sides, _, cpu_cap = capacitor_figures(folder, header, netlist)
    quantizer = quantizer_figures(folder, header, netlist, vdd)
    fit = quantizer["summer"]
    parts = quantizer["parts"]
    c_s = (sum(unit_cap["p"]) + sum(unit_cap["n"])) / 2
    kelvin = temp_c + 273.15
    figures = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": int(seed) if seed else None,
        "temp_c": temp_c,
        "vdd": vdd,
        "ota1": otas["ota1"],
        "ota2": otas["ota2"],
        "summer_gain": fit["gain"],
        "summer_weights": fit["weights"],
        # both dither bits high (or both low, negative) against none
        "dither_weight": fit["dither"],
        "comparator_offset_v": [error * fit["gain"] for error in parts["comparator_error_v"]],
        "comparator_error_v": parts["comparator_error_v"],
        "threshold_error_v": parts["threshold_error_v"],
        "tap_scale": parts["tap_scale"],
        "rotation_residual": quantizer["residual"],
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
    figures["cpu_s"] = {"ota": cpu_ota, "capacitors": cpu_cap, "quantizer": quantizer["cpu"]}
    loop_figures.add_integrator_gains(figures, folder, header, netlist)
    figures["offsets_bounded"] = int(quantizer["bounded"])
    # largest misfit of the sixteen trips to comparator plus threshold parts: a comparator whose
    # trip also scales with the gate difference it holds shows here
    figures["split_misfit_v"] = parts["closure_v"]
    return figures


# PHYSICAL RANGES
# Wide on purpose: a wrong measurement (sign, unit, a missed edge) falls outside, while a design
# fault (a capacitor drawn small, a weak OTA) passes through to the model, whose rows catch it.
RANGES = {
    "dc_gain": (1, 1e7), "loop_ugb_hz": (1e3, 1e11), "slew_v_per_s": (1e3, 1e12),
    "out_max_v": (0.01, 3.6), "noise_v2_per_hz": (1e-21, 1e-11), "noise_rms_v": (1e-8, 1e-2),
    "flicker_excess_v2": (0, 1e-6),
    "summer_gain": (0.001, 1), "dither_weight": (0.0001, 0.4),
    "comparator_offset_v": (-0.5, 0.5), "comparator_error_v": (-2, 2), "threshold_error_v": (-2, 2),
    "tap_scale": (0.5, 2), "rotation_residual": (-0.2, 1),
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
                 "ladder_noise_v2_per_hz", "tap_scale", "rotation_residual"):
        within(name, figures[name])
    for name in ("comparator_offset_v", "comparator_error_v", "threshold_error_v"):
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
    misfit = figures.pop("split_misfit_v")
    with open(args.out, "w") as out:
        json.dump(figures, out, indent=1)
    for name, value in scalars(figures):
        if name in ("seed", "temp_c", "vdd"):
            continue
        print(f"{name} = {value:.6g}")
    print(f"offsets_bounded = {bounded}")
    print(f"split_misfit_v = {misfit:.6g}")
    for part, seconds in cpu.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

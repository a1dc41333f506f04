#!/usr/bin/env python3
"""Area of the modulator: the drawn DAC array from its GDS, the other blocks estimated from their
devices.

usage: area.py GDS

Each block's estimate is the sum of its devices' drawn areas with their diffusion, contact and
spacing margins, times ROUTING for wiring inside the block. It is an estimate, not a layout.
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROUTING = 2.0
TOP = "shimra"
DRAWN = "dac_array"


class AreaError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parameters(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def evaluate(expression, scope):
    expression = expression.strip("{}'")
    try:
        return float(eval(expression, {"__builtins__": {}, "max": max, "min": min}, scope))
    except Exception as error:
        raise AreaError(f"cannot evaluate {expression!r}: {error}") from error


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        # subcircuits may nest, as the gates inside phase_gen do
        stack = []
        for line in logical_lines(path.read_text()):
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                stack.append({"defaults": parameters(tokens[2:]), "lines": []})
                subcircuits[tokens[1]] = stack[-1]
            elif keyword == ".ends":
                stack.pop()
            elif stack and keyword.startswith("x"):
                stack[-1]["lines"].append(tokens)
    return subcircuits


def device_area(model, values):
    """Drawn area of one device in um^2, with its margins."""
    count = values.get("m", 1.0)
    width = values.get("w", 0.0)
    length = values.get("l", 0.0)
    if "cap_mim" in model:
        return count * (width + 0.5) * (length + 0.5)
    if "res_" in model:
        return count * (width + 0.5) * (length + 2.0)
    if "fet" in model:
        return count * (width + 0.6) * (length + 0.8)
    raise AreaError(f"no area rule for {model}")


def block_area(name, subcircuits, scope=None, devices=None):
    """Device area of a subcircuit and everything under it."""
    subcircuit = subcircuits[name]
    scope = dict(scope or {})
    for key, value in subcircuit["defaults"].items():
        scope.setdefault(key, evaluate(value, scope))
    total = 0.0
    for tokens in subcircuit["lines"]:
        names = [token for token in tokens[1:] if "=" not in token]
        model = names[-1]
        given = {key: evaluate(value, scope) for key, value in parameters(tokens[1:]).items()}
        if model.startswith("sky130_fd_pr__"):
            total += device_area(model, given)
        elif model in subcircuits:
            inner = dict(given)
            total += block_area(model, subcircuits, inner, devices) * given.get("m", 1.0)
        else:
            raise AreaError(f"{name}: unknown subcircuit or device {model}")
    return total


def gds_area(path):
    import gdstk
    library = gdstk.read_gds(str(path))
    tops = [cell for cell in library.top_level() if cell.name == DRAWN]
    if len(tops) != 1:
        raise AreaError(f"{path}: no top cell {DRAWN}")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return (x1 - x0) * (y1 - y0), x1 - x0, y1 - y0


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.strip())
    subcircuits = read_subcircuits(sorted((ROOT / "spice").glob("*.spice")))
    top = subcircuits[TOP]
    drawn, width, height = gds_area(Path(sys.argv[1]))
    rows = [(DRAWN, drawn, f"drawn, {width:.1f} x {height:.1f} um")]
    counts = {}
    for tokens in top["lines"]:
        names = [token for token in tokens[1:] if "=" not in token]
        model = names[-1]
        if model == DRAWN or model not in subcircuits:
            continue
        given = {key: evaluate(value, {}) for key, value in parameters(tokens[1:]).items()}
        area = ROUTING * block_area(model, subcircuits, given)
        counts.setdefault(model, [0, 0.0])
        counts[model][0] += 1
        counts[model][1] += area
    for model, (count, area) in sorted(counts.items()):
        if area == 0:
            rows.append((model, 0.0, "no kit devices (XSPICE in the benches): the flow's die area counts"))
            continue
        rows.append((model, area, f"estimate, {count} instance{'s' if count > 1 else ''}"))
    total = sum(area for _, area, _ in rows)
    rows.append(("total", total, "drawn array plus estimates, without the logic"))
    print(f"{'block':<12} {'area_um2':>10}  note")
    for name, area, note in rows:
        print(f"{name:<12} {area:>10.0f}  {note}")
    print(f"total_mm2 = {total / 1e6:.4f}")
    if not math.isfinite(total) or total <= drawn:
        raise AreaError("the estimate is not above the drawn array alone")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

CONFIG = pathlib.Path("crossed/shimra_crossed.toml")
OUT = pathlib.Path("build/crossed")
DOC = pathlib.Path("doc/crossed_corners.rst")
JOBS = os.environ.get("CROSSED_JOBS", "2")


# Pass or fail is signoff's own status in each run's spec/table.md; this only collects them.
def table_rows(folder):
    text = (folder / "spec" / "table.md").read_text()
    rows = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise SystemExit(f"{folder}: unread table line: {line}")
        about, limit, worst, unit, where, least, greatest, status = cells
        rows[about.replace(r"\|", "|")] = (limit, worst, unit, status)
    return rows


def main():
    config = tomllib.loads(CONFIG.read_text())
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    names = {row.get("about") or row["name"]: row["name"] for row in config["spec"]}
    source = {row["name"]: row["figure"].split(".")[0] for row in config["spec"]}
    # --table rebuilds the table from the runs already in build/crossed; bench names run only those
    table_only = "--table" in sys.argv
    only = [word for word in sys.argv[1:] if word != "--table"]
    results, seconds, failed_runs = {}, {}, []
    for bench in benches:
        wanted = set()
        for row in config["spec"]:
            if source[row["name"]] == bench:
                wanted.update(row.get("corners", corners))
        for corner in [one for one in corners if one in wanted]:
            folder = OUT / f"{bench}_{corner}"
            cpu = OUT / f"{bench}_{corner}.cpu"
            if not table_only and (not only or bench in only):
                start = resource.getrusage(resource.RUSAGE_CHILDREN)
                with open(OUT / f"{bench}_{corner}.log", "w") as log:
                    done = subprocess.run(["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", JOBS,
                                           "--out", str(folder)], stdout=log, stderr=subprocess.STDOUT)
                end = resource.getrusage(resource.RUSAGE_CHILDREN)
                cpu.write_text(f"{end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime:.1f} {done.returncode}\n")
            if not cpu.exists():
                failed_runs.append(f"{bench} at {corner}: not run")
                continue
            used, code = cpu.read_text().split()
            seconds[bench, corner] = float(used)
            try:
                for about, found in table_rows(folder).items():
                    results[names[about], corner] = found
            except (OSError, SystemExit) as error:
                failed_runs.append(f"{bench} at {corner}: no table ({error}); signoff exit {code}")
    return write(config, corners, source, results, seconds, failed_runs)


def write(config, corners, source, results, seconds, failed_runs):
    rows = [row for row in config["spec"] if any((row["name"], corner) in results for corner in corners)]
    logs = {}
    for row in rows:
        for corner in corners:
            log = OUT / f"{source[row['name']]}_{corner}.log"
            if log.exists():
                logs[corner + row["name"]] = [line for line in log.read_text().splitlines()
                                              if line.startswith(f"row {row['name']},") and ": " in line]
    header = ["Row", "Limit", "Unit"] + corners
    body = []
    failures = []
    for row in rows:
        line = [row["name"], "", ""]
        for corner in corners:
            found = results.get((row["name"], corner))
            if not found:
                line.append("not run" if corner in row.get("corners", corners) else "-")
                continue
            limit, worst, unit, status = found
            line[1], line[2] = limit, unit
            mark = "" if status.lower().startswith("met") else " FAIL"
            line.append(f"{worst}{mark}" if worst else f"none{mark}")
            if mark:
                said = [line.split(": ", 1)[1] for line in logs.get(corner + row["name"], [])]
                failures.append(f"{row['name']} at {corner}: {worst or 'no figure'} {unit} against {limit} ({status})"
                                + (f"; signoff: {said[0][:300]}" if said else ""))
        body.append(line)
    widths = [max(len(str(r[i])) for r in [header] + body) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    out = ["Crossed corners", "===============", "",
           "We run the shortest bench of each block once at the corner crossings that the specification's",
           "ranges allow and the named corners leave out, outside CI: ``make crossed`` runs",
           "``crossed/run_crossed.py`` on ``crossed/shimra_crossed.toml`` (kind models, schematics with",
           "estimated wire loads and the DAC array from its extracted layout, nominal devices: no mismatch",
           "samples, fast mode). Pass or fail is signoff's status of each run; the worst figure over the",
           "run's modes is shown. This file is written by the script.", "",
           "Corners:", ""]
    for corner in config["corner"]:
        out.append(f"- {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                   f"resistors {corner.get('res', 'typical')}, capacitors {corner.get('cap', 'typical')}")
    out += ["", "Runs: " + ", ".join(f"{bench} ({', '.join(c for c in corners if (bench, c) in seconds)})"
                                     for bench in dict.fromkeys(b for b, _ in seconds)) + ".", ""]
    out += [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    out += ["  ".join(str(c).ljust(w) for c, w in zip(line, widths)) for line in body]
    out += [rule, ""]
    out += ["Failures:", ""] + ([f"- {one}" for one in failures + failed_runs] or ["- none"]) + [""]
    out += ["CPU minutes per bench, over its corners: " + ", ".join(
        f"{bench} {sum(t for (b, _), t in seconds.items() if b == bench) / 60:.1f}"
        for bench in dict.fromkeys(b for b, _ in seconds)) + ".", ""]
    total = sum(seconds.values())
    out += [f"CPU time of the runs: {total / 60:.1f} minutes (user and system, signoff and ngspice).", ""]
    DOC.write_text("\n".join(out))
    print("\n".join(out))
    return 1 if failed_runs else 0


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    sys.exit(main())

import csv
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b")


def read_run(out, bench, corner):
    folder = out / "runs" / bench / corner
    run = {"bench": bench, "corner": corner, "state": "ran", "why": "", "user_s": "", "wall_s": ""}
    log_path = Path(f"{folder}.log")
    rc_path = Path(f"{folder}.rc")
    if not log_path.exists() or not rc_path.exists():
        run.update(state="failed", why="no log of the run")
        return run, [], []
    log = log_path.read_text().splitlines()
    rc = rc_path.read_text().strip()
    time_path = Path(f"{folder}.time")
    if time_path.exists():
        # /usr/bin/time puts a "Command exited with non-zero status" line ahead of its figures.
        lines = time_path.read_text().splitlines()
        fields = lines[-1].split() if lines else []
        if len(fields) >= 3:
            run["user_s"] = f"{float(fields[0]) + float(fields[1]):.1f}"
            run["wall_s"] = fields[2]

    # SIGNOFF VERDICTS
    rows = []
    for line in log:
        match = ROW.match(line)
        if match:
            rows.append({"row": match.group(1), "corner": corner, "status": match.group(2), "value": ""})
    values = folder / "spec" / "values.csv"
    if values.exists():
        with values.open() as handle:
            for entry in csv.DictReader(handle):
                for row in rows:
                    if row["row"] == entry["row"] and entry["where"] == corner:
                        row["value"] = entry["value"]

    # FIGURES AS THE DECK PRINTED THEM
    figures = []
    deck_log = folder / "spec" / bench / corner / "run.log"
    if deck_log.exists():
        for line in deck_log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures.append({"bench": bench, "corner": corner, "figure": match.group(1), "value": match.group(2)})

    heading = f"{bench} {corner}:"
    summary = [line for line in log if line.startswith(heading)]
    if rc not in ("0", "1"):
        run.update(state="failed", why=f"signoff sim exit {rc}")
    elif not summary or "=" not in summary[0]:
        run.update(state="failed", why=summary[0][len(heading):].strip() if summary else "no result line")
    elif any(row["status"] == "not measured" for row in rows):
        run.update(state="failed", why="a row was not measured")
    elif not figures:
        run.update(state="failed", why="the deck printed no figure")
    return run, rows, figures


def write(path, entries, keys):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=keys)
        writer.writeheader()
        writer.writerows(entries)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: collect.py OUT JOBS")
    out = Path(sys.argv[1])
    asked = {tuple(line.split()) for line in Path(sys.argv[2]).read_text().splitlines() if line.strip()}

    # Every run folder present is gathered, so that a later run of a few corners adds to the tables.
    runs, rows, figures = [], [], []
    for folder in sorted(path for path in (out / "runs").glob("*/*") if path.is_dir()):
        run, run_rows, run_figures = read_run(out, folder.parent.name, folder.name)
        runs.append(run)
        rows += run_rows
        figures += run_figures
    for bench, corner in asked:
        if not (out / "runs" / bench / corner).is_dir():
            runs.append({"bench": bench, "corner": corner, "state": "failed", "why": "no run folder", "user_s": "", "wall_s": ""})

    write(out / "runs.csv", runs, ["bench", "corner", "state", "why", "user_s", "wall_s"])
    write(out / "rows.csv", rows, ["row", "corner", "value", "status"])
    write(out / "figures.csv", figures, ["bench", "corner", "figure", "value"])

    failed = [run for run in runs if run["state"] == "failed" and (run["bench"], run["corner"]) in asked]
    missed = [row for row in rows if row["status"] == "missed"]
    for row in missed:
        print(f"missed: {row['row']} at {row['corner']}, {row['value']}")
    for run in failed:
        print(f"failed: {run['bench']} at {run['corner']}: {run['why']}")
    print(f"crossings: {len(asked) - len(failed)} of {len(asked)} runs gave figures, {len(missed)} rows missed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

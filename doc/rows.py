"""The datasheet's table of every row at every corner, from the values.csv of a signoff run."""

import argparse
import csv
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
MODELS = {"sensitivity", "model_check"}


def specs(config):
    """Rows of a configuration and the files that it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    for included in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += specs(included)
    return rows + data.get("spec", [])


def leaves(config):
    """The configuration's leaf cells, as (drawn, schematic): a cell is drawn where it has a layout."""
    data = tomllib.loads(Path(config).read_text())
    library = data.get("library", {})
    own = {cell["name"]: cell for cell in data.get("cell", [])}
    drawn, schematic = [], []
    for name in library.get("cells", []):
        layout = own.get(name, {}).get("layout", library.get("layout", ""))
        (drawn if layout else schematic).append(name)
    return drawn, schematic


def pending(config, path):
    """The rows of a configuration that stand open in the pending list, with their reasons."""
    name = Path(config).stem
    found = {}
    for line in Path(path).read_text().splitlines() if Path(path).exists() else []:
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            found[parts[2]] = reason.strip()
    return found


def slack(row, value):
    """How far a value lies inside its limits; the least is the worst."""
    room = [value - row["min"]] if "min" in row else []
    room += [row["max"] - value] if "max" in row else []
    return min(room)


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {row['unit']}"
    return f"at least {row['min']:g} {row['unit']}" if "min" in row else f"at most {row['max']:g} {row['unit']}"


def commit():
    """The tree's short commit, and whether tracked files differ from it."""
    def git(*words):
        done = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True)
        if done.returncode != 0:
            raise OSError(f"git {' '.join(words)}: {done.stderr.strip()}")
        return done.stdout.strip()
    return git("rev-parse", "--short", "HEAD"), bool(git("status", "--porcelain", "--untracked-files=no"))


def run_date(values, given):
    """The run's date: as given (YYYY-MM-DD, or with a time), or the values file's time of change, in UTC."""
    if given:
        try:
            datetime.fromisoformat(given)
        except ValueError:
            raise ValueError(f"--date {given!r} is not a date such as 2025-01-31 or 2025-01-31 14:05") from None
        return given
    return datetime.fromtimestamp(values.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the signoff configuration that was run")
    parser.add_argument("values", type=Path, help="spec/values.csv of that run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--run", required=True, help="the command that made the values, for the caption")
    parser.add_argument("--date", help="the run's date (default: the values file's time of change)")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"),
                        help="the pending list of that run (default: this tree's signoff/pending)")
    parser.add_argument("--commit", help="the commit that the run was made on, for a run in another clone (default: this tree's HEAD)")
    args = parser.parse_args(argv)

    values = {}
    try:
        date = run_date(args.values, args.date)
        head, dirty = (args.commit, False) if args.commit else commit()
        with open(args.values, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                values.setdefault((record["row"], corner), []).append(float(record["value"]))
    except (OSError, ValueError, KeyError, AttributeError, IndexError) as error:
        print(f"error: {args.values}: {error}", file=sys.stderr)
        return 1
    if not values:
        print(f"error: {args.values} holds no values", file=sys.stderr)
        return 1

    tree = f"commit {head}" + (", with uncommitted changes" if dirty else "")
    drawn, schematic = leaves(args.config)
    count = f"{len(drawn)} of {len(drawn) + len(schematic)} leaves extracted"
    if drawn or schematic:
        cells = (f"Every row ran with {', '.join(drawn) or 'no leaf'} extracted from the layout"
                 + (f" and {', '.join(schematic)} as schematics." if schematic else ", and no leaf as a schematic."))
    else:
        cells = "The configuration lists no leaf cell."
    lines = [f".. generated by doc/rows.py from {args.values}, made by ``{args.run}``; do not edit", "",
             f"Run ``{args.run}`` on {tree}, {date}.", "", cells, "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", *[f"     - {c}" for c in CORNERS], "     - Source"]
    open_rows = pending(args.config, args.pending)
    for row in specs(args.config):
        bench = row["figure"].split(".")[0]
        cells = []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            if found is None and row["name"] in open_rows:
                cells.append("open")
            elif found is None:
                if corner in row.get("corners", CORNERS):
                    print(f"error: {args.values} has no value of {row['name']} at {corner}", file=sys.stderr)
                    return 1
                cells.append("not run")
            else:
                cells.append(f"{min(found, key=lambda v: slack(row, v)):.4g}")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        name += " (open, in signoff/pending)" if row["name"] in open_rows else ""
        lines += [f"   * - {name}", f"     - {limit(row)}", *[f"     - {c}" for c in cells],
                  f"     - {'model, ' if bench in MODELS else ''}{count}"]
    args.out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

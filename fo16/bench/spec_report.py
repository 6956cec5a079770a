"""python -m fo16.bench.spec_report: a short report of one signoff run, its verdict, checks and spec table."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIELDS = ("row", "where", "value", "unit")


class ReportError(Exception):
    pass


def read_run(folder):
    """(verdict, {check: status}, [spec rows]) of a signoff run's folder."""
    try:
        report = json.loads((folder / "report.json").read_text())
        verdict, checks = report["verdict"], {name: check["status"] for name, check in report["checks"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{folder}: no readable report.json of a signoff run ({error.__class__.__name__})") from None
    try:
        with open(folder / "spec" / "values.csv") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"{folder}: no spec table ({error.__class__.__name__})") from None
    if not rows or any(not all(row.get(field) for field in FIELDS) for row in rows):
        raise ReportError(f"{folder}: the spec table has no rows, or a row lacks one of {', '.join(FIELDS)}")
    return verdict, checks, rows


def text(name, verdict, checks, rows):
    lines = [f"<!-- Written by fo16/bench/spec_report.py (make corners) from build/signoff/{name}; do not edit. -->",
             f"# signoff run signoff/{name}.toml", "",
             f"Verdict: SIGNOFF {verdict}. Checks: " + ", ".join(f"{check} {status}" for check, status in checks.items()) + ".", "",
             "| row | corner | value | unit |", "|---|---|---|---|"]
    lines += [f"| {row['row']} | {row['where']} | {row['value']} | {row['unit']} |" for row in rows]
    return "\n".join(lines + [""])


def spec_rows(path):
    """{(row, corner): value} of a report that text() wrote; a missing or garbled report raises ReportError."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {path} ({error.__class__.__name__}); make corners writes it") from None
    found = {}
    for line in lines:
        match = re.fullmatch(r"\| (\w+) \| (\w+) \| ([^|]+) \| ([^|]+) \|", line)
        if not match or match[1] == "row":
            continue
        try:
            found[match[1], match[2]] = float(match[3])
        except ValueError:
            raise ReportError(f"{path}: {match[1]} at {match[2]} is {match[3]!r}, not a number") from None
    if not found:
        raise ReportError(f"{path} holds no spec row")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fo16.bench.spec_report", description=__doc__.split(":", 1)[1].strip())
    parser.add_argument("--name", default="fo16-ff", help="the configuration's name (default fo16-ff)")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    out = args.out or ROOT / "reports" / f"{args.name}.md"
    try:
        verdict, checks, rows = read_run(ROOT / "build" / "signoff" / args.name)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    out.write_text(text(args.name, verdict, checks, rows))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

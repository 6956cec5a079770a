"""A foqa run written up in Markdown: the run, findings and notes by check and class, the cells with the most, and a
seeded sample of findings per check with the label each record was given on reading it.

    python -m foqa.summary --report hd.json --run run.txt --time time.txt --labels labels.toml -o report.md

run.txt holds 'key: value' lines (command, commit, machine, started) written when the run began; time.txt is what
GNU time -v wrote of it. A record of the sample that the labels file does not label is written as not read; a label
of a record outside the sample, or one that is garbled, stops the summary, since it was read against another run.
"""

import argparse
import json
import random
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

LABELS = ("true defect", "convention", "false")
KEY = ("check", "cell", "layer", "x", "y")
MOST = 10  # cells listed under the most findings


class SummaryError(Exception):
    pass


def read_json(path):
    try:
        report = json.loads(Path(path).read_text())
        checks = report["checks"]
        for check in checks:
            for finding in check["findings"]:
                if finding["kind"] not in ("finding", "note") or not all(name in finding for name in (*KEY, "message")):
                    raise KeyError(f"a finding of {check['name']} lacks a field or has kind {finding['kind']!r}")
            check["name"], check["status"], check["cells"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise SummaryError(f"cannot read the foqa report {path} ({error.__class__.__name__}: {error})") from None
    return report


def read_pairs(path, wanted):
    """{key: value} of a run file's 'key: value' lines, each of the wanted keys present."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SummaryError(f"cannot read {path} ({error.__class__.__name__})") from None
    pairs = {}
    for line in text.splitlines():
        if line.strip():
            key, colon, value = line.partition(": ")
            if not colon:
                raise SummaryError(f"{path}: the line {line!r} is not 'key: value'")
            pairs.setdefault(key.strip(), []).append(value.strip())
    lacking = [key for key in wanted if key not in pairs]
    if lacking:
        raise SummaryError(f"{path} gives no {', '.join(lacking)}")
    return pairs


def read_time(path):
    """(wall seconds, peak resident kB) from GNU time -v's output."""
    pairs = read_pairs(path, ["Elapsed (wall clock) time (h:mm:ss or m:ss)", "Maximum resident set size (kbytes)"])
    wall = pairs["Elapsed (wall clock) time (h:mm:ss or m:ss)"][-1]
    memory = pairs["Maximum resident set size (kbytes)"][-1]
    parts = wall.split(":")
    if not 2 <= len(parts) <= 3 or not all(re.fullmatch(r"\d+(\.\d+)?", part) for part in parts) or not memory.isdigit():
        raise SummaryError(f"{path}: wall time {wall!r} or memory {memory!r} is not a number")
    seconds = 0.0
    for part in parts:
        seconds = seconds * 60 + float(part)
    return seconds, int(memory)


def key_of(finding):
    return tuple(finding[name] for name in KEY) + (finding["message"],)


def sample(check, seed, count):
    found = sorted((finding for finding in check["findings"] if finding["kind"] == "finding"), key=key_of)
    return random.Random(f"{seed}:{check['name']}").sample(found, min(count, len(found)))


def read_labels(path, samples):
    """{finding key: (label, how)} for the sampled records; a garbled entry or one outside the samples is an error."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("read", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SummaryError(f"cannot read the labels {path} ({error.__class__.__name__})") from None
    sampled = {key_of(finding) for found in samples.values() for finding in found}
    labels = {}
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or entry.get("label") not in LABELS or not str(entry.get("how", "")).strip() \
                or not all(name in entry for name in (*KEY, "message")):
            raise SummaryError(f"{path}: entry {number} needs check, cell, layer, x, y, message, how and a label of "
                               f"{', '.join(LABELS)}")
        key = key_of(entry)
        if key not in sampled:
            raise SummaryError(f"{path}: entry {number} ({entry['check']} {entry['cell']} at ({entry['x']:g}, {entry['y']:g})) "
                               "is not in this run's sample")
        labels[key] = (entry["label"], entry["how"].strip())
    return labels


def cells_with_most(report, most=MOST):
    """[(cell, total, {check: count})] of the cells with the most findings, most first, then by name."""
    counts = {}
    for check in report["checks"]:
        for finding in check["findings"]:
            if finding["kind"] == "finding":
                counts.setdefault(finding["cell"], Counter())[check["name"]] += 1
    ranked = sorted(counts.items(), key=lambda item: (-sum(item[1].values()), item[0]))
    return [(cell, sum(each.values()), dict(each)) for cell, each in ranked[:most]]


def shape(message):
    """A message with its names and numbers taken out, to count findings of a kind."""
    message = re.sub(r"\bsky130_\w+", "CELL", message)
    message = re.sub(r"\b(PIN|pin|label|labelled|port) [\w\[\]]+", r"\1 NAME", message)
    message = re.sub(r"-?\d+(\.\d+)?", "N", message)
    return message if len(message) <= 150 else message[:147] + "..."


def text(report, run, time, samples, labels, name, seed, count):
    seconds, memory = time
    lines = [f"# foqa over {name}", "",
             "Generated by foqa/summary.py from the report of the run below. The findings are not "
             "required to be zero: each is what a check reports, and the sample read under each check says which of them "
             "are defects.", "", "## The run", "",
             "| | |", "|---|---|",
             f"| command | `{run['command'][0]}` |",
             *(f"| resumed with | `{each}` |" for each in run["command"][1:]),
             f"| commit | {run['commit'][0]} |",
             f"| machine | {run['machine'][0]} |",
             f"| started | {run['started'][0]} |",
             f"| wall time | {seconds / 60:.1f} min ({seconds:.0f} s){' of the last part, after the resume' if len(run['command']) > 1 else ''} |",
             f"| peak memory | {memory / 1024:.0f} MB resident, the largest process of the run (GNU time) |",
             f"| foqa | {report.get('foqa', '?')}, exit code {report.get('exit', '?')} |", "",
             "## Findings and notes by check", "",
             "| check | status | cells | findings | notes |", "|---|---|---:|---:|---:|"]
    for check in report["checks"]:
        kinds = Counter(finding["kind"] for finding in check["findings"])
        lines.append(f"| {check['name']} | {check['status']} | {len(check['cells'])} | {kinds['finding']} | {kinds['note']} |")
    for entry in report.get("not_run", []):
        lines.append(f"| {entry['check']} | not run: {entry['reason']} | | | |")
    lines += ["", "By class and kind (names and numbers taken out of each message):", ""]
    for check in report["checks"]:
        kinds = Counter((finding["kind"], finding.get("class", ""), shape(finding["message"])) for finding in check["findings"])
        if not kinds:
            continue
        lines += [f"### {check['name']}", "", "| count | kind | class | message |", "|---:|---|---|---|"]
        for (kind, group, message), count in sorted(kinds.items(), key=lambda item: (-item[1], item[0])):
            lines.append(f"| {count} | {kind} | {group or '-'} | {message.replace('|', '/')} |")
        lines.append("")
    lines += ["## Cells with the most findings", "", "| cell | findings | by check |", "|---|---:|---|"]
    for cell, total, each in cells_with_most(report):
        lines.append(f"| {cell} | {total} | {', '.join(f'{check} {count}' for check, count in sorted(each.items()))} |")
    lines += ["", "## Findings read", "",
              f"Per check, a sample of up to {count} findings drawn with seed {seed}, each labelled by reading its record: "
              "true defect, convention (the library's own way, which breaks no rule), or false (the check is wrong). The last "
              "column says what was read.", ""]
    for check in report["checks"]:
        found = samples[check["name"]]
        if not found:
            lines += [f"### {check['name']}", "", "No findings to read.", ""]
            continue
        read = [labels.get(key_of(finding)) for finding in found]
        tally = Counter(label for label, _ in filter(None, read))
        unread = sum(each is None for each in read)
        said = ", ".join(f"{tally[label]} {label}" for label in LABELS if tally[label]) or "none labelled"
        lines += [f"### {check['name']}", "", f"{len(found)} drawn of {sum(f['kind'] == 'finding' for f in check['findings'])}: "
                  f"{said}{f', {unread} not read' if unread else ''}.", "",
                  "| cell | at | message | label | how it was read |", "|---|---|---|---|---|"]
        for finding, label in zip(found, read):
            where = f"{finding['layer']} ({finding['x']:g}, {finding['y']:g})"
            message = finding["message"] if len(finding["message"]) <= 240 else finding["message"][:237] + "..."
            lines.append(f"| {finding['cell']} | {where} | {message.replace('|', '/')} | {label[0] if label else 'not read'} | "
                         f"{label[1].replace('|', '/') if label else ''} |")
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m foqa.summary", description=__doc__.splitlines()[0])
    parser.add_argument("--report", type=Path, required=True, help="the foqa JSON report")
    parser.add_argument("--run", type=Path, required=True, help="command, commit, machine and start of the run")
    parser.add_argument("--time", type=Path, required=True, help="GNU time -v's output for the run")
    parser.add_argument("--labels", type=Path, required=True, help="the labels of the sampled records (TOML, [[read]] entries)")
    parser.add_argument("--name", required=True, help="the library's name")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--count", type=int, default=12, help="findings drawn per check")
    parser.add_argument("--list", action="store_true", help="print the sample as TOML entries to label, and write nothing")
    parser.add_argument("-o", "--output", type=Path)
    args = parser.parse_args(argv)
    try:
        report = read_json(args.report)
        samples = {check["name"]: sample(check, args.seed, args.count) for check in report["checks"]}
        if args.list:
            for name, found in samples.items():
                for finding in found:
                    print("[[read]]\n" + "".join(f"{key} = {json.dumps(finding[key])}\n" for key in (*KEY, "message")) + 'label = ""\nhow = ""\n')
            return 0
        run = read_pairs(args.run, ["command", "commit", "machine", "started"])
        written = text(report, run, read_time(args.time), samples, read_labels(args.labels, samples), args.name, args.seed, args.count)
    except SummaryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.output:
        args.output.write_text(written)
    else:
        sys.stdout.write(written)
    return 0


if __name__ == "__main__":
    sys.exit(main())

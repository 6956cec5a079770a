"""The report of a foqa run: one JSON document, and a line per check on the terminal."""

import dataclasses
import json

from . import __version__

SHOWN = 20  # findings printed for each check; the report holds every one


@dataclasses.dataclass(frozen=True)
class Finding:
    check: str
    cell: str
    layer: str
    x: float  # um
    y: float
    message: str
    note: bool = False  # reported, but leaves the exit code as it is
    group: str = ""  # a class of findings of its own within a check, such as a cell alone in abut

    @property
    def key(self):
        return (self.check, self.cell, self.layer, self.x, self.y, self.message)

    def as_dict(self):
        found = dataclasses.asdict(self)
        found["kind"] = "note" if found.pop("note") else "finding"
        group = found.pop("group")
        return found | ({"class": group} if group else {})

    def line(self):
        return f"  {'note: ' if self.note else ''}{' '.join(filter(None, (self.cell, self.layer)))} at ({self.x:g}, {self.y:g}): {self.message}"


@dataclasses.dataclass
class Check:
    name: str
    cells: list
    status: str = "error"  # pass, fail or error
    findings: list = dataclasses.field(default_factory=list)  # notes too
    accepted: dict = dataclasses.field(default_factory=dict)  # finding key: the baseline's reason
    reason: str = ""
    details: list = dataclasses.field(default_factory=list)  # in full, what the reason lists in part

    @property
    def counted(self):
        """The findings that set the exit code: neither notes nor accepted by a baseline."""
        return [finding for finding in self.findings if not finding.note and finding.key not in self.accepted]

    def settle(self):
        self.status = "fail" if self.counted else "pass"

    def as_dict(self):
        findings = [finding.as_dict() | ({"accepted": self.accepted[finding.key]} if finding.key in self.accepted else {})
                    for finding in self.findings]
        return {"name": self.name, "status": self.status, "cells": self.cells, "findings": findings,
                **({"reason": self.reason} if self.reason else {}), **({"details": self.details} if self.details else {})}

    def summary(self):
        if self.status == "error":
            return f"{self.name}: error, {self.reason}"
        notes = sum(finding.note for finding in self.findings)
        accepted = len(self.findings) - notes - len(self.counted)
        extra = "".join(f", {count} {what}" for count, what in ((notes, "notes"), (accepted, "accepted by the baseline")) if count)
        return f"{self.name}: {self.status}, {len(self.counted)} findings in {len(self.cells)} cells{extra}"

    def finding_lines(self, most=SHOWN):
        shown = self.counted + [finding for finding in self.findings if finding.note]
        lines = [finding.line() for finding in shown[:most]]
        if len(shown) > most:
            lines.append(f"  and {len(shown) - most} more in the report")
        return lines


@dataclasses.dataclass
class Report:
    command: list
    inputs: list = dataclasses.field(default_factory=list)
    notes: list = dataclasses.field(default_factory=list)
    checks: list = dataclasses.field(default_factory=list)
    not_run: list = dataclasses.field(default_factory=list)  # {"check": name, "reason": why}
    error: str = ""  # an input that stopped the run before any check
    error_details: list = dataclasses.field(default_factory=list)  # in full, what the error lists in part
    unmatched: list = dataclasses.field(default_factory=list)  # baseline entries that no finding matches

    @property
    def exit_code(self):
        if self.error or self.not_run or any(check.status == "error" for check in self.checks):
            return 2
        return 1 if any(check.counted for check in self.checks) else 0

    def as_dict(self):
        return {"foqa": __version__, "command": self.command, "exit": self.exit_code, "inputs": self.inputs, "notes": self.notes,
                **({"error": self.error} if self.error else {}), **({"error_details": self.error_details} if self.error_details else {}),
                "checks": [check.as_dict() for check in self.checks],
                "not_run": self.not_run, "baseline_unmatched": self.unmatched}

    def write(self, path):
        path.write_text(json.dumps(self.as_dict(), indent=1) + "\n")

    def lines(self):
        found = [f"error: {self.error}"] if self.error else []
        for check in self.checks:
            found += [check.summary(), *check.finding_lines()]
        found += [f"{entry['check']}: not run, {entry['reason']}" for entry in self.not_run]
        found += [f"baseline: no longer found: {entry['cell']} {entry['layer']} at ({entry['x']:g}, {entry['y']:g}): {entry['message']}"
                  for entry in self.unmatched]
        return found


def read_baseline(path, check):
    """{finding key: reason} of the findings of one check that an earlier report accepts, each with a reason
    written beside it. A finding there with no reason is an InputError, since it would accept nothing."""
    from .kit import InputError

    try:
        report = json.loads(path.read_text())
        entries = [entry for found in report["checks"] if found["name"] == check for entry in found["findings"]]
        keys = {(entry["check"], entry["cell"], entry["layer"], entry["x"], entry["y"], entry["message"]): entry.get("reason", "")
                for entry in entries if entry.get("kind", "finding") == "finding"}
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise InputError(f"cannot read the baseline {path} ({error.__class__.__name__}: {error})") from None
    lacking = [key for key, reason in keys.items() if not str(reason).strip()]
    if lacking:
        raise InputError(f"the baseline {path} accepts {len(lacking)} findings with no reason beside them, the first at {lacking[0][1]} "
                         f"({lacking[0][3]:g}, {lacking[0][4]:g}): {lacking[0][5]}")
    return keys

"""One ngspice run in batch mode, with its deck and log kept in a folder of its own."""

import os
import re
import subprocess

HANG = 1800  # seconds; only to fail a hung run, never to shorten one


class NgspiceError(Exception):
    pass


def run(text, folder, stem, finished=None, startup=None):
    """ngspice's standard output. Any error line other than a failed measure (which the caller reads as a
    missing figure), a non-zero exit, or a missing finishing line (a regular expression) is an NgspiceError.
    startup, where given, is written beside the deck as .spiceinit, which ngspice reads before the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    if startup is not None:
        # Runs side by side can share a folder, so the file is replaced whole and never seen half written.
        partial = folder / f".spiceinit.{stem}"
        partial.write_text(startup)
        os.replace(partial, folder / ".spiceinit")
    deck, log = folder / f"{stem}.sp", folder / f"{stem}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=HANG)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice ran past {HANG} s on {deck}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error\b", line, re.I) and "measure" not in line.lower()]
    if done.returncode or errors or finished and not re.search(finished, done.stdout, re.M):
        first = (errors or output.strip().splitlines()[-3:] or ["no output"])[:3]
        raise NgspiceError(f"ngspice failed on {deck} (exit {done.returncode}): {' | '.join(first)}")
    return done.stdout

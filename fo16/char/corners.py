"""Corners named as the kit names its Liberty files, such as tt_025C_1v80."""

import dataclasses
import os
import re
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def kit_file(*parts):
    if not os.environ.get("PDK_ROOT"):
        raise ValueError("PDK_ROOT is not set, so the kit's files can't be found")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / Path(*parts)


def startup():
    """The kit's ngspice start-up file, which sets the hsa compatibility mode that its models are written for."""
    return kit_file("ngspice", "spinit")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float

    @property
    def models(self):
        return kit_file("combined", "sky130.lib.spice")


def corner(name):
    match = re.fullmatch(r"([a-z]{2})_(n?)(\d+)C_(\d)v(\d+)", name)
    if not match or match[1] not in PROCESSES:
        raise ValueError(f"'{name}' is no corner name of the form tt_025C_1v80 (process {', '.join(PROCESSES)})")
    temp = -int(match[3]) if match[2] else int(match[3])
    return Corner(name, match[1], float(temp), float(f"{match[4]}.{match[5]}"))

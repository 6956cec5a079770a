"""Corners named as the kit names its Liberty files, such as tt_025C_1v80."""

import dataclasses
import os
import re
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float

    @property
    def models(self):
        if not os.environ.get("PDK_ROOT"):
            raise ValueError("PDK_ROOT is not set, so the kit's models can't be found")
        return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def corner(name):
    match = re.fullmatch(r"([a-z]{2})_(n?)(\d+)C_(\d)v(\d+)", name)
    if not match or match[1] not in PROCESSES:
        raise ValueError(f"'{name}' is no corner name of the form tt_025C_1v80 (process {', '.join(PROCESSES)})")
    temp = -int(match[3]) if match[2] else int(match[3])
    return Corner(name, match[1], float(temp), float(f"{match[4]}.{match[5]}"))

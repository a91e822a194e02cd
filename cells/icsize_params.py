# Reader of icsize parameter files

import os
import re

GRID_UM = 0.01


def read(path, fail, hint, types=None):
    """Return {row: {type, W, L, fingers}} of an icsize parameters file.

    W and L are in metres, as icsize writes them. fail(message) must stop
    the caller, and hint completes "run ... first" when the file is missing.
    With types, a row of any other type fails at its line.
    """
    if not os.path.isfile(path):
        fail(f"{path} not found; run {hint} first")
    rows = {}
    with open(path) as source:
        for number, line in enumerate(source, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            match = re.fullmatch(r"(\w+) \{(.*)\}", line)
            if not match:
                fail(f"{path}:{number}: unparsed line '{line}'")
            words = match.group(2).split()
            if len(words) % 2:
                fail(f"{path}:{number}: odd number of fields")
            fields = dict(zip(words[::2], words[1::2]))
            for key in ("type", "W", "L", "fingers"):
                if key not in fields:
                    fail(f"{path}:{number}: row {match.group(1)} has no {key}")
            if types is not None and fields["type"] not in types:
                fail(f"{path}:{number}: row {match.group(1)} has type '{fields['type']}'")
            try:
                rows[match.group(1)] = {
                    "type": fields["type"],
                    "W": float(fields["W"]),
                    "L": float(fields["L"]),
                    "fingers": int(fields["fingers"]),
                }
            except ValueError:
                fail(f"{path}:{number}: row {match.group(1)} has a field that is not a number")
    return rows


def finger(row, fail):
    """Return the finger width in um, snapped back to the grid."""
    # The params file keeps W to four digits, which can put a finger off
    # the 10 nm grid that icsize snapped it to.
    fingers = row["fingers"]
    if fingers < 1:
        fail(f"a row has {fingers} fingers")
    width = round(row["W"] * 1e6 / fingers / GRID_UM) * GRID_UM
    if width < 0.15 - 1e-9 or width > 5 + 1e-9:
        fail(f"a finger of {width:.2f} um is outside 0.15 to 5 um")
    return width


def shape(row, fail):
    """Return (width, length) in um, the width that of the snapped fingers."""
    return row["fingers"] * finger(row, fail), row["L"] * 1e6

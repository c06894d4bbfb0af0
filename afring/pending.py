"""Pending list check."""

import argparse
import dataclasses
import pathlib
import re
import sys

DEFAULT_FILE = "signoff/pending"

ACCURACY_KEYS = (
    "extract:spec:lv_nmos_above_vt",
    "extract:spec:lv_nmos_below_vt",
    "extract:spec:lv_pmos_above_vt",
    "extract:spec:lv_pmos_below_vt",
    "extract:spec:lv_nmos_held_out_points",
    "extract:spec:lv_pmos_held_out_points",
    "extract:spec:lv_nmos_left_out_listed",
    "extract:spec:lv_pmos_left_out_listed",
    "extract:arcs",
    "extract:reference",
    "sample_psp:arcs",
    "sample_psp:reference",
    "sample_katto:arcs",
    "sample_katto:reference",
    "psp:arcs",
    "psp:reference",
    "katto:arcs",
    "katto:reference",
)


class PendingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int
    text: str = ""


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such file")

    rows = []
    seen = {}
    for number, text in enumerate(path.read_text().split("\n"), start=1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue

        # Split as signoff does: the first word is the key
        words = text.split(None, 1) + [""]
        key = words[0]
        reason = words[1].strip(" \t\r|#")
        where = f"{path}:{number}"

        # Check the key
        if ":" not in key:
            raise PendingError(f"{where}: {key} has no colon, so it is not a key")
        if "" in key.split(":", 2) or reason.startswith(":"):
            raise PendingError(f"{where}: {key} has an empty part (a key holds no spaces)")
        if key in seen:
            raise PendingError(f"{where}: {key} is already listed on line {seen[key]}")

        # Check the reason
        if not reason:
            raise PendingError(f"{where}: {key} has no reason")
        if len(reason.split()) < 3:
            raise PendingError(f"{where}: {key} needs a reason of three words or more")

        seen[key] = number
        rows.append(Row(key, reason, number, text.rstrip()))
    return rows


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def covers(key, gate):
    # Drop the early prefix, because signoff applies early rows to the plain name
    key = key.removeprefix("early/")
    if matches(key, gate):
        return True

    # Compare part by part, since a missing item stands for every item
    parts = key.split(":", 2)
    gate_parts = gate.split(":", 2)
    if len(parts) < 3 or len(gate_parts) < 3:
        parts, gate_parts = parts[:2], gate_parts[:2]
    return all(matches(part, gate_part) for part, gate_part in zip(parts, gate_parts))


def accuracy_rows(rows):
    return [row for row in rows if any(covers(row.key, gate) for gate in ACCURACY_KEYS)]


def main(argv):
    parser = argparse.ArgumentParser(prog="afring pending", description="Show the pending list and refuse accuracy gates on it.")
    parser.add_argument("--file", default=DEFAULT_FILE, help=f"pending list (default {DEFAULT_FILE})")
    args = parser.parse_args(argv)

    # Read the list
    try:
        rows = read(args.file)
    except PendingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Show every row
    print(f"{args.file}: {len(rows)} pending rows")
    for row in rows:
        print(row.text or f"{row.key}  {row.reason}")

    # Refuse accuracy gates
    refused = accuracy_rows(rows)
    for row in refused:
        print(f"accuracy gate on the pending list: {row.key}")
    return 1 if refused else 0


def set_row(path, key, reason):
    """Replace, add or (with reason None) drop one row, keeping every other line as it stands."""
    path = pathlib.Path(path)
    lines = path.read_text().split("\n") if path.is_file() else []
    kept = [line for line in lines if not (line.split(None, 1) or [""])[0] == key]
    if reason is not None:
        while kept and not kept[-1].strip():
            kept.pop()
        kept.append(f"{key}  {reason}")
    path.write_text("\n".join(kept).rstrip("\n") + "\n")

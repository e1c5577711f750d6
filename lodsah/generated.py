"""Generated fixture files."""

import pathlib
import re
import sys


class CommitRecordError(ValueError):
    """A run folder whose commit record is missing or garbled."""


def write_or_check(text, out, module, check):
    """Write a generated file, or with check report whether it is current (exit status)."""
    out = pathlib.Path(out)
    if check:
        if not out.exists() or out.read_text() != text:
            print(f"{out} is stale; run python3 -m {module}", file=sys.stderr)
            return 1
        print(f"{out} is up to date")
        return 0
    out.write_text(text)
    print(f"wrote {out}")
    return 0


def read_commit_record(path):
    """Short commit of a make target's runs, with a note when the tree had uncommitted changes."""
    path = pathlib.Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CommitRecordError(f"no record of the commit the runs were made on: {error}") from None
    if not lines or not re.fullmatch(r"[0-9a-f]{40}", lines[0]):
        raise CommitRecordError(f"{path}: the first line is not a commit")
    return " ".join([lines[0][:12], *lines[1:]])

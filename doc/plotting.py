"""Pieces shared by the datasheet plots"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from fixture import drawn_core_ff  # noqa: E402


class PlotError(RuntimeError):
    pass


def checked(path, bench):
    """The path, once it is shown to exist."""
    print(f"reading {path}", flush=True)
    if not path.is_file():
        raise PlotError(f"{path} is missing (run the {bench} bench first)")
    return path


def netlist_kind(folder, bench):
    """Which integrator core a run simulated, from the cells it was given."""
    return "extracted core" if drawn_core_ff(checked(folder / "cells.spice", bench)) > 0 else "schematic core"


def write_block(path, begin, end, table):
    """Put a table between the file's two markers, which must each stand exactly once."""
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise PlotError(f"{path} has no single block between {begin} and {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{table}\n{end}{tail}")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def guarded(main, *errors):
    """Run a plot, turning an expected error into a plain message and exit status 1."""
    try:
        main()
    except (PlotError, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

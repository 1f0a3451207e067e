#!/usr/bin/env python3
# ============================================================================
# deck_run.py  Run a bench deck with retried analyses as a sign-off command
# ============================================================================
#
# Run as a sign-off command bench: python3 benches/deck_run.py DECK POST
#
# KLU fails an operating point of the extracted zt_pdly_1 now and then,
# and the deck runs such an analysis again (spice.retried). A failed try
# still prints ngspice errors, which void a deck bench, so this command runs
# the deck itself: it takes SIGNOFF_HEADER and SIGNOFF_NETLIST, adds the
# other cells that the deck instantiates from build/extracted, refuses every
# error that no successful retry covers, and hands run.log to POST, whose
# figures it prints.

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zatrim import spice  # noqa: E402

CELLS = ROOT / "build" / "extracted"


class DeckRunError(RuntimeError):
    pass


def instantiated(body):
    """Project cells that the deck instantiates, in order."""
    found = []
    for name in re.findall(r"(?im)^x\S*\s.*\s(zt_\w+)\s*$", body):
        if name.lower() not in found:
            found.append(name.lower())
    return found


def compose(deck, header, netlist, cells=CELLS):
    """The deck with the header, the given netlist and the other cells it needs."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DeckRunError("the deck has no title line")
    title, body = lines[0], "\n".join(lines[1:])
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist)}
    extra = []
    for name in instantiated(body):
        if name in defined:
            continue
        path = cells / f"{name}.spice"
        if not path.is_file():
            raise DeckRunError(f"the deck needs {name}, and there is no {path}")
        extra.append(path.read_text())
    return "\n".join([title, header, netlist, *extra, body]) + "\n"


def environment():
    try:
        return (pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                pathlib.Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as error:
        raise DeckRunError(f"{error.args[0]} is not set: run as a sign-off command bench") from None
    except OSError as error:
        raise DeckRunError(str(error)) from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: deck_run.py DECK POST", file=sys.stderr)
        return 2
    deck_path, post = (ROOT / argv[0]), (ROOT / argv[1])
    try:
        header, netlist, folder = environment()
        text = compose(deck_path.read_text(), header, netlist)
        output = spice.run(text, folder, "run")
    except (OSError, DeckRunError, spice.SpiceError) as error:
        print(f"deck_run: {error}", file=sys.stderr)
        return 1
    (folder / "run.log").write_text(output)
    result = subprocess.run([sys.executable, str(post), str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())

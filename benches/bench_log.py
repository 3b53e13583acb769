"""Deck output for the post scripts."""

import os
import re
import sys

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class Failure(Exception):
    pass


def read_text(arguments, script):
    """Return the deck's output and where it came from."""
    if len(arguments) > 1:
        raise Failure(f"give one file at most (usage: {script} [LOG])")
    if arguments:
        path = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    elif sys.stdin is None or sys.stdin.isatty():
        raise Failure(f"no input (usage: {script} [LOG], or the log on stdin)")
    else:
        return sys.stdin.read(), "stdin"
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read(), path
    except FileNotFoundError:
        raise Failure(f"no file {path}")
    except OSError as error:
        raise Failure(f"cannot read {path}: {error}")


def print_figures(values):
    """Print each figure as name = value, a float with every digit that reading back needs."""
    # Every digit is kept, so that no figure rounds onto a limit
    for name, value in values:
        print(f"{name} = {value!r}" if isinstance(value, float) else f"{name} = {value}")

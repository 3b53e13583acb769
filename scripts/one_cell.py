"""One cell per view file."""

import os
import sys


class Failure(Exception):
    pass


def spice_cell(lines):
    """Return the name of the one .subckt, closed by its .ends."""
    starts = []
    ends = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            starts.append(words[1] if len(words) > 1 else "")
        elif keyword == ".ends":
            ends.append(words[1] if len(words) > 1 else "")
    if not starts:
        raise Failure("no .subckt")
    if len(starts) > 1:
        raise Failure(f"{len(starts)} .subckt ({', '.join(starts)})")
    name = starts[0]
    if not name:
        raise Failure(".subckt without a name")
    if len(ends) != 1:
        raise Failure(f"{len(ends)} .ends for one .subckt")
    # SPICE names are case-blind; a bare .ends closes the open subckt
    if ends[0] and ends[0].lower() != name.lower():
        raise Failure(f".subckt {name} closed by .ends {ends[0]}")
    return name


def magic_cell(lines):
    """Check one Magic cell: a 'magic' header and one '<< end >>'."""
    if not lines or lines[0].strip() != "magic":
        raise Failure("first line is not 'magic'")
    headers = sum(1 for line in lines if line.strip() == "magic")
    ends = sum(1 for line in lines if line.strip() == "<< end >>")
    if headers != 1:
        raise Failure(f"{headers} 'magic' header lines")
    if ends != 1:
        raise Failure(f"{ends} '<< end >>' lines")
    return None


def xschem_cell(lines):
    """Check one xschem header line."""
    headers = sum(1 for line in lines if line.startswith("v {xschem version="))
    if headers != 1:
        raise Failure(f"{headers} xschem header lines")
    return None


def lef_cell(lines):
    """Return the name of the one MACRO, closed by its END."""
    macros = []
    closes = set()
    for line in lines:
        words = line.split()
        if words and words[0] == "MACRO":
            macros.append(words[1] if len(words) > 1 else "")
        elif len(words) == 2 and words[0] == "END":
            closes.add(words[1])
    if len(macros) != 1:
        raise Failure(f"{len(macros)} MACRO" + (f" ({', '.join(macros)})" if macros else ""))
    name = macros[0]
    if not name:
        raise Failure("MACRO without a name")
    if name not in closes:
        raise Failure(f"no END {name}")
    return name


READERS = {
    ".spice": spice_cell,
    ".mag": magic_cell,
    ".sym": xschem_cell,
    ".sch": xschem_cell,
    ".lef": lef_cell,
}


def check(path):
    """Return the cell name, or raise a Failure."""
    stem, extension = os.path.splitext(os.path.basename(path))
    reader = READERS.get(extension)
    if reader is None:
        raise Failure(f"not a view file (extension '{extension}')")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except UnicodeDecodeError:
        raise Failure("not UTF-8 text")
    except OSError as error:
        raise Failure(f"cannot read: {error.strerror or error}")
    if "\0" in text:
        raise Failure("not text (NUL bytes)")
    return reader(text.splitlines()) or stem


def main(folders):
    if not folders:
        print("one-cell: FAIL no folders given (usage: one_cell.py FOLDER...)")
        return 1
    checked = 0
    problems = 0
    for folder in folders:
        # List the folder
        if not os.path.isdir(folder):
            problems += 1
            print(f"one-cell: FAIL {folder}: no such folder", flush=True)
            continue
        try:
            entries = sorted(os.listdir(folder))
        except OSError as error:
            problems += 1
            print(f"one-cell: FAIL {folder}: cannot list: {error.strerror or error}", flush=True)
            continue
        if not entries:
            problems += 1
            print(f"one-cell: FAIL {folder}: no files", flush=True)
            continue
        # Check each file
        for entry in entries:
            path = os.path.join(folder, entry)
            checked += 1
            try:
                name = check(path)
            except Failure as error:
                problems += 1
                print(f"one-cell: FAIL {path}: {error}", flush=True)
            else:
                print(f"one-cell: PASS {path} ({name})", flush=True)
    if problems:
        print(f"one-cell: FAIL ({problems} problems, {checked} files)")
        return 1
    print(f"one-cell: PASS ({checked} files)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

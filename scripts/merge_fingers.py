"""Merge parallel MOS fingers of an extracted netlist."""

import math
import os
import re
import sys

USAGE = "usage: merge_fingers.py INPUT OUTPUT"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class Failure(Exception):
    pass


def number(text, where):
    """Return the value of a SPICE number, or raise a Failure."""
    match = VALUE.match(text)
    if not match:
        raise Failure(f"{where}: '{text}' is not a number")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise Failure(f"{where}: '{text}' is not finite")
    return value


def spice_lines(text, path):
    """Join continuation lines and return (line number, words) for each card."""
    cards = []
    for number_, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise Failure(f"{path}:{number_}: continuation with no card before it")
            cards[-1][1].extend(stripped[1:].split())
            continue
        cards.append((number_, stripped.split()))
    return cards


def finger(words, where):
    """Read one MOS card into a dict."""
    if len(words) < 6 or words[5] not in MOS:
        raise Failure(f"{where}: a MOS card needs four nets and then its model")
    name, drain, gate, source, bulk, model = words[:6]
    values = {}
    others = []
    for word in words[6:]:
        key, equals, text = word.partition("=")
        key = key.lower()
        if not equals or not key or not text:
            raise Failure(f"{where}: '{word}' is not a key=value parameter")
        if key in values or key in (other[0] for other in others):
            raise Failure(f"{where}: {key} given twice")
        if key in GEOMETRY or key == "m":
            values[key] = number(text, f"{where}: {key}")
        else:
            others.append((key, text))
    missing = [key for key in GEOMETRY if key not in values]
    if missing:
        raise Failure(f"{where}: {name} has no {', '.join(missing)}")
    if values["w"] <= 0 or values["l"] <= 0:
        raise Failure(f"{where}: {name} has a width or length that is not positive")
    if any(values[key] < 0 for key in ("ad", "as", "pd", "ps")):
        raise Failure(f"{where}: {name} has a negative junction area or perimeter")
    count = values.get("m", 1.0)
    if count < 1 or count != int(count):
        raise Failure(f"{where}: {name} has m={count!r}, not a whole count")
    return {
        "name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
        "model": model, "values": values, "count": int(count), "others": tuple(sorted(others)),
    }


def group_key(device):
    """Fingers that share all four nets, the size and the other parameters."""
    # Compare lengths in units of 0.1 pm, far under the 5 nm grid
    size = tuple(round(device["values"][key] * 1e13) for key in ("w", "l"))
    pair = tuple(sorted((device["drain"], device["source"])))
    return (device["model"], device["gate"], device["bulk"], pair, size, device["others"])


def junctions(devices):
    """Total junction area and perimeter on each net, and m times w on each gate."""
    area = {}
    perimeter = {}
    width = {}
    for device in devices:
        values, count = device["values"], device["count"]
        for net, area_key, perimeter_key in ((device["drain"], "ad", "pd"), (device["source"], "as", "ps")):
            area[net] = area.get(net, 0.0) + count * values[area_key]
            perimeter[net] = perimeter.get(net, 0.0) + count * values[perimeter_key]
        width[device["gate"]] = width.get(device["gate"], 0.0) + count * values["w"]
    return area, perimeter, width


def merge(devices):
    """Return one device for the fingers of one group."""
    first = devices[0]
    count = sum(device["count"] for device in devices)
    drain, source = first["drain"], first["source"]
    values = dict(first["values"])
    if drain == source:
        # Both ends lie on one net, so only the sum matters
        for key in ("ad", "as", "pd", "ps"):
            values[key] = sum(device["count"] * device["values"][key] for device in devices) / count
    else:
        area, perimeter, _ = junctions(devices)
        values["ad"], values["as"] = area[drain] / count, area[source] / count
        values["pd"], values["ps"] = perimeter[drain] / count, perimeter[source] / count
    values["m"] = count
    return dict(first, values=values, count=count)


def card(device):
    values = device["values"]
    words = [device["name"], device["drain"], device["gate"], device["source"], device["bulk"], device["model"]]
    words.append(f"ad={values['ad'] / 1e-12:.10g}p")
    words.append(f"pd={values['pd'] / 1e-6:.10g}u")
    words.append(f"as={values['as'] / 1e-12:.10g}p")
    words.append(f"ps={values['ps'] / 1e-6:.10g}u")
    words.append(f"w={values['w'] / 1e-6:.10g}u")
    words.append(f"l={values['l'] / 1e-6:.10g}u")
    words.extend(f"{key}={text}" for key, text in device["others"])
    if device["count"] > 1:
        words.append(f"m={device['count']}")
    return " ".join(words)


def close(first, second, what):
    """Raise a Failure where two per-net tables differ."""
    for net in sorted(set(first) | set(second)):
        a, b = first.get(net, 0.0), second.get(net, 0.0)
        if abs(a - b) > 1e-9 * max(abs(a), abs(b), 1e-30):
            raise Failure(f"the merge changed the {what} of net {net}: {a!r} against {b!r}")


def merge_netlist(text, path):
    """Return the merged netlist text and its counts."""
    cards = spice_lines(text, path)
    subckts = [words for _, words in cards if words[0].lower() == ".subckt"]
    ends = [words for _, words in cards if words[0].lower() == ".ends"]
    if len(subckts) != 1 or len(ends) != 1:
        raise Failure(f"{path}: needs exactly one .subckt and one .ends, found {len(subckts)} and {len(ends)}")
    if len(subckts[0]) < 2:
        raise Failure(f"{path}: the .subckt card has no name")
    if cards[0][1][0].lower() != ".subckt" or cards[-1][1][0].lower() != ".ends":
        raise Failure(f"{path}: a card stands outside the .subckt")
    name = subckts[0][1]

    # Read the cards and group the fingers
    fingers = []
    groups = {}
    order = []
    for number_, words in cards[1:-1]:
        where = f"{path}:{number_}"
        letter = words[0][0].upper()
        models = [word for word in words[1:] if "=" not in word]
        if letter == "X" and models and models[-1] in MOS:
            device = finger(words, where)
            fingers.append(device)
            key = group_key(device)
            if key not in groups:
                groups[key] = []
                order.append(("group", key))
            groups[key].append(device)
        elif letter in "XCR" and len(words) >= 3:
            order.append(("card", " ".join(words)))
        else:
            raise Failure(f"{where}: cannot read '{' '.join(words)}'")
    if not fingers:
        raise Failure(f"{path}: no {' or '.join(MOS)} card")

    # Write the merged devices where their first finger stood
    merged = []
    lines = [f"* {name}, extracted by Magic, parallel fingers merged by scripts/merge_fingers.py",
             " ".join(subckts[0])]
    for kind, item in order:
        if kind == "card":
            lines.append(item)
        else:
            device = merge(groups[item])
            merged.append(device)
            lines.append(card(device))
    lines.append(" ".join(ends[0]))

    # Check the totals that the model sees on every net
    before = junctions(fingers)
    after = junctions(merged)
    for what, first, second in zip(("junction area", "junction perimeter", "gate width"), before, after):
        close(first, second, what)
    counts = {"cell": name, "cards": len(cards) - 2, "fingers": len(fingers), "devices": len(merged)}
    return "\n".join(lines) + "\n", counts


def main(arguments):
    if len(arguments) != 2:
        print(f"merge: FAIL {USAGE}", file=sys.stderr, flush=True)
        return 1
    source, target = arguments
    try:
        try:
            with open(source, encoding="utf-8") as handle:
                text = handle.read()
        except (OSError, UnicodeDecodeError) as error:
            raise Failure(f"cannot read {source}: {error}")
        merged, counts = merge_netlist(text, source)
        os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
        partial = target + ".partial"
        with open(partial, "w", encoding="utf-8") as handle:
            handle.write(merged)
        os.replace(partial, target)
    except Failure as error:
        print(f"merge: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    others = counts["cards"] - counts["fingers"]
    print(f"merge: {counts['cell']}: {counts['fingers']} MOS fingers into {counts['devices']} devices, "
          f"{others} other cards kept, {target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

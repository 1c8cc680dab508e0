import math
import os
import re
import sys
from pathlib import Path

RAW = "noise_shares.raw"
FREQUENCIES = {1e3: "1k", 1e5: "100k"}
CELL = "xdut"
TOTALS = ("onoise_spectrum", "inoise_spectrum")

# ngspice names an element's contribution onoise.m.PATH for a MOS in a
# subcircuit, onoise_r.PATH for a resistor there and onoise_NAME at the top, and
# each noise source of an element adds a suffix to its element's name
TYPED = re.compile(r"[a-z]\.(.+)")


class RawError(ValueError):
    pass


def read_raw(path):
    """{name: [values]} of an ASCII raw file with real values."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise RawError(f"{path} has no Variables section")
    if header.get("Flags") != "real":
        raise RawError(f"{path} holds flags {header.get('Flags')!r}, not real values")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path} does not give its counts of variables and points") from None
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise RawError(f"{path}: unreadable variable line {line!r}")
        names.append(words[1])
    start = index + 1 + count
    if start >= len(lines) or lines[start].strip() != "Values:":
        raise RawError(f"{path} has no Values section after its {count} variables")
    numbers = []
    for line in lines[start + 1:]:
        words = line.split()
        if not words:
            continue
        # The first value of a point stands behind the point's index
        if len(words) == 2 and len(numbers) % count == 0:
            words = words[1:]
        if len(words) != 1:
            raise RawError(f"{path}: unreadable value line {line!r}")
        try:
            numbers.append(float(words[0]))
        except ValueError:
            raise RawError(f"{path}: {words[0]!r} is not a number") from None
    if len(numbers) != count * points:
        raise RawError(f"{path} holds {len(numbers)} values, not {count} variables at {points} points")
    return {name: numbers[position::count] for position, name in enumerate(names)}


def element_names(vectors):
    """{vector: figure name} of every element's total contribution. A vector
    that extends another one's name is a noise source within that element.
    Kit devices are subcircuits, so an element inside the cell is the
    subcircuit instance and its inner primitive is dropped."""
    names = [name for name in vectors if name not in ("frequency", *TOTALS)]
    known = set(names)
    found = {}
    for name in names:
        if any(name[:cut] in known and name[cut] in "._" for cut in range(len("onoise") + 1, len(name))):
            continue
        if not name.startswith(("onoise.", "onoise_")):
            raise RawError(f"the raw file holds {name!r}, which is no noise contribution")
        rest = name[len("onoise") + 1:]
        typed = TYPED.fullmatch(rest)
        path = (typed.group(1) if typed else rest).split(".")
        if path[0] != CELL:
            found[name] = "bench_" + "_".join(path)
            continue
        inside = path[1:-1] if len(path) > 2 else path[1:]
        if not inside:
            raise RawError(f"the raw file holds {name!r}, which names no element of the cell")
        found[name] = "_".join(part.removeprefix("x") for part in inside)
    return found


def shares(vectors):
    """{(element, frequency name): nV/rtHz at the input} and the totals.
    Contributions of one element add as powers."""
    for name in ("frequency", *TOTALS):
        if name not in vectors:
            raise RawError(f"the raw file lacks {name}")
    elements = element_names(vectors)
    found = {}
    for frequency, label in FREQUENCIES.items():
        column = [index for index, value in enumerate(vectors["frequency"]) if math.isclose(value, frequency)]
        if len(column) != 1:
            raise RawError(f"the raw file holds {len(column)} points at {frequency:g} Hz")
        point = column[0]
        output, referred = vectors["onoise_spectrum"][point], vectors["inoise_spectrum"][point]
        if not (output > 0 and referred > 0):
            raise RawError(f"the total noise at {frequency:g} Hz is not positive")
        powers = {}
        for vector, element in elements.items():
            powers[element] = powers.get(element, 0.0) + vectors[vector][point] ** 2
        if not powers:
            raise RawError("the raw file holds no contribution of any element")
        for element, power in powers.items():
            found[element, label] = math.sqrt(power) * referred / output * 1e9
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = shares(read_raw(folder / RAW))
    except RawError as error:
        print(f"Error: noise_shares: {error}")
        return 1
    for (element, label), value in sorted(found.items()):
        print(f"vn_{label}_nv_{element} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

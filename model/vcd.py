"""Reader of the one-bit VCD files that ngspice's eprvcd writes."""

from collections import namedtuple
from itertools import groupby
from pathlib import Path

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
MULTIPLIERS = ("1", "10", "100")
VALUES = "01xz"
KEYWORDS = {"$date", "$version", "$comment", "$timescale", "$scope", "$upscope", "$var",
            "$enddefinitions", "$dumpvars", "$dumpall", "$dumpon", "$dumpoff"}

Wave = namedtuple("Wave", "times values")


def _command(path, tokens, start):
    """The words of the command at tokens[start] and the index after its $end."""
    number, first = tokens[start]
    for index in range(start + 1, len(tokens)):
        token = tokens[index][1]
        if token == "$end":
            return [word for _, word in tokens[start + 1:index]], index + 1
        if token in KEYWORDS:
            raise ValueError(
                f"{path}:{number}: {first} is not closed by $end before the {token} of line {tokens[index][0]}")
    raise ValueError(f"{path}:{number}: the file ends inside {first}")


def _header(path, tokens):
    """Timescale in seconds, the wire name of each identifier and the index after $enddefinitions."""
    scale = None
    names = {}
    index = 0
    while index < len(tokens):
        number, token = tokens[index]
        if token in ("$date", "$version", "$comment", "$scope", "$upscope"):
            _, index = _command(path, tokens, index)
        elif token == "$timescale":
            words, index = _command(path, tokens, index)
            text = "".join(words)
            digits = text.rstrip("munpfs")
            unit = text[len(digits):]
            if digits not in MULTIPLIERS or unit not in UNITS:
                raise ValueError(f"{path}:{number}: timescale '{' '.join(words)}' is not understood")
            scale = int(digits) * UNITS[unit]
        elif token == "$var":
            words, index = _command(path, tokens, index)
            if len(words) != 4:
                raise ValueError(
                    f"{path}:{number}: $var needs a type, size, identifier and name, not '{' '.join(words)}'")
            kind, size, code, name = words
            if kind != "wire" or size != "1":
                raise ValueError(
                    f"{path}:{number}: {name} is a {kind} of size {size}, and only one-bit wires are read")
            if code in names:
                raise ValueError(f"{path}:{number}: identifier {code} is declared twice")
            if name in names.values():
                raise ValueError(f"{path}:{number}: wire {name} is declared twice")
            names[code] = name
        elif token == "$enddefinitions":
            _, index = _command(path, tokens, index)
            if scale is None:
                raise ValueError(f"{path}:{number}: no $timescale before $enddefinitions")
            if not names:
                raise ValueError(f"{path}:{number}: no wire before $enddefinitions")
            return scale, names, index
        else:
            raise ValueError(f"{path}:{number}: '{token}' is not a header command")
    raise ValueError(f"{path}: no $enddefinitions")


def read(path):
    """Change times, in seconds, and values ('0', '1', 'x' or 'z') of every wire, by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read: {error}") from None
    if not text.strip():
        raise ValueError(f"{path}: is empty")
    if not text.endswith("\n"):
        raise ValueError(f"{path}:{text.count(chr(10)) + 1}: the last line is cut off")

    tokens = [(number, token) for number, line in enumerate(text.split("\n"), 1) for token in line.split()]
    scale, names, index = _header(path, tokens)

    # value changes; those before the first time stamp are at time 0
    changes = {name: ([], []) for name in names.values()}
    time = 0
    block = False
    for number, token in tokens[index:]:
        if token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff") and not block:
            block = True
        elif token == "$end" and block:
            block = False
        elif token.startswith("#"):
            stamp = token[1:]
            if not stamp.isdigit():
                raise ValueError(f"{path}:{number}: '{token}' is not a time stamp")
            if int(stamp) < time:
                raise ValueError(f"{path}:{number}: time {stamp} goes back from {time}")
            time = int(stamp)
        elif token[0].lower() in VALUES:
            code = token[1:]
            if code not in names:
                raise ValueError(f"{path}:{number}: '{token}' names no declared identifier")
            times, values = changes[names[code]]
            times.append(time)
            values.append(token[0].lower())
        else:
            raise ValueError(f"{path}:{number}: '{token}' is not a one-bit value change")
    if block:
        raise ValueError(f"{path}: the file ends inside a $dump block")

    return {name: Wave([stamp * scale for stamp in times], values) for name, (times, values) in changes.items()}


def _steps(waves, names):
    """(time, changes) in time order, where the changes of one wire at one time keep their file order."""
    for name in names:
        if name not in waves:
            raise ValueError(f"the dump holds no wire {name}, only {', '.join(sorted(waves))}")
    events = sorted(
        (time, order, name, value)
        for name in names
        for order, (time, value) in enumerate(zip(*waves[name]))
    )
    for time, group in groupby(events, key=lambda event: event[0]):
        yield time, [(name, value) for _, _, name, value in group]


def sample(waves, clock, names):
    """Times of the clock's 0-to-1 changes and the wires' values just before each.

    The values are those after every change at earlier times, so a wire
    that changes at the same time as the clock gives its old value.
    """
    state = {name: "x" for name in [clock, *names]}
    times = []
    samples = {name: [] for name in names}
    for time, changes in _steps(waves, [clock, *names]):
        before = dict(state)
        state.update(changes)
        if before[clock] == "0" and state[clock] == "1":
            times.append(time)
            for name in names:
                samples[name].append(before[name])
    return times, samples


def words(waves, valid, bits):
    """Times of valid's 0-to-1 changes and the bus's word at each, bits given MSB first.

    The word is read after every change at that time, so bits that change
    with valid give their new value.
    """
    state = {name: "x" for name in [valid, *bits]}
    times = []
    values = []
    for time, changes in _steps(waves, [valid, *bits]):
        before = state[valid]
        state.update(changes)
        if before == "0" and state[valid] == "1":
            unknown = [name for name in bits if state[name] not in ("0", "1")]
            if unknown:
                raise ValueError(f"at {time:g} s, {', '.join(unknown)} of the word are not 0 or 1")
            times.append(time)
            values.append(int("".join(state[name] for name in bits), 2))
    return times, values

"""Reading the instance lines of our typed-out block netlists in the tests."""


def instances(text, ports, block):
    """Instance name to (cell, {pin: net}). `ports` gives each known cell's pins in order. Any line
    that is not a comment, the subcircuit's own header or end, or an instance of a known cell with
    all its pins and no parameter, is an error, as is an instance name used twice."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0] in (".subckt", ".ends"):
            continue
        if not words[0].upper().startswith("X") or words[-1] not in ports:
            raise ValueError(f"line {number}: not an instance of a {block} cell: {line!r}")
        pins = list(ports[words[-1]])
        if len(words) != len(pins) + 2 or "=" in line:
            raise ValueError(f"line {number}: {words[-1]} wants {len(pins)} nets: {line!r}")
        if words[0] in found:
            raise ValueError(f"line {number}: {words[0]} twice")
        found[words[0]] = (words[-1], dict(zip(pins, words[1:-1])))
    return found

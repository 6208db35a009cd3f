import re

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)")
COMMENT = re.compile(r"(^|\s)\$.*|;.*")


def number(word, error=ValueError):
    match = NUMBER.fullmatch(word.strip().lower())
    if not match:
        raise error(f"{word!r} is not a plain SPICE number")
    return float(match[1]) * SCALES[match[2]]


def logical_lines(text, error=ValueError):
    """Netlist lines without comments, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise error(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines

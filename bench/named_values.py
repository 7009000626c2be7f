import math
from pathlib import Path


def read_named_values(path, names, error, what, positive=False):
    """The numbers that a deck wrote to path as 'name value' lines, by name.

    Every name must come exactly once, as a finite number (a positive one if asked), and any
    other line fails with error.
    """
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise error(f"no {what}: {problem}") from None

    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in names:
            raise error(f"unreadable line in {path}: {line!r}")
        if words[0] in values:
            raise error(f"{words[0]} is read twice in {path}")
        try:
            value = float(words[1])
        except ValueError:
            raise error(f"{words[0]} is not a number in {path}: {words[1]!r}") from None
        if not math.isfinite(value):
            raise error(f"{words[0]} is not finite in {path}")
        if positive and value <= 0:
            raise error(f"{words[0]} must be a positive number in {path}, not {words[1]}")
        values[words[0]] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise error(f"missing {what} in {path}: {', '.join(missing)}")
    return values


def print_report(make_lines, error):
    """Prints the figure lines of a post script, or one error line; the exit status of the script."""
    try:
        lines = make_lines()
    except error as problem:
        print(f"Error: {problem}")
        return 1
    print("\n".join(lines))
    return 0

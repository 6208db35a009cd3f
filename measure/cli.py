import os
import sys
from pathlib import Path


def main(figures, argv=None):
    """Print the figures of one run folder, or exit non-zero and print none."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        directory = argv[0]
    elif os.environ.get("SIGNOFF_DIR"):
        directory = os.environ["SIGNOFF_DIR"]
    else:
        print("error: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 2

    try:
        values = figures(Path(directory))
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0

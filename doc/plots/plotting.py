"""Saving and error handling shared by the datasheet's plot scripts."""

import pathlib
import sys


def save(figure, output):
    figure.tight_layout()
    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    print(f"wrote {output}")


def run(main, name):
    """Run a script's main, turning a ValueError about its data into a message and exit status 1."""
    try:
        main()
    except ValueError as error:
        sys.exit(f"{name}: {error}")

import sys


class InputError(Exception):
    """A bad input that a command reports in one line."""


def run(main, argv=None):
    """Run a command's main, and turn a bad input into one line on stderr and exit status 2."""
    try:
        return main(argv)
    except InputError as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 2

from artsize.cli import InputError


class LayoutError(InputError, ValueError):
    """Sizes or geometry that a generator or template cannot draw."""

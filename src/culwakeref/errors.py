"""The one error type that the command line turns into a one-line message and exit 2."""


class InputError(ValueError):
    """A parameter, file or tool that the flow cannot use; nothing is written after it."""

"""The one error the characteriser raises for anything it cannot do; the command line prints it
and exits non-zero."""


class CharacteriseError(Exception):
    """A missing or garbled input, an unknown corner or kit, or a simulation that failed."""

"""The one error of the characteriser, printed by its command line."""


class CharacteriseError(Exception):
    """A missing or garbled input, an unknown corner or kit, or a simulation that failed."""

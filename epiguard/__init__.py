"""epiguard: the hardening and QA decks and the view writers of epiguard_decks, built on klayout.db (importable with the klayout module from PyPI)."""

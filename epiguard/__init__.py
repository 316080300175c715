"""epiguard: the hardening and QA decks and the view writers of the epiguard library."""

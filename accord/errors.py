class AccordError(Exception):
    """Anything that stops a command from running to its verdict; the command exits 2."""

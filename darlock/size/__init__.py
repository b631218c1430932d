class SizeError(RuntimeError):
    """A request, an input file or a run that a sizing command refuses."""

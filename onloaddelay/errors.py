"""Project errors"""


class ProjectError(RuntimeError):
    """A known fault of the input, the kit or a run, which the command line reports in one line."""

"""Reading the project's text inputs."""

from pathlib import Path


def read_text(path, error):
    """The text of a file, or an error of the given class that names the file."""
    try:
        return Path(path).read_text()
    except OSError as failure:
        raise error(f"{path}: cannot read ({failure.strerror})") from None

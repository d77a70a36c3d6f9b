"""Text files and tables of the project's own checks"""

from pathlib import Path


def read(path, error):
    """The text of a file; a missing or unreadable file raises error with one line."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise error(f"{path} missing") from None
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"{path} not readable ({reason})") from None


def columns(header, rows, left=0):
    """Rows of cells in aligned columns, the first left of them to the left and the rest to the right."""
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    lines = []
    for row in [header, *rows]:
        cells = [cell.ljust(width) if index < left else cell.rjust(width)
                 for index, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)

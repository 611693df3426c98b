# Sign-off configurations with their includes

import tomllib
from pathlib import Path

from measure.wrdata import MeasureError


def read_config(path, root):
    """Return [(file, table)] for a configuration and every file it includes, in reading order."""
    tables = []
    pending = [Path(path)]
    while pending:
        current = pending.pop(0)
        try:
            with open(Path(root) / current, "rb") as file:
                table = tomllib.load(file)
        except OSError as error:
            raise MeasureError(f"cannot read {current} ({error.strerror})") from None
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"cannot read {current}: {error}") from None
        tables.append((str(current), table))
        include = table.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
    return tables

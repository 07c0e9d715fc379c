import os
import sys
from pathlib import Path


def run(record, read, figures, argv=None, style=str):
    """Figures of the record named on the command line, or of RECORD in the sign-off run folder."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: SIGNOFF_DIR is not set and no record was named", file=sys.stderr)
            return 2
        path = Path(folder) / record
    try:
        results = figures(read(path))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {style(value)}")
    return 0

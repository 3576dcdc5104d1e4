# ==============================================================================
# post.py   Entry point shared by the bench post scripts
# ==============================================================================

import os
import sys

from .rawfile import RawError


def run_folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def run(main, name):
    """Run a post script's main and exit non-zero on any unreadable input,
    so the figure is never taken from a failed measurement."""
    try:
        main()
    except (RawError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)

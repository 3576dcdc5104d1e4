# ==============================================================================
# chop_offset_table.py   X and E over the draws, one line a corner
# ==============================================================================

import glob
import os
import re
import sys

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
NAMES = ["x_mv", "e_mv", "fine_reach_mv", "fine_cover"]


def figures(path):
    found = {}
    for line in open(path):
        match = FIGURE.match(line)
        if match and match.group(1) in NAMES:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in NAMES if name not in found]
    if missing:
        sys.exit(f"{path} has no {', '.join(missing)}")
    return found


def main(folder, corners):
    print(f"{'corner':<20} {'runs':>4} {'E nominal':>10} {'E least':>9} {'E most':>9} "
          f"{'|X| most':>9} {'reach':>7} {'cover':>7}")
    for corner in corners:
        logs = sorted(glob.glob(os.path.join(folder, corner, "spec", "chop_offset",
                                            f"{corner}*", "run.log")))
        nominal = os.path.join(folder, corner, "spec", "chop_offset", corner, "run.log")
        if nominal not in logs or len(logs) < 2:
            sys.exit(f"{corner}: no nominal run or no draws under {folder}")
        runs = [figures(path) for path in logs]
        errors = [run["e_mv"] for run in runs]
        print(f"{corner:<20} {len(runs):>4} {figures(nominal)['e_mv']:>10.3f} {min(errors):>9.3f} "
              f"{max(errors):>9.3f} {max(abs(run['x_mv']) for run in runs):>9.3f} "
              f"{min(run['fine_reach_mv'] for run in runs):>7.3f} "
              f"{max(run['fine_cover'] for run in runs):>7.3f}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])

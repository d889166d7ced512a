# ==============================================================================
# stamp.py: RUN file naming the commit and date of a signoff run
# ==============================================================================
"""python3 -m report.stamp commit          prints the commit of the work tree
python3 -m report.stamp write DIR COMMIT   writes DIR/RUN after a run"""

import datetime
import os
import subprocess
import sys

from report.run import SOURCES


def git(*words):
    result = subprocess.run(["git", *words], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else None


def commit():
    """Short commit of HEAD, '-dirty' when a run's sources differ from it."""
    head = git("rev-parse", "--short=7", "HEAD")
    if head is None:
        return "unknown"
    if git("status", "--porcelain", "--untracked-files=no", "--", *SOURCES):
        head += "-dirty"
    return head


def write(folder, name):
    if not os.path.isdir(folder):
        print(f"stamp: no run folder {folder}", file=sys.stderr)
        return 1
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    with open(os.path.join(folder, "RUN"), "w") as handle:
        handle.write(f"commit {name}\ndate {date}\n")
    return 0


def main(argv):
    if len(argv) == 2 and argv[1] == "commit":
        print(commit())
        return 0
    if len(argv) == 4 and argv[1] == "write":
        return write(argv[2], argv[3])
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))

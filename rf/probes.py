# ----------------------------------------------------------------------------
# probes.py      fail a run whose probes name missing nodes
# ----------------------------------------------------------------------------
"""ngspice reports a probe of a node that does not exist, then goes on with
the vector's old value, so a renamed instance would leave a figure taken from
another device. This script reads a run's log and fails on such a report.
"""

import argparse
import os
import re
import sys

MISSING = re.compile(r"vector (\S+) is not available or has zero length")
INVALID = re.compile(r'Error: RHS "(.*)" invalid')
NO_VECTOR = re.compile(r"no such vector as '?([^'\s]+)'?")


def missing_probes(log_text):
    """Names that the log reports as missing, in the order first met."""
    names = []
    for line in log_text.splitlines():
        for pattern in (MISSING, INVALID, NO_VECTOR):
            match = pattern.search(line)
            if match and match.group(1) not in names:
                names.append(match.group(1))
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--log", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    args = parser.parse_args(argv)
    try:
        with open(args.log) as handle:
            text = handle.read()
    except OSError as error:
        print(f"probes: cannot read the run's log: {error}")
        return 1
    names = missing_probes(text)
    for name in names:
        print(f"probes: missing node or vector {name}")
    print(f"missing_probes = {len(names)}")
    return 1 if names else 0


if __name__ == "__main__":
    sys.exit(main())

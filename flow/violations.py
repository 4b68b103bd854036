import re
import sys


def last_count(text, tag, pattern):
    """The count on the last line that carries the tag; that line must read as the pattern."""
    lines = [line.strip() for line in text.splitlines() if tag in line]
    if not lines:
        raise ValueError(f"no {tag} line")
    found = re.fullmatch(pattern, lines[-1])
    if not found:
        raise ValueError(f"unread {tag} line: {lines[-1]}")
    return int(found[1])


def violations(route_log):
    """Routing DRC violations after the last pass, plus nets that break the antenna rule."""
    routing = last_count(route_log, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
    antenna = last_count(route_log, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.")
    return routing + antenna


if __name__ == "__main__":
    with open(sys.argv[1]) as log:
        print(f"violations = {violations(log.read())}")

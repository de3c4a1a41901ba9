"""Pipes in shell scripts whose reader may leave before its writer is done.

Under pipefail a writer killed by SIGPIPE fails its pipeline, and set -e then ends
the script, depending on which process the scheduler runs first. Such readers are
head, grep -q or -m, sed with a q command, and awk programs that exit other than
with a failure status before their END block. Prints FILE:LINE READER for each.
"""
import re
import sys

READER = re.compile(r"(?<!\|)\|(?!\|)\s*(?:\\\n\s*)?(awk|sed|grep|head)\b((?:[^|'\n]|\\\n)*)('(?:[^']*)')?", re.S)


def readers(text):
    for match in READER.finditer(text):
        tool, options, program = match.group(1), match.group(2), (match.group(3) or "")
        line = text.count("\n", 0, match.start()) + 1
        if tool == "head":
            yield line, "head"
        elif tool == "grep" and re.search(r"(^|\s)-[A-Za-z]*[qm]", options):
            yield line, "grep -q or -m"
        elif tool == "sed" and re.search(r"[0-9/$]q\b", program):
            yield line, "sed q"
        elif tool == "awk":
            body = re.split(r"\bEND\s*\{", program)[0]
            for exit_call in re.finditer(r"\bexit\b\s*([^;}\s]*)", body):
                if exit_call.group(1) in ("", "0"):
                    yield line, "awk exit"
                    break


def main(paths):
    found = 0
    for path in paths:
        with open(path) as file:
            for line, reader in readers(file.read()):
                print(f"{path}:{line} {reader}")
                found += 1
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

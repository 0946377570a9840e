"""Writes a generated file, or with --check on the command line, fails where the committed one differs."""

import sys


def write_or_check(target, text, generator, sources):
    if "--check" in sys.argv[1:]:
        if not target.exists() or target.read_text() != text:
            sys.exit(f"{target.parent.name}/{target.name} is not what {generator} writes from {sources}; run it")
        print(f"{target.parent.name}/{target.name} matches {sources}")
        return
    target.write_text(text)

"""Pieces of the generated records in doc/: the commit a run was made on, and RST simple tables."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def source_commit(error=RuntimeError):
    """The short HEAD commit, with ' with local changes' where tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as failure:
        raise error(f"no git commit to name: {failure}") from None
    return head + (" with local changes" if changed else "")


def simple_table(header, rows):
    widths = [max(len(line[index]) for line in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in rows]
    lines.append(rule)
    return "\n".join(lines)

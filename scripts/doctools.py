import hashlib
import subprocess


def source_state(root, files, watched):
    """Commit, the uncommitted changes under the watched paths, and a digest of the files."""
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.relative_to(root).as_posix().encode() + b"\0" + path.read_bytes())
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", *watched], cwd=root, capture_output=True,
                                text=True, check=True).stdout.splitlines()
        changed = sorted(line[3:] for line in status if line.strip())
    except (OSError, subprocess.CalledProcessError):
        commit, changed = "unknown", []
    return commit, changed, digest.hexdigest()[:12]


def table(header, rows):
    """An rst simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]

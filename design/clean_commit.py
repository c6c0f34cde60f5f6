"""The commit that a generated record names, refused while tracked files other than its own outputs differ from it."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def clean_commit(*outputs):
    """The short hash of HEAD; a ValueError when a tracked file other than the outputs is changed."""
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if status.returncode != 0 or head.returncode != 0:
        raise ValueError(f"git cannot name the commit: {(status.stderr + head.stderr).strip()}")
    written = [Path(output).resolve() for output in outputs]
    own = {str(path.relative_to(ROOT)) for path in written if path.is_relative_to(ROOT)}
    changed = [line[3:] for line in status.stdout.splitlines() if line[3:] not in own]
    if changed:
        raise ValueError(f"commit first, the record names its commit; changed: {', '.join(changed)}")
    return head.stdout.strip()

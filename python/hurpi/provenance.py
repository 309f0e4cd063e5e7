"""Which tree a generated document was made from."""

import pathlib
import subprocess


def tree(root, output=None):
    """The commit under root, and whether tracked files other than the output differ from it."""
    root = pathlib.Path(root)
    exclude = [f":(exclude){pathlib.Path(output).resolve().relative_to(root.resolve())}"] if output else []
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                            text=True).stdout.strip() or "no commit"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", *exclude], cwd=root,
                             capture_output=True, text=True).stdout.strip()
    return f"the working tree over commit {commit}, with uncommitted changes" if changed else f"commit {commit}"

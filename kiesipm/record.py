"""What a design record outside sign-off was made from: the commit, and any uncommitted inputs."""

import subprocess


def source(root, inputs):
    """'commit abc1234', with the inputs that differ from it named, for a record's first line."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *inputs], cwd=root, capture_output=True,
                             text=True)
    if commit.returncode != 0 or changed.returncode != 0:
        raise SystemExit("git could not name the commit")
    text = f"commit {commit.stdout.strip()}"
    paths = sorted(line[3:] for line in changed.stdout.splitlines())
    if paths:
        text += f", with uncommitted changes in {', '.join(f'`{path}`' for path in paths)}"
    return text

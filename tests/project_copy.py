# Project copies for fault tests

import shutil
import subprocess

from osocvgen import config as cfg


def copy_project(folder):
    """Copy the checkout's files that git tracks or would track, as they stand in the working tree."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=cfg.ROOT,
                            capture_output=True, text=True, check=True).stdout

    # skip tracked files deleted from the working tree
    for name in filter(None, listed.split("\0")):
        source = cfg.ROOT / name
        if source.is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, folder / name)
    return folder


def apply_patch(patch, folder, dry_run=False):
    """Apply one fault patch with patch -p1 in folder and return the finished process."""
    command = ["patch", "-p1", "--batch", "--forward", *(["--dry-run"] if dry_run else []), "-i", str(patch)]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)

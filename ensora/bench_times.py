"""Prints how long each bench run of a sign-off run took, from the files it left in its run folder."""

import sys
from pathlib import Path


def main(folder="build/signoff/ensora"):
    runs = sorted(path.parent for path in Path(folder, "spec").glob("*/*/run.sp"))
    if not runs:
        raise SystemExit(f"{folder}: no bench runs found")
    print("bench run times (wall clock, from the run folder's files)")
    for run in runs:
        stamps = [path.lstat().st_mtime for path in run.iterdir() if path.is_file() or path.is_symlink()]
        print(f"  {run.parent.name:14s} {run.name:16s} {max(stamps) - min(stamps):7.1f} s")


if __name__ == "__main__":
    main(*sys.argv[1:])

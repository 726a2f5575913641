"""Tag a release: version from VERSION, release notes with the library's figures.

    python -m kitedge.release [--dry-run] [--notes FILE]      (make release [DRY_RUN=1])

Refuses, one line per row and exit status 1, while the shortfall list (shortfall.yaml)
holds a row: a release meets every figure it was asked for. Also refuses when the tag
exists, VERSION is malformed, reports/summary.md is not what `make summary` would write
now, or (unless --dry-run) the working tree has uncommitted changes. The notes (written
to build/release/v<VERSION>.md, and the annotation of tag v<VERSION>) take every figure
from the generated reports through kitedge.summary; nothing is typed by hand.
--dry-run writes the notes and says what it would tag, and tags nothing.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import shortfall, summary
from .tools import BUILD, REPO, cli

VERSION = REPO / "VERSION"


class ReleaseError(ValueError):
    pass


def _git(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=True)


def version() -> str:
    v = VERSION.read_text().strip() if VERSION.exists() else ""
    if not re.fullmatch(r"\d+\.\d+\.\d+", v):
        raise ReleaseError(f"VERSION must hold one version like 0.2.0, got {v!r}")
    return v


def notes(ver: str, commit: str) -> str:
    from .cells import CELLS
    libs = sorted(p.name for p in (REPO / "lib").glob("kitedge_*.lib"))
    L = [f"# Kitedge v{ver}", "",
         f"Commit {commit}. SkyWater SKY130 standard cells with Razor II flip-flops; every figure below is "
         "read from the generated reports (`python -m kitedge.summary`), each section names its source.", "",
         f"Cells ({len(CELLS)}): {', '.join(CELLS)}.", "",
         f"Views: lib/kitedge.lef, lib/kitedge_site.lef, {', '.join('lib/' + n for n in libs)}; "
         "schematics/, verilog/.", "",
         "Shortfall list: empty (every figure asked for is met).", ""]
    return "\n".join(L + summary.sections()) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dry-run", action="store_true", help="write the notes, tag nothing")
    ap.add_argument("--notes", type=Path, help="where to write the notes (default build/release/v<VERSION>.md)")
    a = ap.parse_args(argv)
    sf = shortfall.load()
    if sf.rows:
        for r in sf.rows:
            print(f"release refused: shortfall row {r.id}: {r.goal} (measured: {r.measured}; {r.asked})",
                  file=sys.stderr)
        return 1
    ver = version()
    tag = f"v{ver}"
    refuse = []
    if _git("rev-parse", "-q", "--verify", f"refs/tags/{tag}").returncode == 0:
        refuse.append(f"tag {tag} exists: raise VERSION")
    if not summary.OUT.exists() or summary.OUT.read_text() != summary.render():
        refuse.append("reports/summary.md is out of date: run `make summary` and commit it")
    dirty = _git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    if dirty and not a.dry_run:
        refuse.append("the working tree has uncommitted changes: commit them first")
    if refuse:
        for r in refuse:
            print(f"release refused: {r}", file=sys.stderr)
        return 1
    commit = _git("rev-parse", "--short", "HEAD").stdout.strip() + ("+changes" if dirty else "")
    out = a.notes or BUILD / "release" / f"{tag}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(notes(ver, commit))
    if a.dry_run:
        print(f"dry run: would tag {tag} at {commit} with the notes in {out}")
        return 0
    cp = _git("tag", "-a", tag, "-F", str(out))
    if cp.returncode != 0:
        print(f"release refused: git tag failed: {cp.stderr.strip()}", file=sys.stderr)
        return 1
    print(f"tagged {tag} at {commit}; notes {out}; push with `git push origin {tag}`")
    return 0


if __name__ == "__main__":
    cli(main)

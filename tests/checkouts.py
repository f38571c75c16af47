import shutil
import subprocess
from pathlib import Path

from accord import kits, playback, published

ROOT = Path(__file__).resolve().parent.parent


def git(root, *arguments):
    return subprocess.run(["git", "-c", "user.name=accord", "-c", "user.email=accord@localhost", *arguments],
                          cwd=root, check=True, capture_output=True, text=True).stdout.strip()


def knows_the_project(root):
    """A git checkout at root that reaches every commit of the project through its object store."""
    git(root, "init", "-q")
    objects = git(ROOT, "rev-parse", "--path-format=absolute", "--git-path", "objects")
    (Path(root) / ".git" / "objects" / "info" / "alternates").write_text(objects + "\n")
    return root


def committed_chains(root, corner):
    """The committed tables, chain cases and pending list in a checkout of their own."""
    for library in kits.LIBRARIES:
        path = published.published_path(root, corner, library)
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(published.published_path(ROOT, corner, library), path)
    shutil.copytree(ROOT / playback.CASES, root / playback.CASES)
    (root / published.PENDING).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / published.PENDING, root / published.PENDING)
    return knows_the_project(root)

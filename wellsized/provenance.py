import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import tools

ROOT = Path(__file__).resolve().parent.parent
FILE = "provenance.txt"
GIT_TIMEOUT = 60                    # s


class ProvenanceError(Exception):
    pass


@dataclass(frozen=True)
class Provenance:
    commit: str
    clean: bool

    @property
    def label(self):
        short = self.commit[:7]
        return f"commit {short}" if self.clean else f"commit {short} with uncommitted changes"


def git(arguments, root):
    try:
        status, stdout, stderr = tools.run(["git", *arguments], GIT_TIMEOUT, cwd=root, merge=False)
    except FileNotFoundError:
        raise ProvenanceError("git is not on PATH") from None
    except tools.Hung:
        raise ProvenanceError(f"git {' '.join(arguments)} did not finish within {GIT_TIMEOUT} s") from None
    if status != 0:
        raise ProvenanceError(f"git {' '.join(arguments)} exited with {status}: {stderr.strip()[-300:]}")
    return stdout


def current(root=ROOT):
    """The commit checked out in root, and whether its tree holds changes that are not committed."""
    commit = git(["rev-parse", "HEAD"], root).strip()
    if len(commit) != 40:
        raise ProvenanceError(f"git rev-parse HEAD printed {commit!r}, not a commit")
    changes = git(["status", "--porcelain"], root).strip()
    return Provenance(commit, not changes)


def write(folder, root=ROOT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = current(root)
    (folder / FILE).write_text(f"commit {found.commit}\nclean {'yes' if found.clean else 'no'}\n")
    return found


def read(folder):
    """The provenance that write left in folder; refuses a missing or garbled file."""
    path = Path(folder) / FILE
    if not path.is_file():
        raise ProvenanceError(f"{path} is missing, so the tree that built it is unknown; build it again")
    fields = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or words[0] not in ("commit", "clean") or words[0] in fields:
            raise ProvenanceError(f"{path}:{number}: cannot read {line!r}")
        fields[words[0]] = words[1]
    if set(fields) != {"commit", "clean"}:
        raise ProvenanceError(f"{path}: needs a commit line and a clean line")
    commit, clean = fields["commit"], fields["clean"]
    if len(commit) != 40 or any(letter not in "0123456789abcdef" for letter in commit):
        raise ProvenanceError(f"{path}: {commit!r} is not a commit")
    if clean not in ("yes", "no"):
        raise ProvenanceError(f"{path}: clean is {clean!r}, not yes or no")
    return Provenance(commit, clean == "yes")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wellsized.provenance",
                                     description="Record the commit and tree state that a build comes from.")
    parser.add_argument("folder", type=Path, help="build folder to write provenance.txt into")
    args = parser.parse_args(argv)
    try:
        found = write(args.folder)
    except ProvenanceError as error:
        print(f"provenance: {error}", file=sys.stderr)
        return 2
    print(f"{args.folder}: built from {found.label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

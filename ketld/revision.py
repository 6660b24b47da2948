# ==============================================================================
# revision.py : commit stamp for recorded results
# ==============================================================================

import subprocess

# files whose changes alter a recorded run
DESIGN = ("cells", "layout", "benches", "signoff", "ketld")


def revision(root, paths=DESIGN):
    """Short commit of the checkout at root, marked when files under paths have uncommitted changes."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", *paths)
    return head + (" with uncommitted changes" if changed else "")

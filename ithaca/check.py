"""Layout checks through signoff."""

import subprocess

from ithaca.project import CONFIG, Failure, require_tool


def check(root, groups):
    signoff = require_tool("signoff")
    if not (root / CONFIG).is_file():
        raise Failure(f"{CONFIG}: no such file")

    command = [signoff, "run", str(CONFIG), "--only", ",".join(groups)]
    status = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL).returncode

    # A signal shows as a negative status; report it the way a shell does.
    return status if status >= 0 else 128 - status

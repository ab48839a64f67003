import subprocess
from pathlib import Path


class SignoffError(Exception):
    pass


def run(cell, rc=False, only=None, root=Path(".")):
    """Make what is stale, then hand over to the machine's sign-off and return its exit status.

    Nothing is printed after the sign-off starts, so its verdict stays the last line.
    """
    root = Path(root)
    config = Path("signoff") / f"{cell}.toml"
    if not (root / config).is_file():
        raise SignoffError(f"no sign-off configuration {config}")
    try:
        made = subprocess.run(["make", cell], cwd=root)
    except FileNotFoundError:
        raise SignoffError("make is not on the PATH") from None
    if made.returncode != 0:
        return made.returncode

    command = ["signoff", "run", str(config)]
    if rc:
        command += ["-D", "parasitics=rc"]
    if only:
        command += ["--only", only]
    try:
        return subprocess.run(command, cwd=root).returncode
    except FileNotFoundError:
        raise SignoffError("signoff is not on the PATH") from None

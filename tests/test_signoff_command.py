import os
import subprocess
import sys

import pytest

from conftest import ROOT


def project(folder, recipe="@true", config="kind = [analog\n"):
    (folder / "signoff").mkdir()
    (folder / "Makefile").write_text(f"demo:\n\t{recipe}\n")
    if config is not None:
        (folder / "signoff" / "demo.toml").write_text(config)
    return folder


def raigm(folder, *args, path=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    done = subprocess.run([sys.executable, "-m", "raigm", "signoff", "demo", *args], cwd=folder,
                          capture_output=True, text=True, env=environment)
    return done.returncode, done.stdout.strip().split("\n")[-1], done.stdout + done.stderr


def fake_signoff(folder, verdict, status):
    bin = folder / "bin"
    bin.mkdir()
    script = bin / "signoff"
    script.write_text(f"#!/bin/sh\necho \"args: $*\"\necho \"{verdict}\"\nexit {status}\n")
    script.chmod(0o755)
    return bin


def test_unreadable_configuration_ends_with_the_signoff_error(tmp_path):
    status, last, text = raigm(project(tmp_path))
    assert status == 2, text
    assert last.startswith("SIGNOFF ERROR"), text


@pytest.mark.parametrize("verdict, status", [("SIGNOFF FAIL", 1), ("SIGNOFF OPEN", 0)])
def test_status_and_last_line_are_the_signoff_ones(tmp_path, verdict, status):
    bin = fake_signoff(tmp_path, verdict, status)
    assert raigm(project(tmp_path, config=""), path=bin)[:2] == (status, verdict)


def test_rc_and_only_reach_the_signoff(tmp_path):
    bin = fake_signoff(tmp_path, "SIGNOFF PARTIAL", 0)
    _, _, text = raigm(project(tmp_path, config=""), "--rc", "--only", "pex", path=bin)
    assert "args: run signoff/demo.toml -D parasitics=rc --only pex" in text


def test_failed_build_stops_before_the_signoff(tmp_path):
    bin = fake_signoff(tmp_path, "SIGNOFF PASS", 0)
    status, _, text = raigm(project(tmp_path, recipe="@exit 3"), path=bin)
    assert status != 0 and "SIGNOFF" not in text, text


def test_missing_configuration_fails(tmp_path):
    status, _, text = raigm(project(tmp_path, config=None))
    assert status == 1 and "no sign-off configuration signoff/demo.toml" in text, text

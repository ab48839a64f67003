"""The ngspice runner and the binary raw reader of the table and mismatch runs."""

import pytest

from raigm import spice

from conftest import CASES


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiny")
    spice.run((CASES / "tiny_raw.sp").read_text(), folder)
    return folder / "tiny.raw"


def test_a_raw_file_reads_back(tiny):
    vectors = spice.read_raw(tiny)
    assert list(vectors["v-sweep"]) == [0, 0.25, 0.5, 0.75, 1]
    assert vectors["b"] == pytest.approx([0, 0.1875, 0.375, 0.5625, 0.75])
    # 1 V across 4 kOhm draws 0.25 mA, which flows out of the source's positive node
    assert vectors["v1"] == pytest.approx([0, -0.0625e-3, -0.125e-3, -0.1875e-3, -0.25e-3])


def test_vector_names_lose_their_wrapping():
    assert spice.plain("i(@m.xm1.msky130_fd_pr__nfet_01v8_lvt[id])") == "@m.xm1.msky130_fd_pr__nfet_01v8_lvt[id]"
    assert spice.plain("V(V-SWEEP)") == "v-sweep"
    assert spice.plain("@m.xm1[gm]") == "@m.xm1[gm]"


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:-8], "bytes of data"),
    (lambda data: data + b"\0" * 8, "bytes of data"),
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "not a binary raw file"),
    (lambda data: data.replace(b"No. Points:", b"No. Pts:"), "no variable or point count"),
    (lambda data: data.replace(b"No. Variables: 3", b"No. Variables: 4"), "names 3 variables and counts 4"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "complex"),
    (lambda data: data.replace(b"\t1\t", b"\tx\t", 1), "garbled variable line"),
])
def test_a_damaged_raw_file_is_refused(tiny, tmp_path, damage, message):
    path = tmp_path / "damaged.raw"
    path.write_bytes(damage(tiny.read_bytes()))
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_raw(path)


def test_a_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="no raw file"):
        spice.read_raw(tmp_path / "none.raw")


def test_an_ngspice_error_fails_the_run(tmp_path):
    deck = "* unknown subcircuit\nX1 a 0 nokit_device\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(deck, tmp_path)


def test_a_note_on_stderr_does_not_split_an_echoed_line(tmp_path):
    # 4000 bytes of padding put the end of the stdout block inside the marker, and the source
    # stepping of op writes a note to stderr right after it
    marker = "marker " + "y" * 200 + " end"
    deck = "\n".join(["interleave", "V1 a 0 1", "R1 a 0 1k", ".option noopiter gminsteps=0", ".control",
                      f'echo "{"x" * 4000}"', f'echo "{marker}"', "op", ".endc", ".end", ""])
    output = spice.run(deck, tmp_path)
    assert marker in output.split("\n")
    assert "Note: Starting source stepping" in output


def test_missing_ngspice_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on the PATH"):
        spice.run("empty\n.end\n", tmp_path / "run")

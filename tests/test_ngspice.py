"""Tests of the ngspice wrapper."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ticab import measure
from ticab import ngspice as ngspice_module
from ticab.ngspice import NgSpice, NgSpiceError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_divider_with_alterparam(ngspice):
    ngspice.source(CASES / "divider.sp")
    assert any("circuit: resistor divider" in line.lower() for line in ngspice.lines)
    ngspice.command("op")
    assert ngspice.value("out") == pytest.approx(0.5, rel=1e-9)
    assert ngspice.value("v(out)") == pytest.approx(0.5, rel=1e-9)
    assert ngspice.value("i(v1)") == pytest.approx(-0.5e-3, rel=1e-9)

    # Change the top resistor and reload
    ngspice.command("alterparam rtop=3k")
    ngspice.command("reset")
    ngspice.command("op")
    assert ngspice.value("out") == pytest.approx(0.25, rel=1e-9)
    printed = ngspice.command("print v(out)")
    assert printed == ["v(out) = 2.500000e-01"]


def test_vectors_and_wrdata(ngspice, tmp_path):
    ngspice.source(CASES / "divider.sp")
    ngspice.command("ac lin 3 1 3")
    gain = ngspice.vector("out")
    assert np.iscomplexobj(gain) and len(gain) == 3
    assert np.allclose(gain, 0.5)

    # Written by ngspice, read back
    path = tmp_path / "ac.txt"
    for line in ("set wr_singlescale", "set wr_vecnames", f"wrdata {path} v(out) v(in)"):
        ngspice.command(line)
    data = measure.read_wrdata(path)
    assert np.iscomplexobj(data["v(out)"])
    assert np.allclose(data["v(out)"], 0.5)
    assert np.allclose(data["frequency"], [1.0, 2.0, 3.0])

    ngspice.command("dc v1 0 2 1")
    assert np.allclose(ngspice.vector("out"), [0.0, 0.5, 1.0])
    with pytest.raises(NgSpiceError, match="3 points"):
        ngspice.value("out")

@pytest.mark.parametrize(
    "line, message",
    [
        ("print v(nowhere)", "not available"),
        ("no_such_command_here", "no such command"),
        ("alterparam nothing=3", "not found"),
        ("let broken = 1 +", "invalid"),
        ("tran 1u 1m 0 2u 3u", "aborted"),
    ],
)
def test_errors_raise(ngspice, line, message):
    ngspice.source(CASES / "divider.sp")
    with pytest.raises(NgSpiceError, match=message):
        ngspice.command(line)


def test_missing_vector_and_deck(ngspice, tmp_path):
    ngspice.source(CASES / "divider.sp")
    ngspice.command("op")
    with pytest.raises(NgSpiceError, match="no such vector"):
        ngspice.vector("nowhere")
    with pytest.raises(FileNotFoundError):
        ngspice.source(tmp_path / "none.sp")
    spaced = tmp_path / "with space.sp"
    spaced.write_text((CASES / "divider.sp").read_text())
    with pytest.raises(ValueError, match="white space"):
        ngspice.source(spaced)


def test_one_per_process(ngspice):
    with pytest.raises(NgSpiceError, match="one NgSpice"):
        NgSpice()


def test_stopped_ngspice_refuses_commands():
    # quit stops the library for good, so it runs in a process of its own
    script = (
        "from ticab.ngspice import NgSpice, NgSpiceError\n"
        "spice = NgSpice()\n"
        "for line in ('quit', 'op'):\n"
        "    try:\n"
        "        spice.command(line)\n"
        "    except NgSpiceError as error:\n"
        "        print('raised', line)\n"
    )
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["raised quit", "raised op"]


# finding the library
def test_library_found_beside_ngspice(monkeypatch):
    monkeypatch.delenv("NGSPICE_LIBRARY", raising=False)
    assert Path(ngspice_module.find_library()).name.startswith("libngspice")


def test_library_named_but_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("NGSPICE_LIBRARY", str(tmp_path / "libngspice.so"))
    with pytest.raises(NgSpiceError, match="is not a file"):
        ngspice_module.find_library()


def test_library_nowhere(monkeypatch):
    monkeypatch.delenv("NGSPICE_LIBRARY", raising=False)
    monkeypatch.setattr(ngspice_module.shutil, "which", lambda name: None)
    monkeypatch.setattr(ngspice_module.ctypes.util, "find_library", lambda name: None)
    with pytest.raises(NgSpiceError, match="was not found"):
        ngspice_module.find_library()


def test_library_that_does_not_load(tmp_path):
    script = (
        "from ticab.ngspice import NgSpice, NgSpiceError\n"
        "try:\n"
        f"    NgSpice({str(tmp_path / 'garbled.so')!r})\n"
        "except NgSpiceError as error:\n"
        "    print('raised', 'cannot load' in str(error))\n"
    )
    (tmp_path / "garbled.so").write_text("not a library")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.stdout.strip() == "raised True", result.stderr


def test_kit_settings_are_read(monkeypatch, tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / "spinit").write_text("* start-up\nset ngbehavior=hsa\n\nset ng_nomodcheck\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert ngspice_module.kit_settings() == ["set ngbehavior=hsa", "set ng_nomodcheck"]


def test_kit_settings_missing_or_garbled(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NgSpiceError, match="missing"):
        ngspice_module.kit_settings()
    folder = tmp_path / "sky130A" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / "spinit").write_text("set ngbehavior=hsa\nsource elsewhere.spice\n")
    with pytest.raises(NgSpiceError, match="more than set"):
        ngspice_module.kit_settings()


def test_hspice_compatibility_is_on(ngspice):
    ngspice.source(CASES / "divider.sp")
    assert any("compatibility modes selected: hs a" in line.lower() for line in ngspice.lines)

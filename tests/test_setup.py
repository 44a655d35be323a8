# Python environments of make test

import os
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
FINDER = REPO / "tests" / "find_python.sh"


def fake_python(folder, name, version, modules=True):
    """A stand-in interpreter that reports a version and, unless told not to, imports every module."""
    path = folder / name
    imports = "exit 0" if modules else "exit 1"
    path.write_text(f"""#!/bin/sh
case "$2" in
  *version_info*) echo "{version}" ;;
  import*) {imports} ;;
  *) exit 3 ;;
esac
""")
    path.chmod(0o755)
    return path


def find(*arguments, path=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}/usr/bin{os.pathsep}/bin"
    print(f"find_python.sh {' '.join(map(str, arguments))}", flush=True)
    return subprocess.run(["sh", str(FINDER), *map(str, arguments)], capture_output=True, text=True, env=environment)


def kpex(*candidates, path):
    return find("--least", "3.12", "--for", "klayout-pex 0.6.12", "--variable", "KPEX_BASE_PYTHON", *candidates, path=path)


def test_first_qualifying_candidate_is_taken(tmp_path):
    fake_python(tmp_path, "python3", "3.11")
    fake_python(tmp_path, "python3.13", "3.13")
    fake_python(tmp_path, "python3.12", "3.12")
    result = kpex("python3", "python3.14", "python3.13", "python3.12", path=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(tmp_path / "python3.13")


def test_least_version_passes_and_one_below_fails(tmp_path):
    fake_python(tmp_path, "python3.12", "3.12")
    fake_python(tmp_path, "python3.11", "3.11")
    assert kpex("python3.12", path=tmp_path).stdout.strip() == str(tmp_path / "python3.12")
    result = kpex("python3.11", path=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "python3.11 (" in result.stderr and "is Python 3.11" in result.stderr


def test_newer_major_version_qualifies(tmp_path):
    fake_python(tmp_path, "python4", "4.0")
    assert kpex("python4", path=tmp_path).returncode == 0


def test_no_qualifying_candidate_is_refused_with_each_reason(tmp_path):
    fake_python(tmp_path, "python3", "3.11")
    result = kpex("python3", "python3.99", path=tmp_path)
    assert result.returncode == 1
    assert "klayout-pex 0.6.12 needs Python 3.12 or later, and no candidate qualifies" in result.stderr
    assert "is Python 3.11" in result.stderr
    assert "python3.99: not found" in result.stderr
    assert "KPEX_BASE_PYTHON=..." in result.stderr


def test_interpreter_without_a_module_is_refused(tmp_path):
    fake_python(tmp_path, "python3", "3.13", modules=False)
    result = find("--least", "3.11", "--for", "the upclat environment", "--variable", "BASE_PYTHON",
                  "--module", "klayout.db", "python3", path=tmp_path)
    assert result.returncode == 1
    assert "cannot import klayout.db" in result.stderr


def test_garbled_interpreter_is_refused(tmp_path):
    garbled = tmp_path / "python3"
    garbled.write_text("#!/bin/sh\necho banana\n")
    garbled.chmod(0o755)
    result = kpex("python3", path=tmp_path)
    assert result.returncode == 1
    assert "does not run as a Python interpreter" in result.stderr


@pytest.mark.parametrize("arguments", [
    [],
    ["--least", "3.12", "--for", "x", "python3"],
    ["--least", "three", "--for", "x", "--variable", "V", "python3"],
    ["--bogus", "python3"],
])
def test_bad_usage_is_refused(arguments):
    result = find(*arguments)
    assert result.returncode == 2
    assert result.stderr.startswith("find_python.sh:")


# The Makefile's refusals, which must leave no environment behind
def make(tmp_path, *arguments):
    print(f"make {' '.join(arguments)}", flush=True)
    return subprocess.run(["make", "-s", "-C", str(REPO), *arguments], capture_output=True, text=True)


def test_make_refuses_a_named_old_interpreter_for_kpex(tmp_path):
    old = fake_python(tmp_path, "python3.11", "3.11")
    venv = tmp_path / "kpex-venv"
    result = make(tmp_path, "kpex-venv", f"KPEX_BASE_PYTHON={old}", f"KPEX_VENV={venv}")
    assert result.returncode != 0
    assert "klayout-pex 0.6.12 needs Python 3.12 or later" in result.stderr
    assert "is Python 3.11" in result.stderr
    assert not venv.exists()


def test_make_refuses_a_missing_interpreter_for_kpex(tmp_path):
    venv = tmp_path / "kpex-venv"
    result = make(tmp_path, "kpex-venv", f"KPEX_BASE_PYTHON={tmp_path / 'none'}", f"KPEX_VENV={venv}")
    assert result.returncode != 0
    assert f"{tmp_path / 'none'}: not found" in result.stderr
    assert not venv.exists()


def test_make_refuses_an_interpreter_without_klayout_for_the_package(tmp_path):
    bare = fake_python(tmp_path, "python3", "3.13", modules=False)
    venv = tmp_path / "venv"
    result = make(tmp_path, "venv", f"BASE_PYTHON={bare}", f"VENV={venv}")
    assert result.returncode != 0
    assert "the upclat environment needs Python 3.11 or later" in result.stderr
    assert "cannot import klayout.db yaml" in result.stderr
    assert not venv.exists()


def test_stale_environment_is_rebuilt_from_an_interpreter_outside_it(tmp_path):
    """A rebuild removes the old environment first, so its own interpreter, first on PATH, must not be the base."""
    venv = tmp_path / "venv"
    (venv / "bin").mkdir(parents=True)
    fake_python(venv / "bin", "python3", "3.13")
    system = tmp_path / "system"
    system.mkdir()
    fake_python(system, "python3", "3.13")
    environment = dict(os.environ, PATH=f"{venv / 'bin'}{os.pathsep}{system}{os.pathsep}/usr/bin{os.pathsep}/bin")
    print(f"make venv VENV={venv}, with a stale environment first on PATH", flush=True)
    result = subprocess.run(["make", "-s", "-C", str(REPO), "venv", f"VENV={venv}"], capture_output=True, text=True,
                            env=environment)
    assert f"with {system / 'python3'} into {venv}" in result.stdout, result.stdout + result.stderr
    assert result.returncode != 0
    assert not venv.exists()

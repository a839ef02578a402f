# ------------------------------------------------------------------
# test_pcell_temp.py   parallel PCell loads and private temporary folders
# ------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile

import klayout.db as db
import pytest

from taivo.layout import pdk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LOAD = "from taivo.layout import pdk; pdk.library(); print('loaded')"


def _env(tmpdir):
    env = dict(os.environ)
    env["PYTHONPATH"] = ROOT
    env["TMPDIR"] = str(tmpdir)
    return env


def _start(args, tmpdir, cwd):
    return subprocess.Popen([sys.executable, *args], cwd=cwd, env=_env(tmpdir),
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def _finish(processes):
    results = []
    for process in processes:
        out, err = process.communicate(timeout=300)
        results.append((process.returncode, out, err))
    return results


# ------------------------------------------------------------------
# Builds at once in one shared TMPDIR
# ------------------------------------------------------------------
def test_parallel_loads_in_one_tmpdir(tmp_path):
    shared = tmp_path / "shared"
    shared.mkdir()
    for round_index in range(8):
        processes = [_start(["-c", LOAD], shared, tmp_path) for _ in range(4)]
        for returncode, out, err in _finish(processes):
            assert returncode == 0, f"round {round_index}: {out}{err}"
            assert "loaded" in out
    assert list(shared.iterdir()) == []


def test_parallel_unit_builds_write_equal_gds(tmp_path):
    shared = tmp_path / "shared"
    shared.mkdir()
    reference = None
    for round_index in range(3):
        runs = []
        for k in range(3):
            folder = tmp_path / f"r{round_index}-{k}"
            folder.mkdir()
            args = ["-m", "taivo.blocks.vcsel_unit",
                    "--spice", str(folder / "u.spice"), "--gds", str(folder / "u.gds")]
            runs.append((folder, _start(args, shared, folder)))
        results = _finish([process for _, process in runs])
        for (folder, _), (returncode, out, err) in zip(runs, results):
            assert returncode == 0, f"{folder.name}: {out}{err}"
            layout = db.Layout()
            layout.read(str(folder / "u.gds"))
            if reference is None:
                reference = layout
            else:
                assert db.LayoutDiff().compare(reference, layout, db.LayoutDiff.Silent), folder.name
    assert list(shared.iterdir()) == []


# ------------------------------------------------------------------
# Private folder
# ------------------------------------------------------------------
def test_kit_files_stay_out_of_caller_tmpdir(tmp_path):
    # a folder under the kit's fixed file name makes any write there fail
    caller = tmp_path / "caller"
    caller.mkdir()
    (caller / "via_stack_code_pre.py").mkdir()
    returncode, out, err = _finish([_start(["-c", LOAD], caller, tmp_path)])[0]
    assert returncode == 0, out + err
    assert sorted(path.name for path in caller.iterdir()) == ["via_stack_code_pre.py"]


def test_private_tempdir_is_fresh_and_removed(tmp_path, monkeypatch):
    caller = tmp_path / "caller"
    caller.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(caller))
    monkeypatch.setenv("TMPDIR", str(caller))
    with pdk.private_tempdir() as first:
        assert tempfile.gettempdir() == first
        assert os.environ["TMPDIR"] == first
        assert os.path.dirname(first) == str(caller)
        with pdk.private_tempdir() as second:
            assert second != first
        assert not os.path.exists(second)
        assert tempfile.gettempdir() == first
    assert not os.path.exists(first)
    assert tempfile.gettempdir() == str(caller)
    assert os.environ["TMPDIR"] == str(caller)
    assert list(caller.iterdir()) == []


def test_private_tempdir_restores_an_unset_tmpdir(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    monkeypatch.delenv("TMPDIR", raising=False)
    with pdk.private_tempdir():
        assert "TMPDIR" in os.environ
    assert "TMPDIR" not in os.environ


def test_private_tempdir_is_removed_after_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    with pytest.raises(RuntimeError):
        with pdk.private_tempdir() as path:
            raise RuntimeError("kit code failed")
    assert not os.path.exists(path)
    assert tempfile.gettempdir() == str(tmp_path)


def test_private_tempdir_without_a_parent_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path / "missing"))
    with pytest.raises(pdk.KitError, match="no temporary folder"):
        with pdk.private_tempdir():
            pass

# =============================================================================
# test_generated.py  --  committed generated files against their generators
# =============================================================================

import importlib
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

GENERATORS = ["gen_arrays", "gen_leaves", "gen_convert_deck"]


def generate(name, folder):
    """Run one generator into folder; return the relative paths it wrote."""
    module = importlib.import_module(name)
    generated = importlib.import_module("generated")
    assert generated.main(module.outputs, name, ["--out", str(folder)]) == 0
    written = {path.relative_to(folder).as_posix() for path in folder.rglob("*") if path.is_file()}
    assert written == set(module.outputs()), f"{name} wrote {sorted(written)}"
    return sorted(written)


def stale(paths, generated, committed):
    problems = []
    for path in paths:
        target = committed / path
        if not target.is_file():
            problems.append(f"{path} is missing")
        elif target.read_bytes() != (generated / path).read_bytes():
            problems.append(f"{path} differs from its generator")
    return problems


def copy_committed(paths, folder, skip=()):
    for path in paths:
        if path in skip:
            continue
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / path, folder / path)


# ---------------------------------------------------------------- committed files

@pytest.mark.parametrize("name", GENERATORS)
def test_committed_files_match_generator(tmp_path, name):
    module = importlib.import_module(name)
    before = {path: (ROOT / path).stat().st_mtime_ns
              for path in module.outputs() if (ROOT / path).exists()}

    paths = generate(name, tmp_path / "generated")
    problems = stale(paths, tmp_path / "generated", ROOT)
    assert not problems, f"rerun tools/{name}.py: " + "; ".join(problems)

    after = {path: (ROOT / path).stat().st_mtime_ns for path in before}
    assert after == before, "the generator wrote into the repository"


# ---------------------------------------------------------------- the comparison can fail

@pytest.mark.parametrize("name", GENERATORS)
def test_altered_copy_is_reported(tmp_path, name):
    paths = generate(name, tmp_path / "generated")
    copy = tmp_path / "copy"
    copy_committed(paths, copy)

    # one byte changed, length kept, so only the content comparison can see it
    altered = copy / paths[-1]
    body = bytearray(altered.read_bytes())
    middle = len(body) // 2
    body[middle] = ord("#") if body[middle] != ord("#") else ord("*")
    altered.write_bytes(bytes(body))

    assert f"{paths[-1]} differs from its generator" in stale(paths, tmp_path / "generated", copy)


@pytest.mark.parametrize("name", GENERATORS)
def test_missing_committed_file_is_reported(tmp_path, name):
    paths = generate(name, tmp_path / "generated")
    copy = tmp_path / "copy"
    copy_committed(paths, copy, skip={paths[0]})

    assert f"{paths[0]} is missing" in stale(paths, tmp_path / "generated", copy)

import copy
import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from accord import cli, grid, models, nldm, published, reference, workers

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
PS = 1e-12


def committed_model(library, cell, corner=CORNER):
    return json.loads(grid.committed_path(ROOT, corner, library, cell).read_text())


def checkout(path, cells, corner=CORNER, pending="accord:release:other   a reason\n"):
    """A checkout with the committed rows and models of the given cells, keyed by library."""
    for library, names in cells.items():
        source = grid.reference_table(ROOT, corner, library).read_text().splitlines()
        kept = [line for line in source if line.startswith(("#", "release,"))
                or any(f"__{name}," in line for name in names)]
        table = grid.reference_table(path, corner, library)
        table.parent.mkdir(parents=True, exist_ok=True)
        table.write_text("\n".join(kept) + "\n")
        for name in names:
            target = grid.committed_path(path, corner, library, name)
            target.parent.mkdir(parents=True, exist_ok=True)
            # compact JSON, so that a file rewritten from the build can be told from the one placed here
            target.write_text(json.dumps(committed_model(library, name, corner)) + "\n")
    (path / "signoff").mkdir(exist_ok=True)
    (path / "signoff" / "pending").write_text(pending)
    return path


def committed_files(root):
    return {path: path.read_bytes() for path in sorted((root / grid.FOLDER).rglob("*.json"))}


def place(build, library, cell, model, corner=CORNER):
    path = grid.model_path(build, corner, library, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(model if isinstance(model, str) else grid._compact(model))
    return path


@pytest.fixture
def no_git(monkeypatch):
    monkeypatch.setattr(published, "stale", lambda commit, root, files=None: [])


@pytest.fixture
def started(monkeypatch):
    """Worker batches that a command started, none of which runs."""
    batches = []
    monkeypatch.setattr(workers, "run", lambda jobs, limit, since: batches.append(jobs) or jobs)
    return batches


# grid checks its inputs before any worker starts

@pytest.mark.parametrize("committed", ["missing", "truncated"])
def test_grid_repeat_refuses_a_missing_or_truncated_committed_model_before_any_worker(tmp_path, capsys, started,
                                                                                      committed):
    root = checkout(tmp_path / "root", {HD: ["inv_1"]})
    path = grid.committed_path(root, CORNER, HD, "inv_1")
    if committed == "missing":
        path.unlink()
    else:
        text = grid.committed_path(ROOT, CORNER, HD, "inv_1").read_text()
        path.write_text(text[:len(text) // 2])
    earlier = place(tmp_path / "build", HD, "inv_1", committed_model(HD, "inv_1"))
    before = earlier.read_bytes()

    assert cli.main(["grid", "--build", str(tmp_path / "build"), "--library", HD, "--cells", "inv_1", "--repeat",
                     "--reference", str(root), "--root", str(root), "--jobs", "1"]) == 2
    error = capsys.readouterr().err
    assert started == []
    assert earlier.read_bytes() == before
    assert str(path) in error
    if committed == "truncated":
        assert f"{path}:" in error and "not valid JSON" in error


def test_grid_refuses_a_cell_without_committed_rows_before_any_worker(tmp_path, capsys, started):
    root = checkout(tmp_path / "root", {HD: ["inv_1"]})
    earlier = place(tmp_path / "build", HD, "nand2_1", committed_model(HD, "nand2_1"))
    before = earlier.read_bytes()

    assert cli.main(["grid", "--build", str(tmp_path / "build"), "--library", HD, "--cells", "nand2_1",
                     "--reference", str(root), "--jobs", "1"]) == 2
    error = capsys.readouterr().err
    assert started == []
    assert earlier.read_bytes() == before
    assert str(grid.reference_table(root, CORNER, HD)) in error and f"{HD}__nand2_1" in error


def test_grid_refuses_a_corner_without_committed_reference_data_before_any_worker(tmp_path, capsys, started):
    root = checkout(tmp_path / "root", {HD: ["inv_1"]})
    corner = "ss_n40C_1v44"
    earlier = place(tmp_path / "build", HD, "inv_1", committed_model(HD, "inv_1", corner), corner)
    before = earlier.read_bytes()

    assert cli.main(["grid", "--build", str(tmp_path / "build"), "--corner", corner, "--library", HD,
                     "--cells", "inv_1", "--reference", str(root), "--jobs", "1"]) == 2
    error = capsys.readouterr().err
    assert started == []
    assert earlier.read_bytes() == before
    assert str(grid.reference_table(root, corner, HD)) in error


def finished_grid(monkeypatch, written):
    """A grid run whose workers write the given models, each keyed (library, cell)."""
    def run_grid(build, corner, pairs, jobs, reference_root, invocation, since=None, repeat=False):
        results = []
        for library, cell in pairs:
            place(build, library, cell, written[(library, cell)], corner)
            job = workers.Job(name=f"grid {library} {cell}", command=[], folder=grid.model_path(
                build, corner, library, cell).parent, outputs=(grid.MODEL,), status=0)
            results.append((library, cell, job))
        return results

    monkeypatch.setattr(grid, "run_grid", run_grid)
    monkeypatch.setattr(workers, "check_libngspice", lambda: "libngspice.so")


def missed(model):
    model = copy.deepcopy(model)
    worst = model["arcs"][0]["gate"]["worst"]
    worst.update(ratio=1.25, pct=-6.25)
    model["arcs"][0]["gate"]["passes"] = False
    return model


@pytest.mark.parametrize("miss", [False, True])
def test_grid_prints_the_unseen_point_verdict_of_every_cell(tmp_path, capsys, monkeypatch, miss):
    root = checkout(tmp_path / "root", {HD: ["inv_1"]})
    model = committed_model(HD, "inv_1")
    finished_grid(monkeypatch, {(HD, "inv_1"): missed(model) if miss else model})

    assert cli.main(["grid", "--build", str(tmp_path / "build"), "--library", HD, "--cells", "inv_1",
                     "--reference", str(root), "--jobs", "1"]) == (1 if miss else 0)
    out, error = capsys.readouterr()
    ratio = 1.25 if miss else model["arcs"][0]["gate"]["worst"]["ratio"]
    assert (f"unseen points {HD}__inv_1 {CORNER}: {0 if miss else 1} of 1 arcs within 5 % or 2 ps, worst "
            f"{ratio:.3f} of the bound") in out
    assert ("miss A:- fall delay" in error) is miss


def test_grid_reports_a_miss_of_a_listed_cell_and_passes(tmp_path, capsys, monkeypatch):
    root = checkout(tmp_path / "root", {HD: ["inv_1"]}, pending=f"accord:liberty:{HD}/inv_1   left out\n")
    finished_grid(monkeypatch, {(HD, "inv_1"): missed(committed_model(HD, "inv_1"))})
    assert cli.main(["grid", "--build", str(tmp_path / "build"), "--library", HD, "--cells", "inv_1",
                     "--reference", str(root), "--root", str(root), "--jobs", "1"]) == 0
    assert "miss A:- fall delay" in capsys.readouterr().err


# publish-models checks every model of the build before it writes one

def test_publish_models_writes_every_model_of_a_checked_build(tmp_path, capsys, no_git):
    root = checkout(tmp_path / "root", {HD: ["inv_1", "nand2_1"]})
    build = tmp_path / "build"
    for cell in ("inv_1", "nand2_1"):
        place(build, HD, cell, committed_model(HD, cell))

    assert cli.main(["publish-models", "--build", str(build), "--library", HD, "--root", str(root)]) == 0
    out = capsys.readouterr().out
    for cell in ("inv_1", "nand2_1"):
        written = grid.committed_path(root, CORNER, HD, cell)
        assert written.read_bytes() == grid.model_path(build, CORNER, HD, cell).read_bytes()
        assert f"wrote {written}" in out


def test_publish_models_writes_nothing_when_a_later_model_is_garbled(tmp_path, capsys, no_git):
    root = checkout(tmp_path / "root", {HD: ["inv_1", "nand2_1"]})
    build = tmp_path / "build"
    place(build, HD, "inv_1", committed_model(HD, "inv_1"))
    text = grid._compact(committed_model(HD, "nand2_1"))
    garbled = place(build, HD, "nand2_1", text[:len(text) // 3])
    before = committed_files(root)

    assert cli.main(["publish-models", "--build", str(build), "--library", HD, "--root", str(root)]) == 2
    assert committed_files(root) == before
    assert f"{garbled}:" in capsys.readouterr().err


def edited_training(model, scale=1.10):
    model = copy.deepcopy(model)
    model["arcs"][0]["surfaces"]["rise"]["delay"]["values"][2][3] *= scale
    return model


@pytest.mark.parametrize("fault, code, reason", [
    ("inv_1 in the nand2_1 folder", 2, "cell reads"),
    ("hd model in the hdll folder", 2, "library reads"),
    ("no arcs", 2, "no arcs"),
    ("table value times 1.10", 1, "training rise delay"),
])
def test_publish_models_applies_the_model_checks_before_writing(tmp_path, capsys, no_git, fault, code, reason):
    root = checkout(tmp_path / "root", {HD: ["inv_1", "nand2_1"], HDLL: ["inv_1"]})
    build = tmp_path / "build"
    place(build, HD, "inv_1", committed_model(HD, "inv_1"))
    if fault == "inv_1 in the nand2_1 folder":
        wrong = place(build, HD, "nand2_1", committed_model(HD, "inv_1"))
    elif fault == "hd model in the hdll folder":
        wrong = place(build, HDLL, "inv_1", committed_model(HD, "inv_1"))
    elif fault == "no arcs":
        wrong = place(build, HD, "nand2_1", {**committed_model(HD, "nand2_1"), "arcs": []})
    else:
        wrong = place(build, HD, "nand2_1", edited_training(committed_model(HD, "nand2_1")))
    before = committed_files(root)

    assert cli.main(["publish-models", "--build", str(build), "--root", str(root)]) == code
    error = capsys.readouterr().err
    assert committed_files(root) == before
    assert str(wrong) in error and reason in error


# an edited committed value is a problem that names its place

def worst_place(record):
    """Unseen point number (from 1), edge and quantity of the stored worst of an arc."""
    worst = record["gate"]["worst"]
    [number] = [index for index, (slew, load) in enumerate(record["unseen"]["points"])
                if math.isclose(slew, worst["slew"], rel_tol=1e-9) and math.isclose(load, worst["load"], rel_tol=1e-9)]
    return number, worst["edge"], worst["quantity"]


def edited_unseen(model, scale, at_worst):
    model = copy.deepcopy(model)
    record = model["arcs"][0]
    number, edge, quantity = worst_place(record)
    if not at_worst:
        # the largest delay away from the worst point, where 6 % puts the lookup past the stored worst
        edge, quantity = ("rise" if edge == "fall" else "fall"), "delay"
        values = record["unseen"]["direct"][edge][quantity]
        number = max(range(len(values)), key=lambda index: abs(values[index]))
    record["unseen"]["direct"][edge][quantity][number] *= scale
    return model, f"{edge} {quantity} at unseen point {number + 1}"


EDITS = {
    "unseen worst times 1.03": lambda model: edited_unseen(model, 1.03, True),
    "unseen worst times 0.97": lambda model: edited_unseen(model, 0.97, True),
    "unseen other times 1.06": lambda model: edited_unseen(model, 1.06, False),
    "table value times 1.10": lambda model: (edited_training(model), "training rise delay at"),
}


@pytest.mark.parametrize("edit", sorted(EDITS))
@pytest.mark.parametrize("command", ["check-models", "grid-report"])
def test_an_edited_committed_value_fails_with_its_place(tmp_path, capsys, no_git, edit, command):
    root = checkout(tmp_path, {HD: ["inv_1"]})
    model, place_named = EDITS[edit](committed_model(HD, "inv_1"))
    path = grid.committed_path(root, CORNER, HD, "inv_1")
    path.write_text(json.dumps(model))
    output = tmp_path / "grid.md"

    arguments = ["--root", str(root), "--library", HD] + (["--output", str(output)] if command == "grid-report" else [])
    assert cli.main([command, *arguments]) == 1
    error = capsys.readouterr().err
    assert f"{path}: A:- {place_named}" in error
    assert not output.exists()


def test_an_edit_at_a_point_other_than_the_worst_can_pass(tmp_path, no_git):
    model = committed_model(HD, "inv_1")
    record = model["arcs"][0]
    number = worst_place(record)[0]
    directs = record["unseen"]["direct"]
    # the smallest value, where the 2 ps part of the bound keeps the edited point below the stored worst
    edge, quantity, other = min(((edge, quantity, index) for edge in grid.EDGES for quantity in grid.QUANTITIES
                                 for index in range(len(directs[edge][quantity])) if index != number),
                                key=lambda place: abs(directs[place[0]][place[1]][place[2]]))
    directs[edge][quantity][other] *= 1.01
    root = checkout(tmp_path, {HD: ["inv_1"]})
    grid.committed_path(root, CORNER, HD, "inv_1").write_text(json.dumps(model))
    assert models.check(root, CORNER, [HD])[0] == []


# check-models refuses what it cannot check

def test_check_models_stops_on_a_run_commit_that_git_does_not_know(tmp_path, capsys):
    root = checkout(tmp_path, {HD: ["inv_1"]})
    subprocess.run(["git", "init", "--quiet", str(root)], check=True)
    model = committed_model(HD, "inv_1")
    model["generated_by"] = re.sub(r"at commit [0-9a-f]+", "at commit 0123456789ab", model["generated_by"])
    assert "0123456789ab" in model["generated_by"]
    path = grid.committed_path(root, CORNER, HD, "inv_1")
    path.write_text(json.dumps(model))

    assert cli.main(["check-models", "--root", str(root), "--library", HD]) == 2
    error = capsys.readouterr().err
    assert str(path) in error and "0123456789ab" in error


@pytest.mark.parametrize("cell", ["inv_99", "nor3_1"])
def test_check_models_refuses_a_cell_that_it_cannot_compare(tmp_path, capsys, no_git, cell):
    root = checkout(tmp_path / "root", {HD: ["inv_1"]})
    place(tmp_path / "build", HD, "inv_1", committed_model(HD, "inv_1"))
    assert cli.main(["check-models", "--root", str(root), "--library", HD, "--build", str(tmp_path / "build"),
                     "--cells", cell]) == 2
    assert cell in capsys.readouterr().err


def test_check_models_refuses_cells_without_a_build(tmp_path, capsys, no_git):
    root = checkout(tmp_path, {HD: ["inv_1"]})
    assert cli.main(["check-models", "--root", str(root), "--library", HD, "--cells", "inv_1"]) == 2
    assert "--build" in capsys.readouterr().err


def test_check_models_refuses_a_build_folder_that_grid_is_writing(tmp_path, capsys, monkeypatch, no_git):
    root = checkout(tmp_path / "root", {HD: ["inv_1"]})
    build = tmp_path / "build"
    checked = []
    monkeypatch.setattr(models, "check", lambda *arguments, **options: checked.append(arguments) or ([], []))
    with reference.locked([reference.library_folder(build, CORNER, HD)]):
        assert cli.main(["check-models", "--root", str(root), "--library", HD, "--build", str(build),
                         "--cells", "inv_1"]) == 2
    assert "another accord command is writing" in capsys.readouterr().err
    assert checked == []

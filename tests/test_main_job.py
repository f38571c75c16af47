import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from accord import characterise, cli, grid, models, published, reference, workers
from tests.checkouts import git
from tests.test_liberty import checkout as liberty_checkout, plant_other_corner_miss
from tests.test_model_commands import checkout, committed_model, place
from tests.test_reference import hand_build

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
OTHER = "ss_n40C_1v44"
HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
FAILING = Path(__file__).resolve().parent / "cases" / "main-job" / "inv_1-fails.patch"
# a cell that no committed table, model, library, chain or configuration names
UNNAMED = "inv_2"


def build_table(build, library, cells, root=ROOT):
    """A build's reference.csv holding the committed rows of the cells, as extract writes it."""
    lines = published.published_path(root, CORNER, library).read_text().splitlines()
    rows = [line for line in lines if line.startswith("release,") or any(f"__{cell}," in line for cell in cells)]
    path = reference.reference_path(build, CORNER, library)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(line.split(",", 1)[1] for line in rows) + "\n")
    return path


@pytest.fixture
def started(monkeypatch):
    batches = []
    monkeypatch.setattr(workers, "run", lambda jobs, limit, since: batches.append(jobs) or jobs)
    monkeypatch.setattr(workers, "check_libngspice", lambda: "libngspice.so")
    return batches


# lines from the build's own rows

def test_the_rows_of_a_worker_give_the_lines_of_its_reference_csv(tmp_path):
    build = hand_build(tmp_path, cells=("inv_1",))
    rows = reference.recompute(build, CORNER, HD)
    path = reference.reference_path(build, CORNER, HD)
    written = grid.reference_lines(grid.written_rows(path, rows), f"{HD}__inv_1")
    read = grid.reference_lines(grid.build_rows(path), f"{HD}__inv_1")
    assert set(written) == set(read) == {("A", "", "rise"), ("A", "", "fall")}
    for key in written:
        for quantity in grid.QUANTITIES:
            assert written[key][quantity] == read[key][quantity]


@pytest.mark.parametrize("text", ["", "x", "nan"])
def test_a_build_row_without_a_number_fails_with_its_line(tmp_path, text):
    build = hand_build(tmp_path, cells=("inv_1",))
    path = reference.reference_path(build, CORNER, HD)
    header, *lines = path.read_text().splitlines()
    fields = lines[1].split(",")
    fields[header.split(",").index("t1_ps")] = text
    path.write_text("\n".join([header, lines[0], ",".join(fields), *lines[2:]]) + "\n")
    with pytest.raises(grid.GridError, match=f"{path}:3: t1_ps of {HD}__inv_1 A when - fall is '{text}'"):
        grid.build_rows(path)


# the grid stage alone

def test_grid_reads_the_reference_data_of_its_build(tmp_path, started):
    build = tmp_path / "build"
    build_table(build, HD, ["inv_1"])
    assert cli.main(["grid", "--build", str(build), "--library", HD, "--cells", "inv_1", "--jobs", "1"]) == 2
    [[job]] = started
    assert "--reference" not in job.command and "--repeat" not in job.command


def test_grid_without_reference_data_in_its_build_starts_no_worker(tmp_path, started, capsys):
    build = tmp_path / "build"
    assert cli.main(["grid", "--build", str(build), "--library", HD, "--cells", "inv_1", "--jobs", "1"]) == 2
    assert started == []
    assert str(reference.reference_path(build, CORNER, HD)) in capsys.readouterr().err


def test_grid_refuses_a_build_without_rows_of_the_cell(tmp_path, started, capsys):
    build = tmp_path / "build"
    path = build_table(build, HD, ["inv_1"])
    assert cli.main(["grid", "--build", str(build), "--library", HD, "--cells", "nand2_1", "--jobs", "1"]) == 2
    assert started == []
    assert f"{path}: no rows of {HD}__nand2_1" in capsys.readouterr().err


def test_grid_repeat_takes_the_committed_points_of_its_root(tmp_path, started):
    root = checkout(tmp_path / "root", {HD: ["inv_1"]})
    build = tmp_path / "build"
    build_table(build, HD, ["inv_1"])
    arguments = ["grid", "--build", str(build), "--library", HD, "--cells", "inv_1", "--repeat", "--jobs", "1"]
    assert cli.main([*arguments, "--root", str(root)]) == 2
    [[job]] = started
    assert job.command[job.command.index("--repeat") + 1] == str(root.resolve())

    grid.committed_path(root, CORNER, HD, "inv_1").unlink()
    assert cli.main([*arguments, "--root", str(root)]) == 2
    assert len(started) == 1


# model files of a run

def stamped(model, generated_by):
    return {**model, "generated_by": generated_by}


@pytest.mark.parametrize("commit, publishes", [("0123456789ab", True),
                                               ("0123456789ab with uncommitted changes", False)])
def test_only_a_model_of_a_clean_checkout_is_published(tmp_path, monkeypatch, capsys, commit, publishes):
    monkeypatch.setattr(published, "stale", lambda commit, root, files=None: [])
    root = checkout(tmp_path / "root", {HD: ["inv_1"]})
    before = grid.committed_path(root, CORNER, HD, "inv_1").read_bytes()
    place(tmp_path / "build", HD, "inv_1", stamped(committed_model(HD, "inv_1"),
                                                   f"`accord run --cells inv_1` at commit {commit}; do not edit"))
    status = cli.main(["publish-models", "--build", str(tmp_path / "build"), "--library", HD, "--root", str(root)])
    assert status == (0 if publishes else 2)
    assert (grid.committed_path(root, CORNER, HD, "inv_1").read_bytes() != before) is publishes
    if not publishes:
        assert "uncommitted changes" in capsys.readouterr().err


@pytest.mark.parametrize("generated_by, fresh, passes", [
    ("`accord run --cells inv_1` at commit 0123456789ab; do not edit", False, True),
    ("`accord run --cells inv_1` at commit 0123456789ab with uncommitted changes; do not edit", True, True),
    ("`accord run --cells inv_1` at commit 0123456789ab with uncommitted changes; do not edit", False, False),
    ("`accord runs --cells inv_1` at commit 0123456789ab; do not edit", True, False),
    ("`accord run --cells inv_1` at commit outside a git checkout; do not edit", True, False),
])
def test_a_model_names_its_run_and_commit(tmp_path, generated_by, fresh, passes):
    path = place(tmp_path / "build", HD, "inv_1", stamped(committed_model(HD, "inv_1"), generated_by))
    table = published.read_table(published.published_path(ROOT, CORNER, HD))
    lines = grid.reference_lines(table, f"{HD}__inv_1")
    if passes:
        models.check_model(path, HD, CORNER, "inv_1", lines, fresh=fresh)
    else:
        with pytest.raises(grid.GridError, match=str(path)):
            models.check_model(path, HD, CORNER, "inv_1", lines, fresh=fresh)


# the main job with its workers stubbed

def modelled(models_of, passing):
    """Workers that leave raw data and the given model of each passing cell, and fail every other cell."""
    def fake(build, corner, pairs, jobs, since=None, stamp=None):
        results = []
        for library, cell in pairs:
            if cell not in passing:
                results.append({"library": library, "cell": cell, "status": "failed", "error": "planted"})
                continue
            folder = reference.cell_folder(build, corner, library, cell)
            (folder / reference.RAW).write_text(json.dumps({"cell": f"{library}__{cell}"}))
            place(build, library, cell, models_of[cell], corner)
            results.append({"library": library, "cell": cell, "status": "ok"})
        return results
    return fake


@pytest.fixture
def main_job(monkeypatch):
    monkeypatch.setattr(workers, "check_libngspice", lambda: "libngspice.so")
    monkeypatch.setattr(cli, "prove", lambda build, corner, libraries, cells=None: 0)

    def run(build, root, models_of, passing, cells):
        def extract(build, corner, libraries, cells=None):
            return [build_table(build, HD, cells[HD])]
        monkeypatch.setattr(characterise, "characterise", modelled(models_of, passing))
        monkeypatch.setattr(cli, "extract", extract)
        return cli.main(["run", "--build", str(build), "--library", HD, "--root", str(root), "--cells", *cells])
    return run


def test_a_model_on_the_build_rows_of_a_cell_that_no_checkout_holds_is_written(tmp_path, main_job):
    root = liberty_checkout(tmp_path / "root", cells=["nand3_1"])
    assert not grid.committed_path(root, CORNER, HD, "inv_1").exists()
    own = {**committed_model(HD, "inv_1"), "reference": grid.own_reference(CORNER, HD)}
    assert main_job(tmp_path / "build", root, {"inv_1": own}, ["inv_1"], ["inv_1"]) == 0
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in (tmp_path / "build" / CORNER / f"{HD}.lib").read_text()

    # the same model made on the committed table has no lines in a checkout without inv_1
    committed = {**own, "reference": f"runs/reference/{HD}.{CORNER}.csv"}
    assert main_job(tmp_path / "other", root, {"inv_1": committed}, ["inv_1"], ["inv_1"]) == 2


@pytest.mark.parametrize("listed", [False, True])
def test_a_miss_at_another_committed_corner_leaves_a_fresh_cell_out(tmp_path, main_job, capsys, listed):
    pending = f"accord:liberty:{HD}/inv_1   misses at {OTHER}\n" if listed else "accord:release:other   a reason\n"
    root = liberty_checkout(tmp_path / "root", cells=["inv_1", "nand3_1"], pending=pending)
    plant_other_corner_miss(root, 1.001)
    fresh = {cell: {**committed_model(HD, cell), "reference": grid.own_reference(CORNER, HD)}
             for cell in ("inv_1", "nand3_1")}
    assert main_job(tmp_path / "build", root, fresh, ["inv_1", "nand3_1"], ["nand3_1", "inv_1"]) == (0 if listed else 1)
    text = (tmp_path / "build" / CORNER / f"{HD}.lib").read_text()
    assert 'cell ("sky130_fd_sc_hd__nand3_1")' in text and 'cell ("sky130_fd_sc_hd__inv_1")' not in text
    err = capsys.readouterr().err
    assert f"left out {HD}__inv_1: {OTHER} unseen points A:- fall delay" in err
    assert ("is not in signoff/pending" in err) is not listed


# the main job from a clean clone

def clone_of_the_tree(target):
    """A clone of the checkout that carries the tree's own changes, so that it runs the code under test."""
    subprocess.run(["git", "clone", "-q", str(ROOT), str(target)], check=True, capture_output=True)
    changes = subprocess.run(["git", "diff", "HEAD", "--binary"], cwd=ROOT, check=True, capture_output=True).stdout
    if changes:
        subprocess.run(["git", "apply"], cwd=target, input=changes, check=True, capture_output=True)
    untracked = git(ROOT, "ls-files", "--others", "--exclude-standard", "--", "accord").split()
    for name in untracked:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target / name)
    return target


def run_in(clone, build, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(clone))
    return subprocess.run([sys.executable, "-m", "accord", "run", "--build", str(build), *arguments], cwd=clone,
                          env=environment, capture_output=True, text=True)


def commit_of(clone):
    head = git(clone, "rev-parse", "--short=12", "HEAD")
    return f"{head} with uncommitted changes" if git(clone, "status", "--porcelain", "--untracked-files=no") else head


@pytest.fixture(scope="module")
def fresh_cell(tmp_path_factory):
    clone = clone_of_the_tree(tmp_path_factory.mktemp("clean") / "clone")
    build = clone.parent / "build"
    return clone, build, run_in(clone, build, "--library", HDLL, "--cells", UNNAMED, "--jobs", "1")


@pytest.mark.spice
def test_a_cell_that_no_committed_file_names_gets_its_model_and_verdict(fresh_cell):
    clone, build, finished = fresh_cell
    named = subprocess.run(["git", "grep", "-l", "-e", f"{HDLL}__{UNNAMED}", "-e", f"hdll/{UNNAMED}", "--", "libs",
                            "runs", "signoff", "sta", "synth", "Makefile"], cwd=clone, capture_output=True, text=True)
    assert named.stdout == ""
    assert finished.returncode == 0, finished.stderr
    assert finished.stderr.startswith(f"accord: {HDLL} inv_1 joins the run")

    model = grid.read_model(grid.model_path(build, CORNER, HDLL, UNNAMED))
    assert (model["cell"], model["corner"], model["reference"]) == (f"{HDLL}__{UNNAMED}", CORNER,
                                                                      grid.own_reference(CORNER, HDLL))
    assert model["generated_by"].endswith(f"at commit {commit_of(clone)}; do not edit")
    assert all(record["gate"]["passes"] for record in model["arcs"])
    assert (f"unseen points {HDLL}__{UNNAMED} {CORNER}: 1 of 1 arcs within 5 % or 2 ps, worst "
            f"{model['arcs'][0]['gate']['worst']['ratio']:.3f} of the bound") in finished.stdout
    assert f'cell ("{HDLL}__{UNNAMED}")' in (build / CORNER / f"{HDLL}.lib").read_text()


@pytest.mark.spice
def test_a_main_job_loads_the_models_once_per_cell(fresh_cell):
    _, build, finished = fresh_cell
    assert finished.returncode == 0, finished.stderr
    for cell in ("inv_1", UNNAMED):
        assert grid.read_model(grid.model_path(build, CORNER, HDLL, cell))["cost"]["model_loads"] == 1
        assert reference.read_raw(reference.raw_path(build, CORNER, HDLL, cell))["model_loads"] == 1


@pytest.mark.spice
def test_a_failed_cell_is_listed_and_the_other_gets_its_model_and_liberty(tmp_path):
    clone = clone_of_the_tree(tmp_path / "clone")
    subprocess.run(["git", "apply", str(FAILING)], cwd=clone, check=True, capture_output=True)
    build = tmp_path / "build"
    finished = run_in(clone, build, "--library", HDLL, "--cells", UNNAMED, "--jobs", "1")

    assert finished.returncode == 2
    lines = finished.stderr.strip().splitlines()
    assert any(line.startswith(f"accord: failed {HDLL} inv_1: ") and f"{HDLL}__inv_1: planted ring failure" in line
               for line in lines)
    assert lines[-1].startswith("accord: 1 of 2 cells could not be characterised")
    assert not reference.raw_path(build, CORNER, HDLL, "inv_1").exists()

    model = grid.read_model(grid.model_path(build, CORNER, HDLL, UNNAMED))
    assert model["generated_by"].endswith("with uncommitted changes; do not edit")
    text = (build / CORNER / f"{HDLL}.lib").read_text()
    assert f'cell ("{HDLL}__{UNNAMED}")' in text and f'cell ("{HDLL}__inv_1")' not in text
    header, _ = reference.read_reference(reference.reference_path(build, CORNER, HDLL))
    assert "t1_ps" in header and "g" not in header

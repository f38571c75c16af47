import tomllib
from pathlib import Path

from accord import cli

ROOT = Path(__file__).resolve().parent.parent


def test_bench_takes_a_short_name_with_its_library(capsys, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert cli.main(["bench", "inv_1", "--library", "sky130_fd_sc_hd"]) == 2
    # past the name, the bench stops only because signoff has not set its environment
    assert "runs under signoff, which sets SIGNOFF_*" in capsys.readouterr().err


def test_bench_refuses_a_short_name_alone_and_a_full_name_of_another_library(capsys):
    assert cli.main(["bench", "inv_1"]) == 2
    assert "--library must name its library" in capsys.readouterr().err
    assert cli.main(["bench", "sky130_fd_sc_hd__inv_1", "--library", "sky130_fd_sc_hdll"]) == 2
    assert "is not in sky130_fd_sc_hdll" in capsys.readouterr().err
    assert cli.main(["bench", "inv_1", "--library", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


def readme_rows():
    rows = {}
    for line in (ROOT / "README.md").read_text().splitlines():
        if line.startswith("| `accord "):
            usage = line.split("`")[1]
            rows[usage.split()[1]] = usage
    return rows


def test_the_readme_gives_every_option_of_every_command():
    parser = cli.parser()
    [commands] = [action for action in parser._actions if getattr(action, "choices", None)]
    public = commands.metavar.strip("{}").split(",")
    rows = readme_rows()
    missing = []
    for name in public:
        if name not in rows:
            missing.append(f"{name}: no row")
            continue
        for action in commands.choices[name]._actions:
            for option in action.option_strings:
                if option.startswith("--") and option != "--help" and option not in rows[name]:
                    missing.append(f"{name} {option}")
    assert missing == []


def test_every_folder_of_the_package_is_a_listed_package():
    settings = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]
    folders = sorted(".".join(path.relative_to(ROOT).parts) for path in (ROOT / "accord").rglob("*")
                     if path.is_dir() and path.name != "__pycache__")
    assert sorted(settings["packages"]) == sorted(["accord", *folders])
    # a flat layout named so lets an editable install use a plain path entry, without setuptools' warning
    assert settings["package-dir"] == {"": "."}

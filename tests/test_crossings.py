# ------------------------------------------------------------------
# test_crossings.py   pulse-bench table of the corner crossings
# ------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import pytest

from taivo.sim import crossings

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "crossings"
LIMITS  = ROOT / "signoff" / "vcsel_driver.limits.toml"
DRIVER  = ROOT / "signoff" / "vcsel_driver.toml"
CONFIG  = ROOT / "signoff" / "studies" / "crossings.toml"
PASSING = (CASES / "pass.txt").read_text()

WANTED = {
    "tt_low":     ("tt", 3.0, 27,  None),
    "ss_cold":    ("ss", 3.0, -40, "bcs"),
    "ff_hot_low": ("ff", 3.0, 125, "wcs"),
    "ss_wcs":     ("ss", 3.0, 125, "wcs"),
    "ff_bcs":     ("ff", 3.3, -40, "bcs"),
}


# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------
def run_folder(root, name, text=PASSING):
    """An --out folder of signoff sim at corner name, holding text as the post log."""
    folder = root / name
    log = crossings.log_path(folder)
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return folder


def with_value(figure, value, text=PASSING):
    changed, count = re.subn(rf"(?m)^{figure} = .*$", f"{figure} = {value!r}", text)
    assert count == 1
    return changed


def locked_rows():
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["figure"].split(".")[1]: row for row in rows if row["figure"].startswith("pulse.")}


def run(capsys, *folders, limits=LIMITS):
    status = crossings.main(["--limits", str(limits), *map(str, folders)])
    return status, capsys.readouterr().out


def row_of(out, name):
    return next(line for line in out.splitlines() if line.startswith(f"| {name} "))


# ------------------------------------------------------------------
# Limits and verdicts
# ------------------------------------------------------------------
def test_passing_log_gives_every_figure(tmp_path, capsys):
    status, out = run(capsys, run_folder(tmp_path, "tt_low"))
    assert status == crossings.PASSED
    assert "0.4756 pass" in row_of(out, "tt_low")
    assert "| 360.2 " in row_of(out, "tt_low")
    assert "miss" not in out


@pytest.mark.parametrize("figure", sorted(locked_rows()))
def test_just_past_each_limit(tmp_path, figure):
    row = locked_rows()[figure]
    limits = crossings.read_limits(LIMITS)
    past = row["max"] * (1 + 1e-4)
    assert crossings.verdict(limits[figure], row["max"]) == "pass"
    assert crossings.verdict(limits[figure], past) == ("miss, stretch" if row.get("stretch") else "miss")

    found = crossings.read_crossing(run_folder(tmp_path, "ss_wcs", with_value(figure, past)), limits)
    expected = crossings.PASSED if row.get("stretch") else crossings.MISSED
    assert crossings.status([found], limits) == expected


def test_just_past_a_minimum():
    limit = crossings.Limit("floor", least=0.25)
    assert limit.holds(0.25) and not limit.holds(0.25 * (1 - 1e-4))


@pytest.mark.parametrize("value, expected", [(-9.99, "pass"), (-10.01, "miss")])
def test_lone_max_met_by_sign_alone_misses(value, expected):
    limits = crossings.read_limits(LIMITS)
    assert crossings.verdict(limits["overshoot_pct_16"], value) == expected


def test_limits_are_read_from_the_file(tmp_path, capsys):
    tighter = tmp_path / "tighter.limits.toml"
    tighter.write_text(LIMITS.read_text().replace("max    = 0.5", "max    = 0.4", 1))
    status, out = run(capsys, run_folder(tmp_path, "tt_low"), limits=tighter)
    assert status == crossings.MISSED
    assert "0.4756 miss" in row_of(out, "tt_low") and "at most 0.4 " in row_of(out, "limit")


@pytest.mark.parametrize("text", ["kind = \"analog\"\n", "[[spec]\nname = \"x\"\n",
                                  "[[spec]]\nname = \"x\"\nfigure = \"pulse.rise_ps_16\"\nmax = \"fast\"\n"])
def test_unusable_limits_fail(tmp_path, capsys, text):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text(text)
    status, out = run(capsys, run_folder(tmp_path, "tt_low"), limits=limits)
    assert status == crossings.BROKEN and "pass" not in out


# ------------------------------------------------------------------
# Worst values
# ------------------------------------------------------------------
@pytest.mark.parametrize("values", [(4.5, 11.2), (11.2, 4.5)])
def test_figure_printed_twice_keeps_its_worst(tmp_path, values):
    text = with_value("overshoot_pct_8", values[0]) + f"overshoot_pct_8 = {values[1]}\n"
    found = crossings.read_crossing(run_folder(tmp_path, "ss_cold", text), crossings.read_limits(LIMITS))
    assert found.values["overshoot_pct_8"] == 11.2 and not found.errors


@pytest.mark.parametrize("values", [(3.1, 3.2), (3.2, 3.1)])
def test_unlimited_figure_printed_twice_differently_fails(tmp_path, values):
    text = with_value("ldn_off_max_v", values[0]) + f"ldn_off_max_v = {values[1]}\n"
    found = crossings.read_crossing(run_folder(tmp_path, "ss_cold", text), crossings.read_limits(LIMITS))
    assert "ldn_off_max_v" not in found.values and found.errors


@pytest.mark.parametrize("order", [("ss_cold", "ff_bcs"), ("ff_bcs", "ss_cold")])
def test_worst_crossing_in_either_order(tmp_path, capsys, order):
    texts = {"ss_cold": with_value("boost_energy_pct", 9.75),
             "ff_bcs":  with_value("boost_energy_pct", 14.25)}
    status, out = run(capsys, *(run_folder(tmp_path, name, texts[name]) for name in order))
    assert status == crossings.PASSED
    assert "| 14.25 ff_bcs " in row_of(out, "worst")


# ------------------------------------------------------------------
# Missing and unreadable runs
# ------------------------------------------------------------------
def test_missing_log_fails(tmp_path, capsys):
    empty = tmp_path / "ff_hot_low"
    empty.mkdir()
    (tmp_path / "ff_hot_low.out").write_text("pulse ff_hot_low: 1 of 1 runs failed\n")
    status, out = run(capsys, run_folder(tmp_path, "tt_low"), empty)
    assert status == crossings.BROKEN
    assert "pass" not in row_of(out, "ff_hot_low") and "no log" in row_of(out, "ff_hot_low")
    assert "incomplete" in row_of(out, "worst") and "ff_hot_low.out" in out


@pytest.mark.parametrize("case, word", [("garbled", "void"), ("missing", "missing"),
                                        ("nan", "not a number")])
def test_unreadable_log_fails(tmp_path, capsys, case, word):
    text = (CASES / f"{case}.txt").read_text()
    status, out = run(capsys, run_folder(tmp_path, "ss_wcs", text))
    assert status == crossings.BROKEN
    assert word in row_of(out, "ss_wcs") and " 0 " not in row_of(out, "ss_wcs")
    if case == "garbled":
        assert "pass" not in row_of(out, "ss_wcs")


# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------
def test_configuration_crosses_the_locked_corners():
    config = tomllib.loads(CONFIG.read_text())
    driver = tomllib.loads(DRIVER.read_text())
    locked = tomllib.loads(LIMITS.read_text())["corner"]

    # the driver's own configuration, which includes the locked limits
    assert config["include"] == "signoff/vcsel_driver.toml"
    assert driver["include"] == "signoff/vcsel_driver.limits.toml"
    assert set(config) == {"include", "corner"}

    own = {corner["name"]: corner for corner in config["corner"]}
    assert {name: (corner["process"], corner["vdd"], corner["temp"], corner.get("cap"))
            for name, corner in own.items()} == WANTED
    assert all("res" not in corner for corner in own.values())
    assert all(corner["params"] == locked[0]["params"] for corner in [*own.values(), *locked])


def test_make_check_leaves_the_configuration_out():
    assert CONFIG not in (ROOT / "signoff").glob("*.toml")
    recipe = (ROOT / "Makefile").read_text().split("\ncrossings:", 1)[1].split("\n\n", 1)[0]
    assert re.search(r"printf '%s\\n' ([\w ]+) \|", recipe)[1].split() == list(WANTED)

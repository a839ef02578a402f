# ------------------------------------------------------------------
# test_op_no_rshunt.py   driver's idle operating point without rshunt
# ------------------------------------------------------------------
import math
import re
import tomllib
from pathlib import Path

import pytest

import spice_output
from spice_output import KIT, NUMBER, OSDI, TT_LIBS
from taivo.sim import leakage, stress, wells

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = ROOT / "signoff" / "vcsel_driver.toml"
LIMITS  = ROOT / "signoff" / "vcsel_driver.limits.toml"
NETLIST = ROOT / "cells" / "vcsel_driver.spice"
PULSE   = ROOT / "benches" / "pulse.sp"
CASES   = ROOT / "tests" / "cases" / "op"

CODES   = (0, 8, 16)
TIMEOUT = 120
CHUNK   = 40

# A gate that moves by more than SHIFT_V when the benches' 1e12 ohm to ground is
# added takes its level from that resistor and not from the circuit.
RSHUNT  = 1e12
SHIFT_V = 0.010

WITHOUT = "op_run without_rshunt"
WITH    = "op_run with_rshunt"

SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
FAILED   = re.compile(r"stepping failed|iteration limit|no convergence|"
                      r"could not find|fatal", re.IGNORECASE)
VALUE    = re.compile(r"^v\((\S+)\)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
def spice_settings(config=CONFIG):
    """Options without rshunt, OSDI models and includes of the benches' [spice] table."""
    with open(config, "rb") as handle:
        spice = tomllib.load(handle)["spice"]
    options = " ".join(word for word in spice.get("options", "").split()
                        if not word.lower().startswith("rshunt"))
    return (options, [ROOT / path for path in spice.get("osdi", [])],
            [ROOT / path for path in spice.get("include", [])])


def needed_files(osdi, includes):
    """Every file that the deck and its .spiceinit read."""
    libs = [Path(line.split()[1]) for line in TT_LIBS]
    kit  = [KIT / "osdi" / f"{model}.osdi" for model in OSDI]
    return [NETLIST, PULSE, *libs, *kit, *osdi, *includes]


def check_files(paths):
    missing = [path for path in paths if not Path(path).is_file()]
    if missing:
        pytest.fail(f"{missing[0]} is missing")


def fired_cells(code):
    """BST set on the pulse bench's fired cells; nothing fires at code 0."""
    return 0 if code == 0 else leakage.firing_map(PULSE.read_text())[code]


def gate_nodes(devices):
    return sorted({device.nodes[1] for device in devices} - {"0"})


def print_lines(nodes):
    return ["print " + " ".join(f"v({node})" for node in nodes[start:start + CHUNK])
            for start in range(0, len(nodes), CHUNK)]


def deck(code, options, includes, slices, nodes, corner):
    """The driver at one code with EN low, solved without and then with rshunt.

    EN's pwl starts low, so .op gives the idle state before the pulse bench's train.
    """
    params = [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join([
        "driver operating point without rshunt",
        *TT_LIBS,
        f".option {options}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        *params,
        *[f'.include "{path}"' for path in includes],
        f'.include "{NETLIST}"',
        f".param code = {code}",
        f".param nfired = {fired_cells(code)}",

        # the pulse bench's load, supplies, enables and well junctions
        *stress.LOAD,
        *leakage.supplies(),
        *leakage.enables(),
        leakage.driver_line(),
        *wells.lines(slices),

        ".control",
        f"echo {WITHOUT}",
        "op",
        *print_lines(nodes),
        f"echo {WITH}",
        f"option rshunt={RSHUNT:g}",
        "op",
        *print_lines(nodes),
        ".endc",
        ".end",
        ""])


# ------------------------------------------------------------------
# Log
# ------------------------------------------------------------------
def sections(log):
    """Log text up to the run with rshunt, and from it on; the first holds the netlist's parse."""
    lines  = log.splitlines()
    marks  = [index for index, line in enumerate(lines) if line.strip() == WITH]
    starts = [index for index, line in enumerate(lines) if line.strip() == WITHOUT]
    if len(starts) != 1 or len(marks) != 1 or not starts[0] < marks[0]:
        raise ValueError("the log does not hold exactly one run without and one with rshunt")
    return "\n".join(lines[:marks[0]]), "\n".join(lines[marks[0] + 1:])


def singular_lines(text):
    return [line.strip() for line in text.splitlines() if SINGULAR.search(line)]


def failure_lines(text):
    """Error, abort and non-convergence lines of ngspice."""
    return [line.strip() for line in text.splitlines()
            if stress.ERRORS.search(line) or FAILED.search(line)]


def node_values(text, nodes):
    """Voltage of every node from 'v(node) = value' lines; a missing, repeated or
    non-finite value raises ValueError."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match is None:
            continue
        node, word = match.group(1).lower(), match.group(2)
        if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
            raise ValueError(f"v({node}) is not a number: {word}")
        if node in found:
            raise ValueError(f"v({node}) is printed twice")
        found[node] = float(word)
    missing = [node for node in nodes if node not in found]
    if missing:
        raise ValueError(f"no value for {len(missing)} nodes, first v({missing[0]})")
    return {node: found[node] for node in nodes}


def without_rshunt(text, nodes):
    """Node voltages of the run without rshunt; a singular matrix, an error or a
    missing value raises ValueError."""
    bad = singular_lines(text) + failure_lines(text)
    if bad:
        raise ValueError(bad[0])
    return node_values(text, nodes)


def solution(text, nodes):
    """Node voltages of a run that converged; an error, a failed convergence or a
    missing value raises ValueError, and a singular-matrix warning does not."""
    bad = failure_lines(text)
    if bad:
        raise ValueError(bad[0])
    return node_values(text, nodes)


def with_rshunt(text, nodes):
    """Node voltages of the run with rshunt, the reference of the comparison.

    A singular-matrix warning is allowed here, because ngspice gives one at the
    first factorization with rshunt set, on a node that differs from deck to deck.
    """
    return solution(text, nodes)


def shifts(without, reference, limit=SHIFT_V):
    """Nodes that move by more than limit when rshunt is added, largest move first."""
    missing = sorted(set(without) ^ set(reference))
    if missing:
        raise ValueError(f"v({missing[0]}) is in one run only")
    moved = {node: without[node] - reference[node] for node in without
             if abs(without[node] - reference[node]) > limit}
    return sorted(moved.items(), key=lambda item: (-abs(item[1]), item[0]))


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
def simulate(folder, text, osdi):
    """Log of ngspice on the deck; its output and warnings in one file, in their order."""
    (folder / "op.sp").write_text(text)
    return spice_output.ngspice(folder, "op.sp", TIMEOUT, kit_models=True, osdi=osdi, log="op.log")


@pytest.fixture(scope="module")
def driver():
    options, osdi, includes = spice_settings()
    check_files(needed_files(osdi, includes))
    _, devices, slices = stress.driver(NETLIST)
    return options, osdi, includes, slices, gate_nodes(devices)


@pytest.fixture(scope="module")
def logs(driver, tmp_path_factory):
    """ngspice log of each code, run once for the module."""
    options, osdi, includes, slices, nodes = driver
    corner, found = spice_output.tt_corner(LIMITS), {}

    def log(code):
        if code not in found:
            folder = tmp_path_factory.mktemp(f"op_{code}")
            found[code] = simulate(folder, deck(code, options, includes, slices, nodes, corner),
                                   osdi)
        return found[code]
    return log


# ------------------------------------------------------------------
# Operating point without rshunt
# ------------------------------------------------------------------
# From the zero initial guess ngspice's first factorization finds a node that only
# off channels touch (G2 of a selected slice, whose follower and sink both have
# their gates on the unsolved mirror line, or an internal node of a PSP instance)
# and steps gmin to the solution, which rshunt does not move.
SINGULAR_START = pytest.mark.xfail(strict=True, reason=(
    "miss:op_singular_start: the first factorization from the zero initial guess is "
    "singular at codes 8 and 16"))


@pytest.mark.parametrize("code", [0, pytest.param(8, marks=SINGULAR_START),
                                  pytest.param(16, marks=SINGULAR_START)])
def test_operating_point_converges_without_singular_matrix(driver, logs, code):
    nodes  = driver[4]
    before = sections(logs(code))[0]
    values = without_rshunt(before, nodes)
    assert values["en"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("code", CODES)
def test_gates_do_not_follow_rshunt(driver, logs, code):
    # the singular-matrix warning is the test above's; this one compares the solutions
    nodes = driver[4]
    before, after = sections(logs(code))
    moved = shifts(solution(before, nodes), with_rshunt(after, nodes))
    listed = ", ".join(f"{node} {1000 * delta:+.1f} mV" for node, delta in moved[:6])
    assert not moved, f"{len(moved)} gates move with rshunt: {listed}"


# ------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------
CASE_NODES = ["xdut.xu14.g2", "xdut.xu14.ns", "xdut.xbias.ko"]


def case(name):
    return (CASES / name).read_text()


def test_clean_log_passes():
    before, after = sections(case("clean.txt"))
    assert without_rshunt(before, CASE_NODES) == {
        "xdut.xu14.g2": 0.0, "xdut.xu14.ns": 1.819594, "xdut.xbias.ko": 0.0075919}
    assert with_rshunt(after, CASE_NODES)["xdut.xu14.ns"] == pytest.approx(0.7962523)


def test_singular_matrix_without_rshunt_fails():
    before, _ = sections(case("singular.txt"))
    assert singular_lines(before) == ["Warning: singular matrix:  check node xdut.xu14.g2"]
    with pytest.raises(ValueError, match="singular matrix"):
        without_rshunt(before, CASE_NODES)


def test_singular_matrix_with_rshunt_is_allowed():
    _, after = sections(case("singular_with_rshunt.txt"))
    assert singular_lines(after)
    assert with_rshunt(after, CASE_NODES)["xdut.xbias.ko"] == pytest.approx(0.0061)


@pytest.mark.parametrize("name, message", [
    ("aborted.txt",       "stepping failed"),
    ("missing_model.txt", "psp103.osdi"),
])
def test_failed_run_fails(name, message):
    before, _ = sections(case(name))
    with pytest.raises(ValueError, match=message):
        without_rshunt(before, CASE_NODES)


def test_failed_run_with_rshunt_fails():
    _, after = sections(case("aborted_with_rshunt.txt"))
    with pytest.raises(ValueError, match="stepping failed"):
        with_rshunt(after, CASE_NODES)


@pytest.mark.parametrize("name", ["empty.txt", "truncated.txt", "twice.txt"])
def test_log_without_both_runs_fails(name):
    with pytest.raises(ValueError, match="exactly one run"):
        sections(case(name))


@pytest.mark.parametrize("name, message", [
    ("garbled.txt",       "not a number"),
    ("nan.txt",           "not a number"),
    ("missing_value.txt", "no value"),
    ("repeated.txt",      "printed twice"),
])
def test_garbled_values_fail(name, message):
    before, _ = sections(case(name))
    with pytest.raises(ValueError, match=message):
        without_rshunt(before, CASE_NODES)


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------
@pytest.mark.parametrize("delta, moved", [(0.0099, False), (0.0101, True),
                                          (-0.0099, False), (-0.0101, True)])
def test_either_side_of_the_limit(delta, moved):
    found = shifts({"g": 1.0 + delta}, {"g": 1.0})
    assert bool(found) == moved


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_largest_move_first_in_either_order(first, second):
    without   = {first: 0.5, second: 2.0, "c": 1.0}
    reference = {first: 0.48, second: 0.8, "c": 1.0}
    assert [node for node, _ in shifts(without, reference)] == [second, first]


def test_node_in_one_run_only_fails():
    with pytest.raises(ValueError, match="one run only"):
        shifts({"a": 1.0, "b": 1.0}, {"a": 1.0})
    with pytest.raises(ValueError, match="one run only"):
        shifts({"a": 1.0}, {"a": 1.0, "b": 1.0})


def test_settings_drop_rshunt(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[spice]\nosdi = ["build/models/vcsel.osdi"]\n'
                      'options = "klu rshunt=1e12 reltol=1e-4"\n')
    options, osdi, includes = spice_settings(config)
    assert options == "klu reltol=1e-4"
    assert osdi == [ROOT / "build" / "models" / "vcsel.osdi"] and includes == []


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        check_files([NETLIST, Path("/nokit/models/cornerMOShv.lib")])

    # ngspice itself stops on an include that is not there
    text = "\n".join(["missing model", '.include "/nokit/models/cornerMOShv.lib"',
                      ".control", f"echo {WITHOUT}", "op", f"echo {WITH}", ".endc", ".end", ""])
    with pytest.raises(pytest.fail.Exception, match="exited with 1"):
        simulate(tmp_path, text, [])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="not on PATH"):
        simulate(tmp_path, "title\n.end\n", [])


def test_solution_reads_a_run_with_a_singular_start():
    before, _ = sections(case("singular.txt"))
    assert singular_lines(before)
    assert set(solution(before, CASE_NODES)) == set(CASE_NODES)


def test_solution_of_a_failed_run_fails():
    before, _ = sections(case("aborted.txt"))
    with pytest.raises(ValueError, match="stepping failed"):
        solution(before, CASE_NODES)

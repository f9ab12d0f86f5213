"""torsiz render and torsiz layout from the command line: exit codes, one-line errors, no partial output."""

import errno
import os
import stat
import subprocess
import sys

import pytest

from conftest import CASES, ROOT


def torsiz(*args, cwd=ROOT):
    env = {"PYTHONPATH": str(ROOT / "src"), "PDK_ROOT": "/opt/pdk", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "torsiz", *args], cwd=cwd, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("command", ["render", "layout"])
def test_writes_files(command, tmp_path):
    done = torsiz(command, str(CASES / "cmp_tap08.yaml"), "-o", str(tmp_path))
    assert done.returncode == 0, done.stderr
    written = sorted(p.relative_to(tmp_path).as_posix() for p in tmp_path.rglob("*") if p.is_file())
    if command == "render":
        assert written == ["benches/cmp_tap08_itrip.sp", "benches/cmp_tap08_off.sp", "benches/cmp_tap08_trip.sp",
                           "spice/cmp_tap08.spice", "spice/cmp_tap08_inv.spice"]
    else:
        assert written == ["layout/cmp_tap08.tcl", "layout/cmp_tap08_inv.tcl"]


BAD = {
    "missing file": (None, "no such file"),
    "garbled YAML": ("cells: {cmp_tap08: [\n", "not valid YAML"),
    "kit nokit": ("kit: nokit", "kit 'nokit': no such kit"),
    "width below the minimum": ("n: {w_um: 0.25, stack: 9}", "width 0.25 um is outside sg13_hv_nmos's range 0.3 to 10 um"),
    "supply above the rated range": ("target: {vm_v: 1.6, ids_ua: 2.0, corner: tt, vdd_v: 3.61, temp_c: 27}",
                                     "target.vdd_v: 3.61 V is outside the rated supply 3.0 to 3.6 V of ihp-sg13g2"),
    "temperature below the models' range": ("target: {vm_v: 1.6, ids_ua: 2.0, corner: tt, vdd_v: 3.3, temp_c: -40.5}",
                                            "target.temp_c: -40.5 C is outside the models' range -40 to 125 C"),
}


@pytest.mark.parametrize("command", ["render", "layout"])
@pytest.mark.parametrize("case", BAD)
def test_bad_input_exits_2(command, case, tmp_path, cmp_sizes_text):
    change, says = BAD[case]
    path = tmp_path / "in" / "sizes.yaml"
    if change is not None:
        path.parent.mkdir()
        if change.startswith("kit:"):
            text = cmp_sizes_text.replace("kit: ihp-sg13g2", change)
        elif change.startswith("n:"):
            text = cmp_sizes_text.replace("n: {w_um: 0.30, stack: 9}", change)
        elif change.startswith("target:"):
            text = cmp_sizes_text.replace("target: {vm_v: 1.6, ids_ua: 2.0, corner: tt, vdd_v: 3.3, temp_c: 27}", change)
            assert text != cmp_sizes_text
        else:
            text = change
        path.write_text(text)
    out = tmp_path / "out"
    done = torsiz(command, str(path), "-o", str(out))
    assert done.returncode == 2
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and says in lines[0] and str(path) in lines[0]
    assert not out.exists() or not any(out.rglob("*"))


def test_help_exits_0():
    for args in (["--help"], ["render", "--help"], ["layout", "--help"]):
        assert torsiz(*args).returncode == 0


# -o that can't be written, and files written whole with the umask's mode

OUTPUT_ARGS = {
    "inverter": ["--vm", "1.6", "--ids", "2u", "--l", "1u", "--cell", "c", "--tap", "8"],
    "flash": ["--bits", "4", "--fs", "1.1:2.1", "--ids", "2u"],
    "render": [str(CASES / "cmp_tap08.yaml")],
    "layout": [str(CASES / "cmp_tap08.yaml")],
    # The unknown kit stops char before its ngspice runs, should the -o check ever come too late.
    "char": ["--corners", "tt", "--kit", "nokit"],
}
FOLDER_COMMANDS = ("render", "layout", "char")


def read_only(folder):
    """The prefix of a command that must find folder read-only. chmod does not stop root, so root gets a
    read-only bind mount of folder in a mount namespace of its own."""
    if os.geteuid() != 0:
        folder.chmod(0o555)
        return []
    return ["unshare", "--mount", "sh", "-c", 'mount --bind -o ro "$0" "$0" && exec "$@"', str(folder)]


def snapshot(folder):
    return {path.relative_to(folder).as_posix(): path.read_bytes() if path.is_file() else None
            for path in sorted(folder.rglob("*"))}


@pytest.mark.parametrize("case", ["read-only folder", "below a file", "the wrong kind"])
@pytest.mark.parametrize("command", list(OUTPUT_ARGS))
def test_output_that_cannot_be_written_exits_2(command, case, tmp_path):
    folder_command = command in FOLDER_COMMANDS
    (tmp_path / "a_file").write_text("keep\n")
    (tmp_path / "a_folder").mkdir()
    (tmp_path / "read_only").mkdir()
    prefix = []
    if case == "read-only folder":
        prefix = read_only(tmp_path / "read_only")
        out = tmp_path / "read_only" / ("" if folder_command else "sizes.yaml")
        says = "read-only folder" if folder_command else f"{tmp_path / 'read_only'} is a read-only folder"
    elif case == "below a file":
        out = tmp_path / "a_file" / ("out" if folder_command else "sizes.yaml")
        says = f"{tmp_path / 'a_file'} is a file, not a folder"
    elif folder_command:
        out, says = tmp_path / "a_file", "is a file, not a folder"
    else:
        out, says = tmp_path / "a_folder", "is a folder, not a file"

    before = snapshot(tmp_path)
    env = {"PYTHONPATH": str(ROOT / "src"), "PDK_ROOT": "/opt/pdk", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([*prefix, sys.executable, "-m", "torsiz", command, *OUTPUT_ARGS[command], "-o", str(out)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert done.returncode == 2, done.stderr
    assert done.stderr.splitlines() == [f"torsiz {command}: -o {out}: {says}"]
    assert snapshot(tmp_path) == before


@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o027, 0o640)])
def test_inverter_sizes_file_follows_the_umask(tmp_path, mask, mode):
    old = os.umask(mask)
    try:
        done = torsiz("inverter", *OUTPUT_ARGS["inverter"], "-o", str(tmp_path / "c.yaml"))
    finally:
        os.umask(old)
    assert done.returncode == 0, done.stderr
    assert os.listdir(tmp_path) == ["c.yaml"]
    assert stat.S_IMODE((tmp_path / "c.yaml").stat().st_mode) == mode


def full_disk_on(count, monkeypatch):
    """Make write number COUNT through sizes.save_atomic put a few bytes on disk, then fail as on a full disk."""
    from torsiz import sizes
    real, calls = sizes.save_atomic, []

    def save_atomic(path, write, mode="wb"):
        calls.append(path)
        if len(calls) != count:
            return real(path, write, mode)

        def part(out):
            out.write(b"PK\x03\x04" if "b" in mode else "format: 1\n")
            raise OSError(errno.ENOSPC, "No space left on device")
        return real(path, part, mode)

    monkeypatch.setattr(sizes, "save_atomic", save_atomic)
    return calls


def test_sizes_file_on_a_full_disk_leaves_nothing(tmp_path, monkeypatch, capsys):
    from torsiz import cli
    full_disk_on(1, monkeypatch)
    out = tmp_path / "new" / "c.yaml"
    assert cli.main(["inverter", *OUTPUT_ARGS["inverter"], "--tables", str(ROOT / "build" / "tables"), "-o", str(out)]) == 2
    assert capsys.readouterr().err.splitlines() == [f"torsiz inverter: cannot write {out}: the disk is full"]
    assert list(tmp_path.iterdir()) == []


def fake_char_runs(monkeypatch):
    """char without ngspice: every run returns 1 uA, 1 uS or 1 V everywhere, run one after the other."""
    import numpy as np
    from torsiz import char, tables

    def run_one(kit_name, kind, corner, temp_c, grid, folder):
        shape = tuple(len(grid[axis]) for axis in (f"{kind}_l_um", "w_um", "vsb_v", "vgs_v", "vds_v"))
        return {figure: np.full(shape, 1e-6 if figure != "vdss" else 1.0, dtype=np.float32) for figure in tables.FIGURES}

    monkeypatch.setattr(char, "run_one", run_one)
    monkeypatch.setattr(char.jobs, "run_all", lambda function, jobs, labels, **options: [function(*job) for job in jobs])


CHAR_ARGS = ["char", "--corners", "ff", "--temps", "27,85", "--step", "0.3"]


def test_char_tables_follow_the_umask(tmp_path, monkeypatch, capsys):
    from torsiz import cli, tables
    fake_char_runs(monkeypatch)
    old = os.umask(0o027)
    try:
        assert cli.main([*CHAR_ARGS, "-o", str(tmp_path / "tables")]) == 0
    finally:
        os.umask(old)
    names = sorted(tables.file_name("ff", temp) for temp in (27, 85))
    assert sorted(os.listdir(tmp_path / "tables")) == names
    for name in names:
        assert stat.S_IMODE((tmp_path / "tables" / name).stat().st_mode) == 0o640
        tables.read_header(tmp_path / "tables" / name)


def test_char_on_a_full_disk_keeps_whole_tables_and_no_part(tmp_path, monkeypatch, capsys):
    from torsiz import cli, tables
    fake_char_runs(monkeypatch)
    full_disk_on(2, monkeypatch)
    out = tmp_path / "tables"
    assert cli.main([*CHAR_ARGS, "-o", str(out)]) == 2
    second = out / tables.file_name("ff", 85)
    assert capsys.readouterr().err.splitlines() == [f"torsiz char: cannot write {second}: the disk is full"]
    assert os.listdir(out) == [tables.file_name("ff", 27)]
    assert tables.read_header(out / tables.file_name("ff", 27))["temp_c"] == 27


# Refused inputs of every command, run in this process

def main_of(capsys, *args):
    """(exit code, lines on stderr) of cli.main(args)."""
    from torsiz import cli
    try:
        code = cli.main(list(args))
    except SystemExit as done:
        code = done.code
    return code, capsys.readouterr().err.strip().splitlines()


@pytest.fixture(scope="module")
def build_tables():
    """The tt tables of build/tables (made here if missing or stale; `make tables` makes the same)."""
    from torsiz import char
    folder = ROOT / "build" / "tables"
    assert not char.characterise("ihp-sg13g2", ["tt"], [-40, 27, 85], [1.0], folder)[1]
    return folder


def test_flash_design_with_a_bad_field_exits_2(tmp_path, capsys):
    from test_sizes import Q4_BAD, q4_copy
    for name, edit, says in Q4_BAD:
        case = tmp_path / name.replace(" ", "_").replace(",", "")
        case.mkdir()
        path = q4_copy(case, edit)
        for command in ("render", "layout"):
            out = case / f"out_{command}"
            code, lines = main_of(capsys, command, str(path), "-o", str(out))
            assert code == 2 and len(lines) == 1, (name, command, lines)
            assert lines[0].startswith(f"torsiz {command}: {path}") and says in lines[0], (name, lines)
            assert not out.exists() or not any(out.rglob("*")), (name, command)


@pytest.mark.parametrize("keep", [-6, -9, 60, 64])
def test_flash_design_cut_at_a_line_exits_2(tmp_path, capsys, keep):
    from test_sizes import q4_lines
    path = tmp_path / "sizes.yaml"
    path.write_text("".join(q4_lines()[:keep]))
    for command in ("render", "layout"):
        out = tmp_path / command
        code, lines = main_of(capsys, command, str(path), "-o", str(out))
        assert code == 2 and len(lines) == 1 and lines[0].startswith(f"torsiz {command}: {path}: ")
        assert not out.exists()


NEGATIVE = [
    (["flash", "--bits", "4", "--fs", "1.1:2.1", "--ids", "-2u", "-o", "{out}"],
     "torsiz flash: --ids -2u: the current must be above 0"),
    (["flash", "--bits", "4", "--fs", "1.1:2.1", "--ids", "2u", "--l", "-1u", "-o", "{out}"],
     "torsiz flash: --l -1u: outside sg13_hv_nmos's range 0.45 to 10 um"),
    (["flash", "--bits", "4", "--fs", "-1:2", "--ids", "2u", "-o", "{out}"],
     "torsiz flash: --fs -1:2: -1 V is outside the supply 0 to 3.3 V"),
    (["flash", "--bits", "-4", "--fs", "1.1:2.1", "--ids", "2u", "-o", "{out}"], "torsiz flash: --bits -4: outside 2 to 6"),
    (["inverter", "--vm", "1.6", "--ids", "-2u", "--l", "1u"], "torsiz inverter: --ids -2u: the current must be above 0"),
    (["inverter", "--vm", "1.6", "--ids", "2u", "--l", "-1u"], "torsiz inverter: --l -1u: outside sg13_hv_nmos's range"),
    (["inverter", "--vm", "-1.6", "--ids", "2u", "--l", "1u"], "torsiz inverter: --vm -1.6 V is outside the supply 0 to 3.3 V"),
    (["inverter", "--vm", "1.6", "--ids", "2u", "--l", "1u", "--vdd", "-3.3"],
     "torsiz inverter: --vdd -3.3 V is outside the rated supply 3.0 to 3.6 V"),
    (["inverter", "--vm", "1.6", "--ids", "2u", "--l", "1u", "--temp", "-41"],
     "torsiz inverter: --temp -41 C is outside the models' range -40 to 125 C"),
    (["inverter", "--vm", "1.6", "--ids", "2u", "--l", "1u", "--stack", "-1"], "torsiz inverter: --stack -1: outside 1 to 20"),
    (["inverter", "--vm", "1.6", "--ids", "2u", "--l", "1u", "--cell", "c", "--tap", "-1", "-o", "{out}"],
     "torsiz inverter: --tap -1: the tap the comparator serves must be 1 or more"),
    (["char", "--corners", "tt", "--step", "-0.05", "-o", "{out}"], "torsiz char: --step -0.05: outside 0.01 to 3.6 V"),
    (["char", "--corners", "tt", "--temps", "-41", "-o", "{out}"], "torsiz char: --temps -41 C is outside the models' range"),
    (["char", "--corners", "tt", "--workers", "-1", "-o", "{out}"], "torsiz char: --workers -1: must be 1 or more"),
]


def negative_option(args):
    return next(f"{args[0]} {option} {value}" for option, value in zip(args, args[1:]) if value[:2] in ("-1", "-2", "-3", "-4", "-0"))


@pytest.mark.parametrize("args, says", NEGATIVE, ids=[negative_option(args) for args, _ in NEGATIVE])
def test_negative_value_reaches_the_command_s_own_check(build_tables, tmp_path, capsys, args, says):
    out = tmp_path / "out"
    args = [word.replace("{out}", str(out)) for word in args]
    if args[0] != "char":
        args += ["--tables", str(build_tables)]
    code, lines = main_of(capsys, *args)
    assert code == 2 and len(lines) == 1, lines
    assert lines[0].startswith(says)
    assert not out.exists()


@pytest.mark.parametrize("words, joined", [
    (["--ids", "-2u"], ["--ids=-2u"]),
    (["--fs", "-1:2", "--l", "-.5u"], ["--fs=-1:2", "--l=-.5u"]),
    (["--temps", "-40,27", "--vsb", "-0.3"], ["--temps=-40,27", "--vsb=-0.3"]),
    (["--vm", "-inf"], ["--vm=-inf"]),
    (["--cell", "-o", "x.yaml"], ["--cell", "-o", "x.yaml"]),
    (["--json", "-2"], ["--json", "-2"]),
    (["-o", "-1"], ["-o", "-1"]),
    (["--ids=-2u", "-3"], ["--ids=-2u", "-3"]),
])
def test_join_lists(words, joined):
    from torsiz import cli
    assert cli._join_lists(words) == joined


@pytest.mark.parametrize("ids", ["0", "-2u", "0u", "-0", "nan", "inf", "-inf"])
@pytest.mark.parametrize("form", ["apart", "joined"])
def test_inverter_current_not_above_0(capsys, ids, form):
    option = ["--ids", ids] if form == "apart" else [f"--ids={ids}"]
    code, lines = main_of(capsys, "inverter", "--vm", "1.6", *option, "--l", "1u")
    assert code == 2 and len(lines) == 1, lines
    if ids in ("nan", "inf", "-inf"):
        assert lines[0] == f"torsiz inverter: --ids {ids!r}: not a current such as 2u"
    else:
        assert lines[0] == f"torsiz inverter: --ids {ids}: the current must be above 0"


@pytest.mark.parametrize("tap, code", [(-1, 2), (0, 2), (1, 0)])
def test_inverter_tap_below_1_exits_2(build_tables, tmp_path, capsys, tap, code):
    out = tmp_path / "s.yaml"
    got, lines = main_of(capsys, "inverter", "--vm", "1.6", "--ids", "2u", "--l", "1u", "--tables", str(build_tables),
                         "--cell", "cmp", "--tap", str(tap), "-o", str(out))
    assert got == code
    if code:
        assert lines == [f"torsiz inverter: --tap {tap}: the tap the comparator serves must be 1 or more"]
        assert not list(tmp_path.iterdir())
    else:
        from torsiz import sizes
        assert sizes.load(out)["cells"]["cmp"]["tap"] == 1


@pytest.mark.parametrize("args", [
    ["char", "--corners", "tt", "--temps", "-40,27.4"],
    ["char", "--corners", "tt", "--temps=26.6"],
    ["inverter", "--vm", "1.6", "--ids", "2u", "--l", "1u", "--temp", "27.4"],
    ["inverter", "--vm", "1.6", "--ids", "2u", "--l", "1u", "--temp", "-39.5"],
])
def test_part_of_a_degree_exits_2(tmp_path, capsys, args):
    out = tmp_path / "out"
    code, lines = main_of(capsys, *args, "--tables" if args[0] == "inverter" else "-o", str(out))
    assert code == 2 and len(lines) == 1
    assert lines[0].endswith("C: tables are made at whole degrees only")
    assert not out.exists()


def test_whole_degree_passes_the_check(capsys):
    code, lines = main_of(capsys, "inverter", "--vm", "1.6", "--ids", "2u", "--l", "1u", "--temp", "27.0",
                          "--tables", str(CASES / "tables"))
    assert code == 2 and len(lines) == 1 and "whole degrees" not in lines[0]
    assert lines[0].startswith(f"torsiz inverter: table {CASES / 'tables'}/")


@pytest.mark.parametrize("step", ["0", "nan", "inf", "-0.05", "3.7", "0.005", "0.07"])
def test_char_step_that_does_not_fit_exits_2(tmp_path, capsys, step):
    out = tmp_path / "out"
    code, lines = main_of(capsys, "char", "--corners", "tt", "--step", step, "-o", str(out))
    assert code == 2 and len(lines) == 1
    assert lines[0].startswith(f"torsiz char: --step {float(step):g}: ")
    assert not out.exists()


@pytest.mark.parametrize("command", ["render", "layout"])
def test_slice_named_slice_pair_exits_2_in_a_process_of_its_own(command, tmp_path):
    from test_sizes import q4_copy, renamed
    path = q4_copy(tmp_path, renamed("slice_pair"))
    out = tmp_path / "out"
    done = torsiz(command, str(path), "-o", str(out))
    assert done.returncode == 2
    assert done.stderr.splitlines() == [f"torsiz {command}: {path}: the cell name 'slice_pair' belongs to the pair of slices"]
    assert not out.exists()

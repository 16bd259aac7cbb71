import shutil
from pathlib import Path

import pytest

from sizing import schematic

CASES = Path(__file__).resolve().parent / "cases" / "schematic"
BENCHES = ("op", "ac", "loopgain", "noise")


@pytest.fixture
def runs(tmp_path):
    """A folder laid out as signoff sim leaves build/signoff, with the cases' values.csv of each bench."""
    for bench in BENCHES:
        folder = tmp_path / "runs" / f"fdsfi_ota.sim.{bench}" / "spec"
        folder.mkdir(parents=True)
        shutil.copy(CASES / f"{bench}.csv", folder / "values.csv")
    return tmp_path / "runs"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "fdsfi_ota.spice"
    path.write_text(".subckt fdsfi_ota vdd vss\n.ends fdsfi_ota\n")
    return path


def edit(runs, bench, old, new):
    path = runs / f"fdsfi_ota.sim.{bench}" / "spec" / "values.csv"
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


# RUNS

def test_reads_every_row_at_each_corner(runs):
    figures = schematic.read_runs(runs)
    assert figures["ss"]["gain_db"] == 55.53
    assert figures["ff"]["level_err_mv"] == 0.38
    assert figures["tt"]["a2cm_pm_deg"] == 88.6
    assert all(len(figures[corner]) == len(schematic.ROWS) for corner in schematic.CORNERS)


@pytest.mark.parametrize("bench, old, new", [
    ("ac", "gain,ss,55.53,dB,schematic\n", ""),
    ("op", "level_replica,ff,0.38,mV,schematic\n", "level_replica,ff,0.38,mV,schematic\nlevel_replica,ff,0.4,mV,schematic\n"),
    ("loopgain", "offset_loop_gain,tt,75,", "offset_loop_gain,tt,7x5,"),
    ("loopgain", "offset_loop_gain,tt,75,", "offset_loop_gain,tt,nan,"),
    ("noise", "noise,tt,32.7,nV/rtHz,schematic", "noise,tt,32.7,nV/rtHz,extracted"),
])
def test_missing_or_garbled_row_fails(runs, bench, old, new):
    edit(runs, bench, old, new)
    with pytest.raises(schematic.SchematicError):
        schematic.read_runs(runs)


def test_missing_bench_fails(runs):
    shutil.rmtree(runs / "fdsfi_ota.sim.noise")
    with pytest.raises(schematic.SchematicError):
        schematic.read_runs(runs)


# COMMITTED FIGURES

def test_written_figures_read_back(runs, netlist, tmp_path):
    out = tmp_path / "schematic.toml"
    schematic.write(schematic.read_runs(runs), netlist, out)
    assert schematic.read(out, netlist) == schematic.read_runs(runs)


def test_figures_of_another_netlist_fail(runs, netlist, tmp_path):
    out = tmp_path / "schematic.toml"
    schematic.write(schematic.read_runs(runs), netlist, out)
    netlist.write_text(netlist.read_text() + "* one more line\n")
    with pytest.raises(schematic.SchematicError, match="not taken on the committed netlist"):
        schematic.read(out, netlist)


@pytest.mark.parametrize("old, new", [("[ss]", "[hot]"), ("os_t0 = 75\n", ""), ("os_t0 = 75", 'os_t0 = "75"'),
                                      ("os_t0 = 75", "os_t0 = 75 75")])
def test_missing_or_garbled_entry_fails(runs, netlist, tmp_path, old, new):
    out = tmp_path / "schematic.toml"
    schematic.write(schematic.read_runs(runs), netlist, out)
    text = out.read_text()
    assert text.count(old) == 1, old
    out.write_text(text.replace(old, new))
    with pytest.raises(schematic.SchematicError):
        schematic.read(out, netlist)


def test_missing_file_fails(netlist, tmp_path):
    with pytest.raises(schematic.SchematicError):
        schematic.read(tmp_path / "absent.toml", netlist)


# The committed figures must be those of the committed netlist, or the sizing report would set stale figures
# beside its own.
def test_committed_figures_match_committed_netlist():
    schematic.read(schematic.ROOT / "sizing" / "schematic.toml")

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "src" / "tech" / "gen_limits.py"
CASES = ROOT / "tests" / "cases" / "limits"
NGSPICE = "/usr/local/bin/ngspice"

spec = importlib.util.spec_from_file_location("gen_limits", SCRIPT)
gen_limits = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_limits)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set"
    return Path(root)


def run_script(*arguments, script=SCRIPT, environment=None):
    return subprocess.run(
        [sys.executable, str(script), *arguments],
        capture_output=True, text=True, timeout=120,
        env=environment if environment is not None else os.environ.copy(),
    )


# ROUNDING

@pytest.mark.parametrize("text, expected", [
    ("4.95e-07", 495),
    ("1.9995e-05", 19995),
    ("9.079999999999999E-7", 908),
    ("1.01E-3", 1010000),
    ("4.9549e-07", 495),
    ("4.9551e-07", 496),
])
def test_metres_round_to_nearest_nm(text, expected):
    assert gen_limits.metres_to_nm(text) == expected


def test_microns_to_nm():
    assert gen_limits.microns_to_nm("0.35") == 350
    assert gen_limits.microns_to_nm("0.420") == 420


@pytest.mark.parametrize("text", ["", "1.8E--7", "0.3.5", "6E-7u", "{l}", "nan"])
def test_unparsable_number_fails(text):
    with pytest.raises(gen_limits.LimitsError, match="unparsable"):
        gen_limits.metres_to_nm(text)


# MODEL CARDS

def test_good_models():
    bins = gen_limits.read_models(CASES / "models_good.spice", "nfet_01v8")
    assert bins == [(495, 908, 19995, 101000), (150, 151, 420, 700)]


def test_upper_case_bounds_and_expression_parameters():
    bins = gen_limits.read_models(CASES / "models_good.spice", "pfet_01v8_lvt")
    assert bins == [(350, 500, 420, 1010000)]


@pytest.mark.parametrize("name, device, message", [
    ("models_lmax_missing.spice", "nfet_01v8", "has 0 values for lmax"),
    ("models_garbled.spice", "nfet_01v8", "unparsable number '1.8E--7'"),
    ("models_no_bins.spice", "nfet_01v8", "no .model cards for nshort_model"),
    ("models_empty_bin.spice", "nfet_01v8", "empty bin"),
    ("models_wrong_polarity.spice", "nfet_01v8", "is pmos, expected nmos"),
    ("models_no_ends.spice", "nfet_01v8", "no .ends"),
    ("models_good.spice", "nfet_03v3_nvt", "found 0 .subckt wrappers"),
    ("absent.spice", "nfet_01v8", "cannot read"),
])
def test_bad_models_fail(name, device, message):
    with pytest.raises(gen_limits.LimitsError, match=re.escape(message)):
        gen_limits.read_models(CASES / name, device)


# MAGIC TABLE

@pytest.mark.parametrize("device, expected", [
    ("pfet_01v8", (150, 420)),
    ("pfet_01v8_lvt", (350, 420)),
    ("nfet_03v3_nvt", (500, 420)),
])
def test_good_magic(device, expected):
    assert gen_limits.read_drawn_minimums(CASES / "magic_good.tcl", device) == expected


@pytest.mark.parametrize("name, device, message", [
    ("magic_wmin_missing.tcl", "pfet_01v8_lvt", "found 0 values for wmin"),
    ("magic_garbled.tcl", "pfet_01v8_lvt", "unparsable number '0.3.5'"),
    ("magic_unbalanced.tcl", "pfet_01v8_lvt", "unbalanced braces"),
    ("magic_good.tcl", "nfet_01v8", "found 0 procs"),
    ("absent.tcl", "pfet_01v8_lvt", "cannot read"),
])
def test_bad_magic_fails(name, device, message):
    with pytest.raises(gen_limits.LimitsError, match=re.escape(message)):
        gen_limits.read_drawn_minimums(CASES / name, device)


# PASSIVES

def test_good_capacitor():
    assert gen_limits.read_capacitor(CASES / "magic_good.tcl", "cap_mim_m3_1") == [2000, 30000, 2000, 30000, 2000, 190]


def test_good_resistor():
    assert gen_limits.read_resistor(CASES / "magic_good.tcl", "res_high_po_0p35") == [350, 500, 319800, 194820]


@pytest.mark.parametrize("reader, device, message", [
    ("read_capacitor", "cap_mim_m3_1", "found 0 values for cperi"),
    ("read_resistor", "res_high_po_0p35", "width runs from 350 to 700 nm"),
    ("read_resistor", "res_high_po_0p69", "unparsable number '3l9.8'"),
    ("read_resistor", "res_high_po_1p41", "found 0 procs"),
])
def test_bad_passives_fail(reader, device, message):
    with pytest.raises(gen_limits.LimitsError, match=re.escape(message)):
        getattr(gen_limits, reader)(CASES / "magic_passives_bad.tcl", device)


@pytest.mark.parametrize("device, message", [
    ("cap_mim_m3_1", None),
    ("res_high_po_0p35", "found 2 .subckt definitions"),
    ("res_high_po_0p69", "found 0 .subckt definitions"),
])
def test_model_wrapper_must_be_unique(device, message):
    if message is None:
        gen_limits.require_subckt(CASES / "models_passives.spice", device)
        return
    with pytest.raises(gen_limits.LimitsError, match=re.escape(message)):
        gen_limits.require_subckt(CASES / "models_passives.spice", device)


# COMMAND LINE

def test_committed_table_matches_kit():
    pdk_root()
    result = run_script("--check")
    assert result.returncode == 0, result.stderr


def test_check_reports_stale_and_missing_table(tmp_path):
    pdk_root()
    script = tmp_path / "gen_limits.py"
    shutil.copy(SCRIPT, script)

    result = run_script("--check", script=script)
    assert result.returncode == 1
    assert "out of date" in result.stderr

    (tmp_path / "limits.rs").write_text((SCRIPT.parent / "limits.rs").read_text()[:-2])
    result = run_script("--check", script=script)
    assert result.returncode == 1

    assert run_script(script=script).returncode == 0
    assert (tmp_path / "limits.rs").read_text() == (SCRIPT.parent / "limits.rs").read_text()
    assert run_script("--check", script=script).returncode == 0


@pytest.mark.parametrize("root", [None, "", str(CASES / "nokit")])
def test_missing_kit_fails_with_one_line(root):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if root is not None:
        environment["PDK_ROOT"] = root
    result = run_script("--check", environment=environment)
    assert result.returncode == 2
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("gen_limits: ")


def test_generated_header_and_constants():
    text = (SCRIPT.parent / "limits.rs").read_text()
    assert text.startswith("// Generated by src/tech/gen_limits.py")
    names = re.findall(r"^pub const (\w+): Limits", text, re.MULTILINE)
    assert names == [device.upper() for device in gen_limits.DEVICES]
    passives = re.findall(r"^pub const (\w+): (?:Cap|Res)Limits", text, re.MULTILINE)
    assert passives == [device.upper() for device in gen_limits.CAPACITORS + gen_limits.RESISTORS]


# NGSPICE AGREEMENT

def run_deck(name, tmp_path):
    deck = (CASES / name).read_text().replace("$PDK_ROOT", str(pdk_root()))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (tmp_path / name).write_text(deck)
    result = subprocess.run(
        [NGSPICE, "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=300,
    )
    return result.returncode, result.stdout + result.stderr


def nvt_bins():
    return gen_limits.read_models(pdk_root() / gen_limits.MODEL_FILE, "nfet_03v3_nvt")


def inside(bins, length, width):
    return any(b[0] <= length < b[1] and b[2] <= width < b[3] for b in bins)


def test_nvt_inside_bins_simulates(tmp_path):
    assert inside(nvt_bins(), 500, 1000)
    code, output = run_deck("nvt_w1_l0p5.spice", tmp_path)
    assert code == 0, output
    assert "could not find a valid modelname" not in output
    current = re.search(r"^i\(vd\) = (\S+)", output, re.MULTILINE)
    assert current, output
    assert float(current.group(1)) < -1e-6


def test_nvt_past_bins_is_refused(tmp_path):
    assert not inside(nvt_bins(), 1000, 1000)
    code, output = run_deck("nvt_w1_l1.spice", tmp_path)
    assert code != 0
    assert "could not find a valid modelname" in output

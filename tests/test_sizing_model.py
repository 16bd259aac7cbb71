import math
from pathlib import Path

import numpy as np
import pytest

from sizing import ladder, loop, units
from sizing.design import SizingError, read_targets
from test_sizing_command import targets_with

ROOT = Path(__file__).resolve().parent.parent
TARGETS = ROOT / "sizing" / "targets.toml"


# QUANTITIES
def test_quantity_with_prefix():
    assert units.parse("16 MHz", "Hz") == 16e6
    assert units.parse("20 pF", "F") == pytest.approx(20e-12)
    assert units.parse("5e8 ohm", "ohm") == 5e8


@pytest.mark.parametrize("text, unit", [("16 MHzz", "Hz"), ("abc", "F"), ("20 pF", "A"), ("1.5 V", ""), ("", "V")])
def test_quantity_refused(text, unit):
    with pytest.raises(units.UnitError):
        units.parse(text, unit)


# TARGETS
@pytest.mark.parametrize("old, new, message", [
    ('gbw = "16 MHz"', "", "amplifier.gbw is missing"),
    ('gbw = "16 MHz"', 'gbw = "16 MHz!"', "cannot be read"),
    ('gbw = "16 MHz"', 'gbw = "16 MV"', "is not in Hz"),
    ('load = "1 pF"', 'load = "-1 pF"', "must be positive"),
    ('r1_units = 2', 'r1_units = "two"', "not a positive count"),
    ('kind = "pfet_01v8_lvt"', 'kind = "nokit_pfet"', "unknown device kind"),
    ('c1 = "moscap"', 'c1 = "paper"', "passives.c1 must be one of"),
])
def test_targets_refused(tmp_path, old, new, message):
    path = targets_with(tmp_path, old, new)
    with pytest.raises(SizingError, match=message):
        read_targets(path)


def test_targets_garbled_file(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text("[amplifier\ngbw = 1")
    with pytest.raises(SizingError):
        read_targets(path)


def test_targets_as_committed():
    targets = read_targets(TARGETS)
    assert targets["amplifier"]["gbw"] == 16e6
    assert targets["loop"]["c2_wiring"] == pytest.approx(0.05)


# FILTER
def test_leakage_lifts_the_chain_and_gain_is_its_exponential():
    ut = 0.0343
    flt = ladder.Filter(0.5, ut, [5e9, 5e9], [5e9], 8e-12, 3.5e-12, [1.3e-12, 2.6e-12, 1.3e-12])
    levels = ladder.node_levels(flt)
    assert levels[0] < levels[1] < levels[2]
    assert ladder.dc_gain(flt) == pytest.approx(math.exp(-(levels[2] - 0.5) / ut))
    assert abs(ladder.transfer(flt, [1e-7])[0]) == pytest.approx(ladder.dc_gain(flt), rel=1e-4)


def test_no_leakage_is_unity_gain():
    flt = ladder.Filter(0.4, 0.0257, [1e9], [1e8], 20e-12, 5e-12, [0.0, 0.0])
    assert ladder.dc_gain(flt) == pytest.approx(1.0)
    assert ladder.node_levels(flt) == pytest.approx([0.4, 0.4])


def test_leakage_list_must_match_the_units():
    with pytest.raises(ValueError):
        ladder.node_levels(ladder.Filter(0.4, 0.0257, [1e9], [1e8], 1e-12, 1e-12, [0.0]))


def test_ladder_poles_of_equal_sections():
    # R C R C with equal parts: poles at (3 -+ sqrt 5) / 2 / (2 pi R C)
    low, high = ladder.poles(1e6, 1e-9, 1e6, 1e-9)
    base = 1 / (2 * math.pi * 1e-3)
    assert low == pytest.approx(base * (3 - math.sqrt(5)) / 2)
    assert high == pytest.approx(base * (3 + math.sqrt(5)) / 2)


def test_rectified_rise():
    ut = 0.0257
    assert ladder.rectified_rise(0.0, ut) == 0.0
    small = 0.1 * ut
    assert ladder.rectified_rise(small, ut) == pytest.approx(small ** 2 / (4 * ut), rel=0.01)
    assert ladder.bessel_i0(1.0) == pytest.approx(1.2660658777, rel=1e-9)
    assert ladder.rectified_rise(6 * ut, ut) > ladder.rectified_rise(3 * ut, ut) > 0


def test_r2_noise_hand_figure():
    # 4kT at 398.15 K is 2.1988e-20 J; sqrt(2 * 4kT / 2.27e7) / (2 pi 1e4 7e-12) / 10 = 9.96 nV
    assert ladder.r2_noise(125, 2.27e7, 7e-12, 1e4, 0.1) == pytest.approx(9.96e-9, rel=0.01)


# LOOP
def single_pole(frequencies, gain, pole):
    return gain / (1 + 1j * frequencies / pole)


def test_margin_of_a_single_pole_is_ninety():
    frequencies = loop.grid(1, 1e9)
    margin, crossover = loop.margin(frequencies, single_pole(frequencies, 1000, 1e3))
    assert margin == pytest.approx(90, abs=0.5)
    assert crossover == pytest.approx(1e6, rel=0.01)


def test_positive_loop_prints_minus_180():
    frequencies = loop.grid(1, 1e9)
    assert loop.margin(frequencies, -single_pole(frequencies, 1000, 1e3))[0] == -180.0


def test_loop_without_crossing_has_no_margin():
    frequencies = loop.grid(1, 1e3)
    assert loop.margin(frequencies, single_pole(frequencies, 1000, 1e3)) == (None, None)


@pytest.mark.parametrize("first, second", [(10.0, 1e5), (1e5, 10.0)])
def test_corners_about_the_peak_in_both_orders(first, second):
    frequencies = loop.grid(1e-2, 1e8)
    s = 1j * frequencies
    band = 100 * (s / first) / (1 + s / first) / (1 + s / second) if first < second else \
        100 * (s / second) / (1 + s / second) / (1 + s / first)
    low, high, peak = loop.corners(frequencies, band)
    assert low == pytest.approx(min(first, second), rel=0.02)
    assert high == pytest.approx(max(first, second), rel=0.02)
    assert peak == pytest.approx(100, rel=0.01)


def test_corners_without_a_lower_corner():
    frequencies = loop.grid(1, 1e6)
    low, high, _ = loop.corners(frequencies, single_pole(frequencies, 10, 1e3))
    assert low is None and high == pytest.approx(1e3, rel=0.01)


def test_paper_corners():
    # small 4 A0 m: xi1 near A0 m a, xi2 near a
    xi1, xi2 = loop.paper_corners(60, 1e4, 0.5)
    assert xi1 == pytest.approx(60 * 0.5, rel=0.01)
    assert xi2 == pytest.approx(1e4, rel=0.01)
    assert loop.paper_corners(1000, 1e4, 10) == (None, None)


def test_miller_gain_and_unity_crossing():
    gm1, gm6 = 180e-6, 250e-6
    cc = gm1 / (2 * math.pi * 16e6)
    amp = loop.Miller(gm1, gm6, 2e5, 6e4, cc, (1 + 1.1e-12 / cc) / gm6, 0.15e-12, 1.1e-12)
    frequencies = loop.grid(1, 1e9)
    response = loop.amplifier(amp, frequencies)
    assert abs(response[0]) == pytest.approx(gm1 * 2e5 * gm6 * 6e4, rel=1e-3)
    margin, ugf = loop.margin(frequencies, response)
    assert ugf == pytest.approx(16e6, rel=0.15)
    assert 60 < margin < 95


# DECISIONS
def test_t0_window_just_inside_and_just_past():
    from sizing.design import check_t0

    check_t0(124.9, 100)
    check_t0(75.1, 100)
    with pytest.raises(SizingError, match="T0 at tt is 125.1"):
        check_t0(125.1, 100)
    with pytest.raises(SizingError):
        check_t0(74.9, 100)


def results_with(margins, gains=None):
    from sizing.kit import CONDITIONS

    gains = gains or {}
    return {name: {"headroom": {"first stage": margins.get(name, 0.1)}, "filter_gain": gains.get(name, 0.95)}
            for name in CONDITIONS}


def test_shortfall_at_a_signed_off_corner_stops():
    from sizing.__main__ import shortfalls

    assert shortfalls(results_with({"tt": 0.0}), 0.9) == []
    with pytest.raises(SizingError, match="no headroom in the first stage stack at ss"):
        shortfalls(results_with({"ss": -0.001}), 0.9)
    with pytest.raises(SizingError, match="DC gain at ff is 0.899"):
        shortfalls(results_with({}, {"ff": 0.899}), 0.9)


def test_shortfalls_at_crossings_are_listed_in_order():
    from sizing.__main__ import shortfalls

    found = shortfalls(results_with({"ff_hot": -0.002, "ss_cold": -0.001}, {"ss_rc_high": 0.8999}), 0.9)
    assert [(name, what) for name, what, _ in found] == [
        ("ss_cold", "first stage"), ("ff_hot", "first stage"), ("ss_rc_high", "filter gain")]


# TABLES AS THE SIZING READS THEM
def test_thermal_noise_in_weak_inversion_is_near_shot_noise():
    # 2 q ID is the channel's thermal noise in weak inversion; the kit's BSIM4 reads 13% under it at
    # VGS 0.05 V, and a noise table off by a factor of two in power would read 23% over or 38% under
    from sizing import table

    data = table.mos(ROOT / "sizing" / "tables", "pfet_01v8_lvt", 1, "tt", 0.6)
    row = int(np.argmin(np.abs(data.column("vgs_v") - 0.05)))
    current, gm, en = (data.column(name)[row] for name in ("id_a", "gm_s", "en_thermal"))
    hand = math.sqrt(2 * 1.602176634e-19 * current) / gm
    assert 0.8 < en / hand < 1.0


def test_density_takes_the_strong_side_of_the_peak():
    from sizing.kit import Kit, KitError

    kit = Kit(ROOT / "sizing" / "tables")
    data = kit.mos("pfet_01v8_lvt", 1, "tt", 0.6)
    peak = float(np.max(data.column("gm_id")))
    low, high = kit.density("pfet_01v8_lvt", 1, "tt", 0.6, 10), kit.density("pfet_01v8_lvt", 1, "tt", 0.6, 15)
    assert low > high
    assert kit.point("pfet_01v8_lvt", 1, "tt", 0.6, 1.0, low)["gm_id"] == pytest.approx(10, rel=0.01)
    with pytest.raises(KitError):
        kit.density("pfet_01v8_lvt", 1, "tt", 0.6, peak * 1.01)
    with pytest.raises(KitError):
        kit.point("pfet_01v8_lvt", 1, "tt", 0.6, 1.0, 1.0)


def test_replica_between_levels_and_outside_them():
    from sizing.kit import Kit, KitError

    kit = Kit(ROOT / "sizing" / "tables")
    gate_low, r_low = kit.replica("lifted", "tt", 0.5, 5e-11, 4)
    gate_high, r_high = kit.replica("lifted", "tt", 0.55, 5e-11, 4)
    gate_mid, r_mid = kit.replica("lifted", "tt", 0.525, 5e-11, 4)
    assert gate_low < gate_mid < gate_high
    assert min(r_low, r_high) <= r_mid <= max(r_low, r_high)
    with pytest.raises(KitError):
        kit.replica("lifted", "tt", 0.95, 5e-11, 4)


def test_replica_near_its_level_reads_below_a_saturated_unit():
    # At ff 125 C a unit of L = 4 um carries 0.36 nA with its gate on its source, so a replica of 0.1 nA sits
    # within 4 U_T of its level, and the unit's resistance is well under U_T / current. At tt the replica
    # saturates, and the unit reads above U_T / current, since the drain's pull on the channel adds to the
    # saturated current.
    from sizing.kit import Kit
    from sizing.physics import thermal_voltage

    kit = Kit(ROOT / "sizing" / "tables")
    gate, resistance = kit.replica("lifted", "ff_hot", 0.6, 1e-10, 4)
    assert 0.6 - 4 * thermal_voltage(125) < gate < 0.6
    assert resistance < 0.5 * thermal_voltage(125) / 1e-10
    gate_tt, resistance_tt = kit.replica("lifted", "tt", 0.6, 1e-10, 4)
    assert gate_tt < 0.6 - 4 * thermal_voltage(27)
    assert resistance_tt > thermal_voltage(27) / 1e-10


def test_reach_refuses_a_gate_on_the_level():
    # 1.1e8 ohm is the unit's resistance with its gate on its source at ff 125 C and 0.6 V
    from sizing.kit import Kit, KitError

    kit = Kit(ROOT / "sizing" / "tables")
    gate, current = kit.reach("lifted", "ff_hot", 0.6, 1.05e8, 4)
    assert gate < 0.6 and current > 0
    with pytest.raises(KitError, match="not below its level"):
        kit.reach("lifted", "ff_hot", 0.6, 1.16e8, 4)


# At ss -40 C and 0.6 V the table's rows end 155 mV below the level, where the diode carries 3.1e-16 A.
@pytest.mark.parametrize("condition, current, message", [
    ("tt", 0.0, "not positive"), ("tt", -1e-10, "not positive"), ("tt", 1e-5, "above the table's"),
    ("ss_cold", 1e-16, "below the table's least"),
])
def test_replica_current_outside_the_table_is_refused(condition, current, message):
    from sizing.kit import Kit, KitError

    with pytest.raises(KitError, match=message):
        Kit(ROOT / "sizing" / "tables").replica("lifted", condition, 0.6, current, 4)


def test_replica_current_just_inside_the_table_ends():
    from sizing.kit import Kit

    kit = Kit(ROOT / "sizing" / "tables")
    gate, _ = kit.replica("lifted", "ss_cold", 0.6, 4e-16, 4)
    assert 0.435 < gate < 0.44


def test_unit_table_without_its_diode_column_is_refused(tmp_path):
    from sizing.kit import Kit
    from sizing.table import TableError

    source = ROOT / "sizing" / "tables" / "pseudores" / "unit_lifted_l4_tt.txt"
    lines = source.read_text().splitlines()
    body = [line if line.startswith("#") else " ".join(line.split()[:4]) for line in lines]
    (tmp_path / "pseudores").mkdir()
    (tmp_path / "pseudores" / source.name).write_text("\n".join(body) + "\n")
    with pytest.raises(TableError, match="no column idiode_a"):
        Kit(tmp_path).replica("lifted", "tt", 0.6, 1e-10, 4)


# BODY EFFECT OF THE INPUT PAIR
PAIR = ("pfet_01v8_lvt", 1.25)


def test_body_tables_raise_the_threshold():
    # the bulk beyond the source reverse-biases the source junction, so |VTH| rises with VSB; a bias of the
    # wrong sign would lower it
    from sizing.kit import Kit

    kit = Kit(ROOT / "sizing" / "tables")
    thresholds = [float(np.median(kit.mos(*PAIR, "tt", 0.3, vsb).column("vth_v"))) for vsb in (0, 0.2, 0.4, 0.6, 0.8, 1.0)]
    assert all(low + 0.01 < high for low, high in zip(thresholds, thresholds[1:])), thresholds


def test_point_body_at_swept_points_is_the_table():
    from sizing.kit import Kit

    kit = Kit(ROOT / "sizing" / "tables")
    for vds, vsb in [(0.3, 0), (0.2, 0.4), (0.6, 1.0)]:
        swept = kit.point(*PAIR, "tt", vds, 200, 10e-6, vsb)
        body = kit.point_body(*PAIR, "tt", vds, 200, 10e-6, vsb)
        assert body == pytest.approx(swept, rel=1e-9), (vds, vsb)


def test_point_body_between_swept_points():
    from sizing.kit import Kit

    kit = Kit(ROOT / "sizing" / "tables")
    below, above = kit.point_body(*PAIR, "tt", 0.3, 200, 10e-6, 0.4), kit.point_body(*PAIR, "tt", 0.3, 200, 10e-6, 0.6)
    middle = kit.point_body(*PAIR, "tt", 0.3, 200, 10e-6, 0.5)
    assert below["vgs"] < middle["vgs"] < above["vgs"]
    near, far = kit.point_body(*PAIR, "tt", 0.3, 200, 10e-6, 0.4), kit.point_body(*PAIR, "tt", 0.6, 200, 10e-6, 0.4)
    middle = kit.point_body(*PAIR, "tt", 0.45, 200, 10e-6, 0.4)
    assert min(near["gds"], far["gds"]) < middle["gds"] < max(near["gds"], far["gds"])
    assert middle["gds"] == pytest.approx(math.sqrt(near["gds"] * far["gds"]), rel=1e-9)


@pytest.mark.parametrize("vsb, passes", [(0.0, True), (-0.001, False), (1.0, True), (1.001, False)])
def test_point_body_just_past_its_sweep(vsb, passes):
    from sizing.kit import Kit, KitError

    kit = Kit(ROOT / "sizing" / "tables")
    if passes:
        assert kit.point_body(*PAIR, "tt", 0.3, 200, 10e-6, vsb)["vgs"] > 0
    else:
        with pytest.raises(KitError):
            kit.point_body(*PAIR, "tt", 0.3, 200, 10e-6, vsb)


def test_point_body_refuses_a_missing_or_mislabelled_table(tmp_path):
    import shutil

    from sizing.kit import Kit
    from sizing.table import TableError

    tables = tmp_path / "tables"
    shutil.copytree(ROOT / "sizing" / "tables" / "mos", tables / "mos")
    (tables / "mos" / "pfet_01v8_lvt_l1p25_vds0p3_vsb0p4_tt.txt").unlink()
    with pytest.raises(TableError):
        Kit(tables).point_body(*PAIR, "tt", 0.3, 200, 10e-6, 0.3)
    path = tables / "mos" / "pfet_01v8_lvt_l1p25_vds0p3_vsb0p6_tt.txt"
    path.write_text(path.read_text().replace("# vsb_v = 0.6", "# vsb_v = 0.4"))
    with pytest.raises(TableError):
        Kit(tables).point_body(*PAIR, "tt", 0.3, 200, 10e-6, 0.5)

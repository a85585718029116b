# ==============================================================================
# test_offset_fit.py    Expected offset sigma from device sensitivities
# ==============================================================================

import itertools
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import offset_fit as fit  # noqa: E402

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_group_sigma_and_share_of_a_linear_case():
    # Offset = 2 dV1 - 2 dV2 + dV3 (% per V), sigmas 10, 10 and 30 mV
    contributions = [("memory", 2 * 0.010), ("memory", -2 * 0.010), ("mirror", 1 * 0.030)]
    rows, total = fit.group_table(contributions)
    assert total == pytest.approx(math.sqrt(0.0008 + 0.0009), rel=1e-12)
    sigma = {group: value for group, value, _ in rows}
    share = {group: value for group, _, value in rows}
    assert sigma["memory"] == pytest.approx(math.sqrt(0.0008), rel=1e-12)
    assert sigma["mirror"] == pytest.approx(0.030, rel=1e-12)
    assert share["memory"] == pytest.approx(8 / 17, rel=1e-12)
    assert sum(share.values()) == pytest.approx(1.0)


def test_sensitivity_keeps_its_sign():
    assert fit.sensitivity(1.0, 0.8, 0.1) == pytest.approx(-2.0)
    assert fit.sensitivity(1.0, 0.8, -0.1) == pytest.approx(2.0)
    with pytest.raises(fit.FitError):
        fit.sensitivity(1.0, 0.8, 0.0)


def test_prediction_adds_slope_times_draw():
    # Two samples, two parameters with slopes +3 and -1
    predicted = fit.predicted_offsets(0.5, [[0.1, 0.0], [0.0, 0.2]], [3.0, -1.0])
    assert predicted.tolist() == pytest.approx([0.8, 0.3])


def test_random_signs_average_to_the_sum_of_squares():
    parts = [0.3, 0.4, -0.12]
    changes = [sum(sign * part for sign, part in zip(signs, parts))
               for signs in itertools.product([-1, 1], repeat=len(parts))]
    assert fit.random_sign_variance(changes) == pytest.approx(sum(part * part for part in parts))


def test_pelgrom_scaling_from_the_reference_group():
    rows = [("memory", 1.0, 0.5), ("mirror", 1.0, 0.5)]
    scaling = fit.pelgrom(rows, {"memory": 100.0, "mirror": 400.0}, "memory")
    assert scaling["mirror"][0] == pytest.approx(0.5)
    assert scaling["mirror"][1] == pytest.approx(2.0)
    assert scaling["memory"][1] == pytest.approx(1.0)


def test_kit_sigma_follows_area():
    constants = {("sg13_hv_nmos", "delvto"): 0.007, ("sg13_hv_nmos", "factuo"): 0.005,
                 ("sg13_hv_nmos", "w"): 3e-9, ("sg13_hv_nmos", "l"): 3e-9}
    device = fit.Device("x1", "camsi_core", "sg13_hv_nmos", ("a", "b", "c", "d"), 7e-6, 5e-6)
    sigma = fit.kit_sigma(device, constants)
    assert sigma["delvto"] == pytest.approx(0.007 / math.sqrt(35))
    assert sigma["factuo"] == pytest.approx(0.005 / math.sqrt(35))
    assert sigma["l"] == 3e-9


# ------------------------------------------------------------------------------
# Order of the table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_groups_sorted_largest_first_in_either_order(order):
    contributions = [("small", 0.1), ("large", 0.5), ("middle", -0.3)][::order]
    rows, _ = fit.group_table(contributions)
    assert [group for group, _, _ in rows] == ["large", "middle", "small"]


# ------------------------------------------------------------------------------
# Groups and names
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("block, name, group", [
    ("camsi_core", "xm1a",  "memory M1, M3, M5"),
    ("camsi_core", "xm5d",  "memory M1, M3, M5"),
    ("camsi_core", "xr7b",  "mirror M6, M7 and degeneration"),
    ("camsi_bias", "xmpr",  "input legs and VBP units"),
    ("camsi_bias", "xmpn",  "input legs and VBP units"),
    ("camsi_bias", "xmpnc", "bias, other"),
    ("camsi_core", "xmc1a", "cascodes"),
    ("camsi_core", "xmb",   "booster and replica"),
    ("camsi_bias", "xrc",   "booster and replica"),
    ("camsi_core", "xmby",  "range and power-down switches"),
    ("camsi_bias", "xsbh",  "bias, other"),
    ("camsi_core", "xnew",  "camsi_core, unlisted"),
])
def test_groups_by_schematic_name(block, name, group):
    assert fit.group_of(block, name) == group


SCHEMATIC = """\
.subckt camsi_core VDD VSS IN
xm1a IN G1 VSS VSS sg13_hv_nmos w=14u l=5u ng=2
xmc1a H VBNC IN VSS sg13_hv_nmos w=47u l=0.6u ng=8
xmns2 NS2 VBN2 VSS VSS sg13_hv_nmos w=24u l=8u ng=2
.ends camsi_core
"""


def test_extracted_fingers_map_back_to_the_schematic(tmp_path):
    path = tmp_path / "camsi_core.spice"
    path.write_text(SCHEMATIC)
    schematic = fit.schematic_devices(path)
    ports = fit.subckt_ports(SCHEMATIC)

    def finger(name, nets, width, length):
        return fit.Device(f"xdut.xcore.{name}", "camsi_core", "sg13_hv_nmos", nets, width, length)

    devices = [
        finger("x4", ("vss", "g1", "in", "vss"), 7e-6, 5e-6),                  # drain and source swapped
        finger("x3", ("h", "vbnc", "in", "vss"), 5.875e-6, 0.6e-6),
        finger("x13", ("vss", "vbn2", "net_232_2_20_55", "vss"), 12e-6, 8e-6),  # unlabelled net
        finger("x8", ("vss", "vss", "vss", "vss"), 7e-6, 5e-6),                 # layout dummy
        finger("x99", ("in", "g1", "vss", "vss"), 9e-6, 5e-6),                  # no such size
    ]
    unmatched = fit.name_devices(devices, schematic, ports)
    assert [device.name for device in devices[:3]] == ["xm1a", "xmc1a", "xmns2"]
    assert devices[3].group == "inert"
    assert [device.path for device in unmatched] == ["xdut.xcore.x99"]
    assert devices[4].group == "camsi_core, unlisted"
    assert [device.group for device in devices[:3]] == [
        "memory M1, M3, M5", "cascodes", "sink legs and VBN diode"]


def test_parallel_fingers_share_a_unit():
    devices = [fit.Device(f"xdut.xcore.x{number}", "camsi_core", "sg13_hv_nmos", nets, 7e-6, 5e-6)
               for number, nets in enumerate([("in", "g1", "vss", "vss"), ("vss", "g1", "in", "vss"),
                                              ("d3", "g3", "vss", "vss")])]
    units = fit.assign_units(devices)
    assert sorted(len(members) for members in units.values()) == [1, 2]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_cases_read_from_a_log():
    text = "@@case a\noffset_pct = 1.5e-01\n@@case b\noffset_pct = -2.0e-02\n"
    assert fit.read_cases(text, "offset_pct", "log") == {"a": 0.15, "b": -0.02}


@pytest.mark.parametrize("text", [
    "@@case a\noffset_pct = 1.5e-01\n@@case b\nheld = 1e-5\n",                  # figure missing
    "@@case a\noffset_pct = 1.5e-0x1\n",                                       # garbled number
    "@@case a\nError: measure  held  (AVG) : out of interval\noffset_pct = 1\n",  # ngspice error
    "@@case a\ndoAnalyses: TRAN:  Timestep too small\noffset_pct = 1\n",
    "@@case a\noffset_pct = 1\n@@case a\noffset_pct = 2\n",                     # case twice
])
def test_bad_logs_fail(text):
    with pytest.raises(fit.FitError):
        fit.read_cases(text, "offset_pct", "log")


def test_probe_must_print_every_parameter():
    device = fit.Device("xdut.xcore.x1", "camsi_core", "sg13_hv_nmos", ("a", "b", "c", "d"), 1e-6, 1e-6)
    values = fit.read_probe("@n.xdut.xcore.x1.nsg13_hv_nmos[delvto] = 0.0\n", "probe")
    with pytest.raises(fit.FitError):
        fit.probed(values, [device], "probe")
    with pytest.raises(fit.FitError):
        fit.read_probe("nothing printed\n", "probe")
    with pytest.raises(fit.FitError):
        fit.read_probe("@n.x1.nsg13_hv_nmos[w] = 7.0e-0.6\n", "probe")


def test_kit_constants_missing_fail(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(".param sg13g2_hv_nmos_delvto_mm  = 0.007\n")
    with pytest.raises(fit.FitError):
        fit.kit_constants(path)
    with pytest.raises(FileNotFoundError):
        fit.kit_constants(tmp_path / "absent.lib")


def test_run_folder_missing_or_only_samples_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.bench_folder(tmp_path, "offset", "tt")
    sample = tmp_path / "spec" / "offset" / "tt_range_hi_0_sample_1"
    sample.mkdir(parents=True)
    with pytest.raises(fit.FitError):
        fit.bench_folder(tmp_path, "offset", "tt")
    nominal = tmp_path / "spec" / "offset" / "tt"
    nominal.mkdir()
    (nominal / "run.sp").write_text("* deck\n")
    with pytest.raises(fit.FitError):
        fit.bench_folder(tmp_path, "offset", "tt")


def test_deck_without_control_fails():
    with pytest.raises(fit.FitError):
        fit.split_deck("* title\nvdd VDD 0 3.3\n.end\n")
    head, saves, body = fit.split_deck("* t\nr1 a 0 1\n.control\nsave v(a)\ntran 1n 1u\nprint x\n.endc\n.end\n")
    assert saves == ["save v(a)"] and body == ["tran 1n 1u", "print x"]


def test_regroup_needs_a_complete_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"nominal_pct": 0.05}')
    context = fit.SimpleNamespace(fitted_units={}, sign_blocks=[])
    with pytest.raises(fit.FitError):
        fit.reuse(context, path)
    path.write_text("{garbled")
    with pytest.raises(fit.FitError):
        fit.reuse(context, path)


def test_no_contribution_fails():
    with pytest.raises(fit.FitError):
        fit.group_table([("memory", 0.0)])
    with pytest.raises(fit.FitError):
        fit.group_table([("memory", math.nan)])
    with pytest.raises(fit.FitError):
        fit.random_sign_variance([])

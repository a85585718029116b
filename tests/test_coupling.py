# ==============================================================================
# test_coupling.py    Memory-gate capacitances from an extracted netlist
# ==============================================================================

import subprocess
import sys

from conftest import PROJECT_ROOT

SCRIPT = PROJECT_ROOT / "layout" / "coupling.py"

NETLIST = """\
* extracted camsi_core
.subckt camsi_core VDD VSS IN OUT X PHI PHIB
X1 g1 PHI g3 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u
X2 g1 PHI g5 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u
X3 g5 VSS g1 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u
C1 g1 g3 {g1_g3}
C2 g5 g1 {g1_g5}
C3 VSS g3 {g3_vss}
C4 g5 VSS {g5_vss}
C5 g3 g5 0.5f
C6 h g5 {h_g5}
C7 g3 h {h_g3}
.ends
"""


def run(tmp_path, text, *options):
    path = tmp_path / "camsi_core.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=60)


def netlist(g1_g3="0.5f", g1_g5="0.7f", g3_vss="29f", g5_vss="59.3f", h_g3="0.3f", h_g5="0.2f"):
    return NETLIST.format(g1_g3=g1_g3, g1_g5=g1_g5, g3_vss=g3_vss, g5_vss=g5_vss,
                          h_g3=h_g3, h_g5=h_g5)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name):
            return float(line[len(name):].split()[0])
    raise AssertionError(f"{name} not printed:\n{output}")


def test_balanced_gates_pass(tmp_path):
    result = run(tmp_path, netlist())
    assert result.returncode == 0, result.stdout + result.stderr
    assert abs(figure(result.stdout, "difference") - 0.2) < 1e-6
    assert abs(figure(result.stdout, "H difference") + 0.1) < 1e-6
    assert abs(figure(result.stdout, "wiring C(G3)") - 30.3) < 1e-6
    assert abs(figure(result.stdout, "wiring C(G5)") - 60.7) < 1e-6
    assert abs(figure(result.stdout, "wiring ratio") - 60.7 / 30.3) < 1e-4


def test_junctions_count_each_terminal_on_its_net(tmp_path):
    result = run(tmp_path, netlist())
    assert "junction G3          0.340 um2     2.68 um" in result.stdout
    assert "junction G5          0.680 um2     5.36 um" in result.stdout


def test_coupling_of_g5_to_g1_fails(tmp_path):
    result = run(tmp_path, netlist(g1_g5="1.6f"))
    assert result.returncode == 1
    assert abs(figure(result.stdout, "difference") - 1.1) < 1e-6


def test_coupling_of_g3_to_g1_fails_with_sign(tmp_path):
    result = run(tmp_path, netlist(g1_g3="1.6f"))
    assert result.returncode == 1
    assert abs(figure(result.stdout, "difference") + 0.9) < 1e-6


def test_coupling_of_h_to_g5_fails(tmp_path):
    result = run(tmp_path, netlist(h_g5="1.0f"))
    assert result.returncode == 1
    assert abs(figure(result.stdout, "H difference") - 0.7) < 1e-6
    assert "C(H,G5) - C(H,G3)" in result.stdout


def test_ratio_off_by_two_percent_fails(tmp_path):
    result = run(tmp_path, netlist(g5_vss="60.5f"))
    assert result.returncode == 1
    assert "outside 2 within 1%" in result.stdout


def test_swapped_gates_fail(tmp_path):
    swapped = netlist().replace("g3", "tmp").replace("g5", "g3").replace("tmp", "g5")
    result = run(tmp_path, swapped)
    assert result.returncode == 1


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    result = run(tmp_path, netlist(g1_g3="lots"))
    assert result.returncode == 2
    assert "not a number" in result.stderr


def test_value_with_trailing_letters_fails(tmp_path):
    result = run(tmp_path, netlist(g1_g3="0.5fx"))
    assert result.returncode == 2
    assert "not a number: '0.5fx'" in result.stderr


def test_netlist_without_capacitors_fails(tmp_path):
    result = run(tmp_path, "X1 g1 PHI g3 VSS sg13_hv_nmos w=1u l=0.45u\n")
    assert result.returncode == 2


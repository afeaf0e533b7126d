"""LO coupling balance on small netlists with known capacitors."""

import pytest

NETLIST = """* mixer_core, extracted by Magic
.subckt mixer_core vdd vss gp gn ap an vbp vbpc lo_a lo_b if_p if_n
X0 tp ga if_p vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X1 tn gb if_p vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X2 bp vbpc tp bp sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X3 bn vbpc tn bn sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
Cw0 ga tp 1.0e-15
Cw1 tp gb 0.4e-15
Cw2 ga tn 0.7e-15
Cw3 gb tn 0.2e-15
Cw4 ga tp 0.1f
Cw5 bp ga 300a
Cw6 ga gp 0.05fF
Cw7 gb gn
+ 2e-17
Cw8 ga vss 9e-15
Cw9 ap an 2e-15
.ends mixer_core
"""

# C(ga, x) - C(gb, x) in fF, from the capacitors above
EXPECTED = {
    "ga_gb_tp_ff": 0.7, "ga_gb_tn_ff": 0.5, "ga_gb_t_imbalance_ff": 0.2,
    "ga_gb_bp_ff": 0.3, "ga_gb_bn_ff": 0.0, "ga_gb_b_imbalance_ff": 0.3,
    "ga_gb_gp_ff": 0.05, "ga_gb_gn_ff": -0.02, "ga_gb_g_imbalance_ff": 0.07,
    "ga_gb_ap_ff": 0.0, "ga_gb_an_ff": 0.0, "ga_gb_a_imbalance_ff": 0.0,
}


def swapped(text, first, second):
    return text.replace(f" {first} ", " @ ").replace(f" {second} ", f" {first} ").replace(" @ ", f" {second} ")


def run(tmp_path, run_tool, text, name="core.spice"):
    path = tmp_path / name
    path.write_text(text)
    return run_tool("coupling", path)


def test_known_differences(tmp_path, run_tool, parse_figures):
    result = run(tmp_path, run_tool, NETLIST)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures.keys() == EXPECTED.keys()
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=1e-5), name


def test_swapped_phases_change_sign(tmp_path, run_tool, parse_figures):
    result = run(tmp_path, run_tool, swapped(NETLIST, "ga", "gb"))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(-value, abs=1e-5), name


def test_swapped_sides_change_imbalance_sign(tmp_path, run_tool, parse_figures):
    result = run(tmp_path, run_tool, swapped(NETLIST, "tp", "tn"))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["ga_gb_tp_ff"] == pytest.approx(EXPECTED["ga_gb_tn_ff"], abs=1e-5)
    assert figures["ga_gb_t_imbalance_ff"] == pytest.approx(-EXPECTED["ga_gb_t_imbalance_ff"], abs=1e-5)


def test_missing_file_fails(tmp_path, run_tool):
    result = run_tool("coupling", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("line", ["Cw10 ga tp", "Cw10 ga tp lots", "Cw10 ga tp 1.0e-15x3"])
def test_garbled_capacitor_fails(tmp_path, run_tool, line):
    result = run(tmp_path, run_tool, NETLIST.replace(".ends", line + "\n.ends"))
    assert result.returncode != 0
    assert "cannot read capacitor" in result.stderr
    assert result.stdout == ""


def test_netlist_without_the_core_fails(tmp_path, run_tool):
    result = run(tmp_path, run_tool, "* empty deck\n.end\n")
    assert result.returncode != 0
    assert result.stdout == ""

    text = "\n".join(line for line in NETLIST.splitlines() if "gn" not in line) + "\n"
    result = run(tmp_path, run_tool, text)
    assert result.returncode != 0
    assert "gn" in result.stderr

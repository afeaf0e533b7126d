"""g1 and g3 from DC sweeps with known polynomial coefficients."""

import numpy as np
import pytest

from meas import gsweep

MAIN = (2.3e-3, 18.9e-3, 30e-3, -56e-3)
AUX = (95e-6, 1.8e-3, 14e-3, 60e-3)


def write_sweep(path, main, aux, low=-0.06, high=0.06):
    offset = np.linspace(low, high, round((high - low) / 0.001) + 1)
    rows = ["v-sweep main aux"]
    for v in offset:
        current_main = sum(c * v**k for k, c in enumerate(main))
        current_aux = sum(c * v**k for k, c in enumerate(aux))
        rows.append(f"{v:.10e} {current_main:.10e} {current_aux:.10e}")
    path.write_text("\n".join(rows) + "\n")


def parse(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines()}


def test_known_cubic(tmp_path, run_tool):
    write_sweep(tmp_path / "gm_0.dat", MAIN, (0, 0, 0, 0))
    write_sweep(tmp_path / "gm_1.dat", MAIN, AUX)
    result = run_tool("gsweep", "--dir", tmp_path, "gm_0.dat", "gm_1.dat")
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["main_g1_ms"] == pytest.approx(18.9, rel=1e-3)
    assert figures["main_g3_ma_v3"] == pytest.approx(-56.0, rel=1e-3)
    assert figures["aux_g3_ma_v3_code1"] == pytest.approx(60.0, rel=1e-3)
    assert figures["sum_g3_ma_v3_code1"] == pytest.approx(4.0, abs=0.1)
    assert figures["cancel_code"] == 1


def test_cancel_code_follows_the_smaller_sum(tmp_path, run_tool):
    # unequal sums in both orders: the code with the smaller magnitude must win
    write_sweep(tmp_path / "a.dat", MAIN, (0, 0, 0, 50e-3))
    write_sweep(tmp_path / "b.dat", MAIN, (0, 0, 0, 70e-3))
    first = parse(run_tool("gsweep", "--dir", tmp_path, "a.dat", "b.dat").stdout)
    second = parse(run_tool("gsweep", "--dir", tmp_path, "b.dat", "a.dat").stdout)
    assert first["cancel_code"] == 0
    assert second["cancel_code"] == 1


def test_short_sweep_fails(tmp_path, run_tool):
    write_sweep(tmp_path / "gm_0.dat", MAIN, AUX, low=-0.02, high=0.02)
    result = run_tool("gsweep", "--dir", tmp_path, "gm_0.dat")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "does not cover" in result.stderr


def test_missing_and_garbled_sweeps_fail(tmp_path, run_tool):
    write_sweep(tmp_path / "gm_0.dat", MAIN, AUX)
    assert run_tool("gsweep", "--dir", tmp_path, "gm_0.dat", "gm_1.dat").returncode == 2
    text = (tmp_path / "gm_0.dat").read_text().splitlines()
    text[10] = text[10].replace("e-03", "e-0x")
    (tmp_path / "gm_2.dat").write_text("\n".join(text) + "\n")
    result = run_tool("gsweep", "--dir", tmp_path, "gm_2.dat")
    assert result.returncode == 2
    assert result.stdout == ""

"""The datasheet plots' readers (the rf bench's Touchstone and NF files), their known answers and their
failures, and the rf bench's NF file read back."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))

import datasheet_plots as dp  # noqa: E402
import rf  # noqa: E402

DB_4, DB_2, DB_HALF = 20 * np.log10(4), 20 * np.log10(2), 20 * np.log10(0.5)


def test_s2p_known_answer_each_port_in_its_place():
    f, S, said = dp.read_s2p(CASES / "known_amp.s2p", "typical")
    assert said == {"corner": "typical", "tb": 8, "tf": 3, "netlist": "extracted core"}
    assert f == pytest.approx([1e8, 5.5e9, 2.01e10], rel=1e-12)
    db = dp.s_db(S)
    assert db["S11"] == pytest.approx([-20, -20, -20], abs=1e-9)
    assert db["S21"] == pytest.approx([DB_2, DB_4, DB_2], abs=1e-9)       # a factor 2 is 6 dB off
    assert db["S12"] == pytest.approx([-40, -40, -40], abs=1e-9)          # S12 is not S21
    assert db["S22"] == pytest.approx([DB_HALF] * 3, abs=1e-9)            # S22 is not S11
    assert S[1, 1, 0] == pytest.approx(4j) and S[1, 0, 1] == pytest.approx(-0.01j)


def test_nf_known_answer():
    f, nf, said = dp.read_nf_csv(CASES / "nf_known.csv", "typical")
    assert f == pytest.approx([4.5e9, 5.5e9, 6.5e9], rel=1e-12)
    assert nf == pytest.approx([2.5, 2.0, 3.25], abs=1e-12)
    assert said["tb"] == 8 and said["tf"] == 3 and said["netlist"] == "extracted core"


def test_rf_bench_nf_file_reads_back(tmp_path):
    f = np.linspace(4.5e9, 6.5e9, 21)
    nf = 2.3 + 0.4 * ((f - 5.5e9) / 1e9) ** 2
    path = tmp_path / "nf_slow_hot.csv"
    rf.write_nf_csv(path, f, nf, ["Wisla LNA noise figure, corner slow_hot, trimmed codes tb=11 tf=2; "
                                  "signoff rf bench; extracted core; MOS form rfmode=0"])
    f2, nf2, said = dp.read_nf_csv(path, "slow_hot")
    assert f2 == pytest.approx(f, rel=1e-9) and nf2 == pytest.approx(nf, abs=1e-6)
    assert f2[10] == 5.5e9 and said["tb"] == 11 and said["tf"] == 2
    with pytest.raises(ValueError):
        rf.write_nf_csv(path, f, nf[:-1], [])


def test_rf_bench_names_its_netlist(tmp_path):
    extracted, schematic = tmp_path / "x.spice", tmp_path / "s.spice"
    extracted.write_text("* The cells of bench rf\n* wisla_core, extracted by Magic\n.subckt wisla_core a\n")
    schematic.write_text("* The cells of bench rf\n.subckt wisla_core a\n")
    assert rf.netlist_kind(extracted) == "extracted core"
    assert rf.netlist_kind(schematic) == "schematic core"


def damaged(tmp_path, case, edit, name):
    path = tmp_path / name
    path.write_text(edit((CASES / case).read_text()))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("6.5e9,3.25\n", ""), "truncated"),
    (lambda t: t.replace("6.5e9,3.25\n", "6.5e9,3.2x\n"), "not a number"),
    (lambda t: t.replace("6.5e9,3.25\n", "6.5e9\n"), "has 1 values"),
    (lambda t: t.replace("6.5e9,3.25\n", "6.5e9,3.25,1\n"), "has 3 values"),
    (lambda t: t.replace("frequency_hz,nf_db\n", ""), "header"),
    (lambda t: t.replace("5.5e9,2.0", "6.6e9,2.0"), "not increasing"),
    (lambda t: t.replace("5.5e9,2.0", "5.5e9,-2.0"), "below 0 dB"),
    (lambda t: t.replace("5.5e9,2.0", "5.5e9,nan"), "NaN"),
    (lambda t: t.replace("e9,", ","), "needs"),   # GHz written as Hz
    (lambda t: t.replace("tb=8 tf=3", "tb=8"), "no comment line"),
    (lambda t: t.replace("corner typical", "corner slow_hot"), "not typical"),
])
def test_garbled_nf_file_fails_naming_it(tmp_path, edit, message):
    path = damaged(tmp_path, "nf_known.csv", edit, "nf_typical.csv")
    with pytest.raises(dp.DatasheetError, match=message) as caught:
        dp.read_nf_csv(path, "typical")
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("0.006 0.008  0.0 0.5\n", "0.006\n"), "values"),
    (lambda t: t.replace("! points 3", "! points 4"), "truncated"),
    (lambda t: t.replace("2.01e10", "1.9e10"), "needs"),
    (lambda t: t.replace("R 50", "R 75"), "50 ohm"),
    (lambda t: t.replace("signoff rf bench", "some bench"), "no comment line"),
])
def test_garbled_s2p_fails_naming_it(tmp_path, edit, message):
    path = damaged(tmp_path, "known_amp.s2p", edit, "wisla_typical.s2p")
    with pytest.raises(dp.DatasheetError, match=message) as caught:
        dp.read_s2p(path, "typical")
    assert str(path) in str(caught.value)


def test_missing_files_fail_naming_them(tmp_path):
    for reader, name in ((dp.read_s2p, "wisla_typical.s2p"), (dp.read_nf_csv, "nf_typical.csv")):
        with pytest.raises(dp.DatasheetError, match="cannot read") as caught:
            reader(tmp_path / name, "typical")
        assert name in str(caught.value)


def test_config_corners():
    assert dp.config_corners(ROOT / "signoff" / "wisla.toml") == [
        "typical", "slow_hot", "slow_cold", "fast_cold", "ss_bcs_hot"]


def data_folder(tmp_path, corners):
    """build/touchstone/ as make touchstone leaves it, from the known cases, and its configuration."""
    data = tmp_path / "touchstone"
    data.mkdir()
    (data / "commit").write_text("abc1234\n")
    for corner in corners:
        for case, name in (("known_amp.s2p", f"wisla_{corner}.s2p"), ("nf_known.csv", f"nf_{corner}.csv")):
            (data / name).write_text((CASES / case).read_text().replace("corner typical", f"corner {corner}"))
    config = tmp_path / "plots.toml"
    config.write_text("".join(f'[[corner]]\nname = "{c}"\n' for c in corners))
    return data, config


def test_plots_written_small(tmp_path):
    data, config = data_folder(tmp_path, ["typical", "slow_hot"])
    out = tmp_path / "doc"
    assert dp.main(["--config", str(config), "--data", str(data), "--out", str(out)]) == 0
    for name in ("sparams.png", "nf.png"):
        size = (out / name).stat().st_size
        assert 5_000 < size < 120_000
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("remove", ["nf_slow_hot.csv", "wisla_typical.s2p", "commit"])
def test_plots_fail_on_a_missing_file(tmp_path, remove):
    data, config = data_folder(tmp_path, ["typical", "slow_hot"])
    (data / remove).unlink()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "datasheet_plots.py"), "--config", str(config),
                           "--data", str(data), "--out", str(tmp_path / "doc")], capture_output=True, text=True)
    assert done.returncode == 1
    assert remove in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "doc" / "sparams.png").exists()


def test_source_line_names_extracted_core_and_commit():
    curves = {"typical": {"netlist": "extracted core"}}
    assert dp.source_line(curves, "abc1234", "abc1234") == (
        "extracted core (wisla_core from its layout), signoff rf bench, trimmed codes per corner; commit abc1234")
    mixed = {"a": {"netlist": "extracted core"}, "b": {"netlist": "schematic core"}}
    line = dp.source_line(mixed, "abc1234", "def5678")
    assert "extracted core and schematic core" in line and "from its layout" not in line
    assert "runs at commit abc1234, plotted at def5678" in line

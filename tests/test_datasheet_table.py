"""The datasheet's results table, from a signoff run's printed figures."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import datasheet_table as dt  # noqa: E402

RF = ["nf_db", "nf_untrimmed_db", "s21_db", "s11_db", "s11_wide_db", "s22_db", "peak_offset_mhz",
      "peak_offset_untrimmed_mhz", "k_min", "delta_max", "zd1_max_ohm", "tb_code", "tf_code", "rg_m1_ohm",
      "wire_scale", "wire_resistors", "s2_resonance_ghz", "s2_c_ff"]
MODEL = ["nf_db", "s21_db", "nf_error_db", "input_q", "fmin_db", "rn_ohm", "gamma_opt_mag", "gamma_opt_deg",
         "nf_closed_db", "s21_closed_db", "q_in_closed"]
DC = ["icore_error_pct", "icore_error_untrimmed_pct", "p_mw", "m1_vds_v", "m2copy_margin_v"]


def write(folder, bench, corner, values):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in values.items()))


def fake_runs(tmp_path):
    lna, core = tmp_path / "wisla", tmp_path / "wisla_core"
    for i, c in enumerate(dt.CORNERS):
        write(lna, "rf", c, {k: 1.0 + i for k in RF} | {"nf_db": 2.5 + 0.1 * i, "rg_m1_ohm": 0.31,
                                                         "wire_scale": [1.0, 2.712, 1.716, 0.6435, 1.017][i]})
        write(lna, "model", c, {k: 1.0 + i for k in MODEL} | {"nf_db": 2.05 + 0.1 * i, "nf_error_db": 0.05})
        write(lna, "dc", c, {k: 0.5 for k in DC})
        write(lna, "function", c, {"gain_db": 14.0})
        write(lna, "codes", c, {"tf_high_pct": 5.2 + 0.1 * i, "tf_low_pct": -4.9 - 0.1 * i})
        write(lna, "noise_shares", c, {"share_rb": 0.009})
        if c != "ss_bcs_hot":
            write(core, "core_dc", c, {"icore_untrimmed_error_pct": -1.5})
    write(lna, "iip3", "typical", {"iip3_dbm": -8.0})
    for c in dt.MISMATCH:
        for n, v in ((1, -3.3), (2, 1.7)):
            write(lna, "dc", f"{c}_sample_{n}", {k: v for k in DC})
    return lna, core


def page(tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text(f"# Datasheet\n\n{dt.BEGIN}\nold\n{dt.END}\n\nafter\n")
    return doc


def test_table_names_the_run_and_places_each_corner(tmp_path):
    lna, core = fake_runs(tmp_path)
    doc = page(tmp_path)
    dt.main(["x", str(lna), str(core), "run R at abc1234", str(doc)])
    text = doc.read_text()
    assert "From run R at abc1234." in text and "\nold\n" not in text and text.endswith("after\n")
    nf = next(line for line in text.splitlines() if line.startswith("| NF at 5.5 GHz, 290 K"))
    assert nf.split("|")[2:8] == [" extracted, R and C ", " 2.50 dB ", " 2.60 dB ", " 2.70 dB ", " 2.80 dB ", " 2.90 dB "]
    scale = next(line for line in text.splitlines() if line.startswith("| wire and via resistance"))
    assert scale.split("|")[3:8] == [" x1.00 ", " x2.71 ", " x1.72 ", " x0.64 ", " x1.02 "]
    side = next(line for line in text.splitlines() if line.startswith("| slow_hot |"))
    assert side.split("|")[2:6] == [" x2.71 ", " 2.60 dB ", " 2.15 dB ", " +0.050 dB "]
    assert "0.31 ohm (the fingers' poly" in text
    assert "C only" not in text
    spread = next(line for line in text.splitlines() if line.startswith("| core current after trim, 30"))
    assert "-3.3 to +1.7 %" in spread


def test_a_missing_figure_fails_and_names_it(tmp_path):
    lna, core = fake_runs(tmp_path)
    write(lna, "rf", "slow_cold", {k: 1.0 for k in RF if k != "s22_db"})
    with pytest.raises(SystemExit, match="rf at slow_cold printed no s22_db"):
        dt.main(["x", str(lna), str(core), "run", str(page(tmp_path))])


def test_a_garbled_figure_fails(tmp_path):
    lna, core = fake_runs(tmp_path)
    (lna / "spec" / "model" / "typical" / "command.log").write_text("nf_db = 2.1x\n")
    with pytest.raises(SystemExit, match="not a number"):
        dt.main(["x", str(lna), str(core), "run", str(page(tmp_path))])


def test_no_samples_fails(tmp_path):
    lna, core = fake_runs(tmp_path)
    for p in (lna / "spec" / "dc").glob("fast_cold_sample_*"):
        for f in p.iterdir():
            f.unlink()
        p.rmdir()
    with pytest.raises(SystemExit, match="no mismatch samples of dc at fast_cold"):
        dt.main(["x", str(lna), str(core), "run", str(page(tmp_path))])


def test_a_page_without_its_marks_fails(tmp_path):
    lna, core = fake_runs(tmp_path)
    doc = tmp_path / "datasheet.md"
    doc.write_text("# no marks\n")
    with pytest.raises(SystemExit, match="marks"):
        dt.main(["x", str(lna), str(core), "run", str(doc)])


def test_a_run_without_the_wire_scale_fails(tmp_path):
    lna, core = fake_runs(tmp_path)
    write(lna, "rf", "fast_cold", {k: 1.0 for k in RF if k != "wire_scale"})
    with pytest.raises(SystemExit, match="rf at fast_cold printed no wire_scale"):
        dt.main(["x", str(lna), str(core), "run", str(page(tmp_path))])


def test_a_run_on_a_netlist_without_wires_fails(tmp_path):
    lna, core = fake_runs(tmp_path)
    write(lna, "rf", "slow_cold", {k: 1.0 for k in RF} | {"wire_resistors": 0})
    with pytest.raises(SystemExit, match="rf at slow_cold simulated no wire resistor"):
        dt.main(["x", str(lna), str(core), "run", str(page(tmp_path))])


def test_the_core_run_is_read_for_the_core_alone(tmp_path):
    lna, core = fake_runs(tmp_path)
    write(core, "core_dc", "slow_hot", {"icore_untrimmed_error_pct": 4.25})
    doc = page(tmp_path)
    dt.main(["x", str(lna), str(core), "run", str(doc)])
    line = next(x for x in doc.read_text().splitlines() if x.startswith("| core current untrimmed, the core alone"))
    assert line.split("|")[3:5] == [" -1.5 % ", " +4.2 % "]


def test_the_bank_reach_keeps_its_signs_and_the_copy_margin_is_in_millivolts(tmp_path):
    lna, core = fake_runs(tmp_path)
    write(lna, "dc", "slow_hot", {k: 0.5 for k in DC} | {"m2copy_margin_v": 0.085})
    write(lna, "rf", "typical", {k: 1.0 for k in RF} | {"s2_resonance_ghz": 5.367, "s2_c_ff": 567.3})
    doc = page(tmp_path)
    dt.main(["x", str(lna), str(core), "run", str(doc)])
    lines = doc.read_text().splitlines()
    bank = next(x for x in lines if x.startswith("| the bank's reach"))
    assert bank.split("|")[3:5] == [" +5.20; -4.90 % ", " +5.30; -5.00 % "]
    copy = next(x for x in lines if x.startswith("| the replica's cascode copy"))
    assert copy.split("|")[3:5] == [" 500 mV ", " 85 mV "]
    res = next(x for x in lines if x.startswith("| where Li resonates"))
    assert res.split("|")[3] == " 5.37 GHz; 567 fF "


def test_a_missing_codes_bench_fails(tmp_path):
    lna, core = fake_runs(tmp_path)
    (lna / "spec" / "codes" / "fast_cold" / "command.log").unlink()
    with pytest.raises(SystemExit, match="no figures at .*codes/fast_cold"):
        dt.main(["x", str(lna), str(core), "run", str(page(tmp_path))])

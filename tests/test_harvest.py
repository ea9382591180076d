"""tools/harvest.py: a whole run's figures, and the ways a run folder can be short."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import harvest  # noqa: E402

VALUES = "row,where,value,unit,netlist\nidd_active,tt temp=27 vdd=1.8,45.9013,uA,schematic\n"


def make_run(tmp_path, values=VALUES, verdict="OPEN", samples=((1, 7.0, -8.0), (2, 9.0, -6.0))):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"verdict": verdict}))
    (run / "spec" / "values.csv").write_text(values)
    for n, st, tf in samples:
        d = run / "spec" / "sw" / f"tt_temp_25.0_vdd_1.62_sample_{n}"
        d.mkdir(parents=True)
        d.joinpath("command.log").write_text(
            f"sw_st_mv = {st}\nsw_tf_mv = {tf}\ndist_st_mv = {st}\ndist_tf_mv = {-tf}\ncpu_s = 18\n")
    nominal = run / "spec" / "sw" / "tt_temp_25.0_vdd_1.62"
    nominal.mkdir(parents=True)
    nominal.joinpath("command.log").write_text("sw_st_mv = 100\n")
    return run


def test_known_run(tmp_path, capsys):
    harvest.main(["harvest", str(make_run(tmp_path))])
    out = capsys.readouterr().out
    assert "verdict = SIGNOFF OPEN" in out
    assert "row | idd_active | tt temp=27 vdd=1.8 | 45.9013 | uA | schematic" in out
    # mean of 7 and 9 is 8, sigma sqrt(2); the nominal folder (100) is no sample
    assert "sw | tt_temp_25.0_vdd_1.62 | sw_st_mv | 2 | +8.000 | 1.414" in out
    assert "sw | tt_temp_25.0_vdd_1.62 | dist_tf_mv | 2 | +7.000 | 1.414" in out


@pytest.mark.parametrize("values", ["", "row,where\n", "row,where,value,unit,netlist\n",
                                    "row,where,value,unit,netlist\nidd_active,tt,4x5,uA,schematic\n",
                                    "row,where,value,unit,netlist\nidd_active,tt,45\n"])
def test_bad_values(tmp_path, values):
    with pytest.raises(SystemExit):
        harvest.main(["harvest", str(make_run(tmp_path, values=values))])


def test_no_verdict(tmp_path):
    with pytest.raises(SystemExit):
        harvest.main(["harvest", str(make_run(tmp_path, verdict="maybe"))])


def test_no_samples(tmp_path):
    with pytest.raises(SystemExit):
        harvest.main(["harvest", str(make_run(tmp_path, samples=()))])


def test_sample_without_figure(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "sw" / "tt_temp_25.0_vdd_1.62_sample_1" / "command.log").write_text("sw_st_mv = 7\n")
    with pytest.raises(SystemExit):
        harvest.main(["harvest", str(run)])


def test_missing_folder(tmp_path):
    with pytest.raises(SystemExit):
        harvest.main(["harvest", str(tmp_path / "nothing")])

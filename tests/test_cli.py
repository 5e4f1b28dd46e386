import dataclasses
import json
import re

import pytest

from oltherm import cli
from oltherm.cells import CELLS
from oltherm.corners import CornerError, all_corners, sample_corners
from oltherm.kit import extrapolated
from oltherm.measure import Point
from oltherm.runs import measure_points
from oltherm.files import StageFailed
from oltherm.stages import failed_jobs, run_jobs

from conftest import CLK_TO_Q

POINT = ["point", "sg13g2_dfrbp_1", "sg13g2_dfrbp_1.clk_to_q"]
GOOD = {"--vdd": "1.2", "--temp": "25", "--slew": "0.1", "--load": "0.01"}


def _point_args(**changed):
    values = dict(GOOD, **{f"--{k}": v for k, v in changed.items()})
    return POINT + [word for pair in values.items() for word in pair]


@pytest.mark.parametrize(
    "changed, says",
    [
        ({"vdd": "0"}, "a supply of 0 V is not above zero"),
        ({"vdd": "-1.2"}, "a supply of -1.2 V is not above zero"),
        ({"slew": "-0.1"}, "a slew of -0.1 ns is not above zero"),
        ({"load": "-0.001"}, "a load of -0.001 pF is negative"),
        ({"temp": "warm"}, "'warm' is not a number"),
        ({"temp": "nan"}, "'nan' is not a finite number"),
    ],
)
def test_bad_value_is_refused_in_one_line_with_exit_2(capsys, changed, says):
    with pytest.raises(SystemExit) as stop:
        cli.main(_point_args(**changed))
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and says in err


@pytest.mark.parametrize(
    "argv",
    [["ztc"], ["sweep", "--jobs", "0"], ["devices", "--reltol", "-1e-3"], ["report", "--temp", "hot"], ["sweep", "--temp", "inf"]],
)
def test_other_bad_command_lines_are_refused_in_one_line(capsys, argv):
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    assert stop.value.code == 2
    assert capsys.readouterr().err.count("\n") == 1


def test_a_zero_load_is_a_value_not_an_error():
    args = cli.parser().parse_args(_point_args(load="0"))
    assert args.load == 0.0


@pytest.mark.parametrize("temp, flagged", [(150.0, True), (-41.0, True), (125.0, False), (-40.0, False), (25.0, False)])
def test_model_extrapolation_flag(temp, flagged):
    note = extrapolated(temp)
    assert (note is not None) is flagged
    if flagged:
        assert "model extrapolation" in note


def test_failed_stage_ends_in_one_line_with_exit_1(monkeypatch, capsys):
    def fail(*args, **kwargs):
        raise StageFailed("1 jobs failed, first x: deck /tmp/x.sp\nngspice said more")

    monkeypatch.setattr(cli, "cells_stage", fail)
    assert cli.main(["cells", "--sample", "ci", "--corner", "tt_1p20V_25C"]) == 1
    err = capsys.readouterr().err
    assert err == "oltherm: 1 jobs failed, first x: deck /tmp/x.sp\n"


def test_failed_jobs_line_names_the_first_failure_and_counts_the_rest():
    failures = [(("b", "tt"), "MeasureError: late (deck /b.sp)"), (("a", "tt"), "MeasureError: early (deck /a.sp)")]
    assert failed_jobs(failures) == "2 jobs failed, first a/tt: MeasureError: early (deck /a.sp) and 1 more"


@pytest.mark.spice
def test_job_that_fails_its_measurement_names_its_deck_in_one_line(pool, tmp_path):
    # the Q edges are asked in the wrong order, so Q is at the wrong rail before the first measured edge
    wrong = dataclasses.replace(CLK_TO_Q, name="wrong_sense", measured=((2, "fall"), (5, "rise")))
    point = Point(1.2, 25.0, 0.1, 0.01)
    results, failures = run_jobs(pool, [(("wrong_sense",), measure_points, (wrong, [point], str(tmp_path / "cache")))], "test", False)
    assert results == {} and len(failures) == 1
    text = failures[0][1]
    assert "\n" not in text
    deck = re.search(r"\(deck (\S+)\)", text)
    assert deck and deck.group(1).endswith(".sp")
    assert not (tmp_path / "cache").exists()


@pytest.mark.parametrize(
    "argv, full",
    [(["ztc", "--cells"], True), (["ztc", "--cells", "--sample", "ci"], False), (["ztc", "--cells", "--cell", "sg13g2_dfrbp_1"], False)],
)
def test_a_run_is_full_by_its_command_line_not_by_its_cells(argv, full):
    # the CI sample holds every built cell, and must still be a sample run
    assert cli._full(cli.parser().parse_args(argv)) is full


def test_a_full_cell_supply_run_takes_every_built_cell_in_table_order(tmp_path):
    for name in ("sg13g2_lgcp_1", "sg13g2_dfrbp_1"):
        (tmp_path / "cells" / name).mkdir(parents=True)
        (tmp_path / "cells" / name / "vdd_temp.csv").write_text("")
    full = cli.parser().parse_args(["ztc", "--cells", "--build", str(tmp_path)])
    assert cli._supply_cells(full) == ["sg13g2_dfrbp_1", "sg13g2_lgcp_1"]
    chosen = cli.parser().parse_args(["ztc", "--cells", "--cell", "sg13g2_dllrq_1", "--build", str(tmp_path)])
    assert cli._supply_cells(chosen) == ["sg13g2_dllrq_1"]
    sample = cli.parser().parse_args(["ztc", "--cells", "--sample", "ci", "--build", str(tmp_path)])
    assert cli._supply_cells(sample) == ["sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_lgcp_1"]


def test_a_full_cell_supply_run_on_an_empty_build_fails_in_one_line(capsys, tmp_path):
    assert cli.main(["ztc", "--cells", "--build", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "no sweep table" in err


def test_report_with_an_extra_temperature_on_an_empty_build_fails_in_one_line(capsys, tmp_path):
    assert cli.main(["report", "--temp", "150", "--build", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "no sweep table" in err


def test_the_ci_sample_takes_its_six_corners_in_the_order_of_every_corner():
    corners = all_corners()
    names = [c.name for c in sample_corners("ci", corners)]
    assert names == ["tt_1p20V_m40C", "tt_1p20V_25C", "tt_1p50V_25C", "tt_ztc_25C", "tt_ztc_125C", "tt_1p20V_25C_pex"]
    assert [c.name for c in corners if c.name in names] == names
    assert sample_corners(None, corners) == corners
    with pytest.raises(CornerError, match="unknown sample foo"):
        sample_corners("foo", corners)


# names refused straight after the command line is read

@pytest.mark.parametrize(
    "argv, says",
    [
        (["all", "--cell", "sg13g2_lgcp_1", "--corner", "tt_1p20V_25C", "--constraint-corner", "tt_ztc_25c"],
         "no constraint corner tt_ztc_25c among the plain corners of the run"),
        (["all", "--corner", "tt_1p20V_25c"], "no corner tt_1p20V_25c;"),
        (["cells", "--sample", "ci", "--corner", "tt_1p20V_25C", "--corner", "tt_ztc_25"], "no corner tt_ztc_25;"),
        (["all", "--sample", "foo"], "no sample foo;"),
        (["ztc", "--cells", "--sample", "foo"], "no sample foo;"),
        (["report", "--kit", "--sample", "foo"], "no sample foo;"),
        (["all", "--cell", "bogus"], "no cell bogus;"),
        (["sweep", "--cell", "sg13g2_dfrbp_1", "--cell", "sg13g2_dfrbp_2"], "no cell sg13g2_dfrbp_2;"),
        (["check", "unseen", "unsen"], "no check unsen;"),
        (["constraints", "--constraint-corner", "tt_1p20V_25C_pex"], "no constraint corner tt_1p20V_25C_pex among the plain corners;"),
        (["liberty", "--corner", "tt_1p20V_25C", "--constraint-corner", "tt_ztc_25C"],
         "no constraint corner tt_ztc_25C among the plain corners of the run;"),
        (["point", "sg13g2_lgcp_1", "sg13g2_lgcp_1.clk_to_q"] + [w for pair in GOOD.items() for w in pair],
         "no bench sg13g2_lgcp_1.clk_to_q of sg13g2_lgcp_1;"),
    ],
)
def test_a_misspelt_name_exits_2_before_any_stage_runs(capsys, tmp_path, argv, says):
    build = tmp_path / "build"
    with pytest.raises(SystemExit) as stop:
        cli.main(argv + ["--build", str(build)])
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("oltherm: error: ") and says in err, err
    assert "'" not in err
    # no stage ran: none of them wrote the build folder
    assert not build.exists()


def _constraint_corners(argv):
    args = cli.parser().parse_args(argv)
    return [c.name for c in cli.constraint_corners(args)[1]]


@pytest.mark.parametrize(
    "argv, expected",
    [
        (["all", "--sample", "ci", "--corner", "tt_1p20V_25C"], []),
        (["all", "--sample", "ci", "--corner", "tt_1p20V_25C", "--corner", "tt_ztc_125C"], ["tt_ztc_125C"]),
        (["liberty", "--sample", "ci", "--corner", "tt_ztc_25C"], ["tt_ztc_25C"]),
        (["all", "--sample", "ci"], ["tt_ztc_25C", "tt_ztc_125C"]),
        (["all", "--sample", "ci", "--constraint-corner", "tt_ztc_25C"], ["tt_ztc_25C"]),
        (["all", "--sample", "ci", "--corner", "tt_1p20V_25C", "--corner", "tt_1p20V_25C_pex", "--constraint-corner", "all"],
         ["tt_1p20V_25C"]),
        (["constraints", "--sample", "ci"], ["tt_ztc_25C", "tt_ztc_125C"]),
    ],
)
def test_constraint_corners_are_the_found_supply_ones_among_the_runs_corners(argv, expected):
    assert _constraint_corners(argv) == expected


def test_a_run_at_a_corner_without_constraint_corners_measures_none(monkeypatch, capsys, tmp_path):
    import oltherm.constraint_stage

    def measured(*args, **kwargs):
        raise AssertionError("the constraint stage ran")

    monkeypatch.setattr(oltherm.constraint_stage, "constraints_stage", measured)
    args = cli.parser().parse_args(["all", "--sample", "ci", "--corner", "tt_1p20V_25C", "--build", str(tmp_path)])
    cli.cmd_constraints(args)
    assert "none measured" in capsys.readouterr().err


# a damaged build folder ends in one line with exit 1

def _cell_table(build, cell, corner):
    """A made-up cell table at the corner's conditions, as the cells stage writes it."""
    from oltherm.kit import kit_from_env
    from oltherm.stages import cell_index, cell_path, table_conditions

    from test_liberty import made_up

    data = dict(made_up(CELLS[cell], cell_index(kit_from_env(), cell)), cell=cell, corner=corner.name,
                conditions=table_conditions(corner), runs={})
    path = cell_path(build, cell, corner.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return path


# a fixed corner, whose Liberty stage reads no constraint file by default
LIBERTY = ["liberty", "--cell", "sg13g2_lgcp_1", "--corner", "tt_1p20V_25C"]


def _corner():
    (corner,) = [c for c in all_corners() if c.name == "tt_1p20V_25C"]
    return corner


def _one_line_exit_1(capsys, argv, says):
    assert cli.main(argv) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("oltherm: ") and says in err, err
    assert "Traceback" not in err


def test_the_liberty_stage_writes_a_table_made_at_its_corner(capsys, tmp_path):
    corner = _corner()
    _cell_table(tmp_path, "sg13g2_lgcp_1", corner)
    assert cli.main(LIBERTY + ["--build", str(tmp_path)]) == 0
    assert f"nom_voltage : {corner.vdd:g};" in (tmp_path / "lib" / "oltherm_tt_1p20V_25C.lib").read_text()


def test_a_cell_table_cut_short_ends_in_one_line(capsys, tmp_path):
    corner = _corner()
    path = _cell_table(tmp_path, "sg13g2_lgcp_1", corner)
    path.write_bytes(path.read_bytes()[:3000])
    _one_line_exit_1(capsys, LIBERTY + ["--build", str(tmp_path)], f"{path}: not JSON")
    assert not (tmp_path / "lib").exists()


def test_a_cell_table_of_another_supply_ends_in_one_line_naming_both(capsys, tmp_path):
    corner = _corner()
    path = _cell_table(tmp_path, "sg13g2_lgcp_1", dataclasses.replace(corner, vdd=1.18))
    says = f"{path} was made at vdd 1.18 V, corner tt_1p20V_25C takes 1.2 V"
    _one_line_exit_1(capsys, LIBERTY + ["--build", str(tmp_path)], says)


def test_a_file_in_place_of_build_lib_ends_in_one_line(capsys, tmp_path):
    corner = _corner()
    _cell_table(tmp_path, "sg13g2_lgcp_1", corner)
    (tmp_path / "lib").write_text("not a folder\n")
    _one_line_exit_1(capsys, LIBERTY + ["--build", str(tmp_path)], f"{tmp_path / 'lib'} is a file, where a folder is needed")


@pytest.mark.parametrize(
    "argv",
    [["cells", "--cell", "sg13g2_lgcp_1", "--corner", "tt_1p20V_25C", "--quiet"], ["devices"], ["sweep", "--cell", "sg13g2_lgcp_1"],
     ["extract", "--cell", "sg13g2_lgcp_1"], ["fits"], ["report"], LIBERTY],
)
def test_a_file_in_place_of_the_build_folder_ends_in_one_line(capsys, tmp_path, argv):
    build = tmp_path / "build"
    build.write_text("not a folder\n")
    assert cli.main(argv + ["--build", str(build)]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("oltherm: ") and str(build) in err, err

import pytest

from wacor.core.config import Config, ConfigError, load_config


def test_default_job_is_the_issue_scope():
    cfg = load_config()
    assert (cfg.kit, cfg.library, cfg.n_dies, cfg.seed) == ("sky130A", "sky130_fd_sc_hd", 100, 1)
    # issue #8: the six combinational cells, issue #9: the flop; issue #5: all four corners
    assert cfg.cells == ["nand3_1", "inv_8", "a21oi_1", "o22ai_1", "mux2_1", "xor2_1",
                         "dfxtp_1"]
    assert cfg.characterise == ["SS", "FF", "FS", "SF"]
    assert cfg.grid == "full" and cfg.constraint_grid == "full" and cfg.kit_family is True
    # issue #10: the seven hdll twins, the scan flop for the flop
    assert cfg.twin_library == "sky130_fd_sc_hdll"
    assert cfg.twin_cells == ["nand3_1", "inv_8", "a21oi_1", "o22ai_1", "mux2_1", "xor2_1",
                              "sdfxtp_1"]
    (view,) = cfg.views()[1:]
    assert (view.library, view.cells, view.twin_library, view.twin_cells) == (
        "sky130_fd_sc_hdll", cfg.twin_cells, "", [])
    assert (view.characterise, view.n_dies, view.grid) == (cfg.characterise, 100, "full")


@pytest.mark.parametrize("lib,cells,match", [
    ("sky130_fd_sc_hdll", [], "go together"), ("", ["nand3_1"], "go together"),
    ("sky130_fd_sc_hd", ["nand3_1"], "the library itself"),
    ("sky130_fd_sc_hdll", ["nand3_1", "nand3_1"], "twin_cells names"),
    ("sky130_fd_sc_hdll", "nand3_1", "twin_cells must be a list")])
def test_twin_keys_checked(lib, cells, match):
    with pytest.raises(ConfigError, match=match):
        Config(twin_library=lib, twin_cells=cells).validate()


def test_twin_cells_checked_in_the_twin_library():
    from wacor.core.config import validate_job
    from wacor.core.kit import NoKit
    with pytest.raises(ConfigError, match=r"\['dfxtp_1'\] are not in the kit's "
                       r"sky130_fd_sc_hdll .*fix `twin_cells`"):
        validate_job(Config(twin_library="sky130_fd_sc_hdll", twin_cells=["dfxtp_1"]), "j")
    with pytest.raises(NoKit, match="fix `twin_library`"):
        validate_job(Config(twin_library="sky130_fd_sc_zz", twin_cells=["nand3_1"]), "j")
    assert Config().views()[1:] == [] and validate_job(
        Config(twin_library="sky130_fd_sc_hdll", twin_cells=["sdfxtp_1"]), "j")


def test_twin_run_dir_links_the_statistics(tmp_path):
    from wacor.core.config import run_config, twin_run_dir
    cfg = Config(twin_library="sky130_fd_sc_hdll", twin_cells=["xor2_1"]).validate()
    (tmp_path / "corners").mkdir()
    (tmp_path / "corners" / "corners.json").write_text("{}")
    d = twin_run_dir(tmp_path, cfg)
    assert d == tmp_path / "sky130_fd_sc_hdll"
    assert (d / "corners" / "corners.json").read_text() == "{}"
    assert run_config(d).cells == ["xor2_1"] and run_config(d).twin_library == ""
    assert twin_run_dir(tmp_path, cfg) == d              # again: the links are kept
    (d / "fit").unlink()
    (d / "fit").mkdir()                                  # a folder where the link goes
    with pytest.raises(ConfigError, match="not the link to ../fit"):
        twin_run_dir(tmp_path, cfg)


def test_libraries_need_the_extracted_kind():
    with pytest.raises(ConfigError, match="must hold 'extracted'"):
        Config(netlist_kinds=["plain"]).validate()
    assert Config(netlist_kinds=["extracted"]).validate().netlist_kinds == ["extracted"]


def test_ci_job_is_the_fixed_sample():
    cfg = load_config("ci")
    # README: the seven hd cells, no kit_tt
    assert cfg.cells == load_config().cells
    # README (issue 15): tt and epFS, where every listed cell misses
    assert cfg.characterise == ["FS"] and cfg.kit_family is False
    # README (issue 15): no twin library in CI (hdll in the default job and its samples)
    assert cfg.twin_library == "" and cfg.twin_cells == [] and cfg.views() == [cfg]
    assert load_config().twin_library == "sky130_fd_sc_hdll"
    # README (issue 15): plain netlists at tt for one combinational cell and the flop
    assert cfg.netlist_kinds == ["extracted", "plain"]
    assert cfg.plain_list == ["nand3_1", "dfxtp_1"]
    assert cfg.n_dies == 50 and cfg.grid == "full" and cfg.seed == 1
    # README: the flop's timing checks at one point of the constraint grid
    assert cfg.constraint_grid == [0]


@pytest.mark.parametrize("cg,ok", [("full", True), ([0, 2], True), ([1], True),
                                   ([0, 3], False), ([-1], False), ([], False),
                                   ([1, 1], False), ("all", False)])
def test_constraint_grid_positions(cg, ok):
    if ok:
        assert Config(constraint_grid=cg).validate().constraint_grid == cg
    else:
        with pytest.raises(ConfigError, match="constraint_grid"):
            Config(constraint_grid=cg).validate()


@pytest.mark.parametrize("n", [49, 201])
def test_dies_outside_50_200_refused(n):
    with pytest.raises(ConfigError):
        Config(n_dies=n).validate()


@pytest.mark.parametrize("n", [50, 200])
def test_dies_at_the_limits_accepted(n):
    assert Config(n_dies=n).validate().n_dies == n


@pytest.mark.parametrize("bad", [dict(variance_threshold=0.0), dict(variance_threshold=1.01),
                                 dict(characterise=["XX"]), dict(grid=[7]), dict(grid=[]),
                                 dict(netlist_kinds=["rc"]), dict(cells=[])])
def test_bad_values_refused(bad):
    with pytest.raises(ConfigError):
        Config(**bad).validate()


def test_unknown_key_and_missing_file(tmp_path):
    p = tmp_path / "x.toml"
    p.write_text('name = "x"\nn_dice = 60\n')
    with pytest.raises(ConfigError, match="n_dice"):
        load_config(p)
    with pytest.raises(ConfigError, match="no config file"):
        load_config(tmp_path / "absent.toml")


@pytest.mark.parametrize("bad, said", [
    (dict(n_dies="100"), "n_dies must be an integer, got '100' (a string): write n_dies = 100"),
    (dict(n_dies=100.0), "n_dies must be an integer, got 100.0 (a number)"),
    (dict(seed=True), "seed must be an integer, got True"),
    (dict(cells="nand3_1"), "cells must be a list of strings, got 'nand3_1'"),
    (dict(cells=["nand3_1", 3]), "cells must be a list of strings"),
    (dict(variance_threshold="0.9"), "variance_threshold must be a number, got '0.9'"),
    (dict(grid=["0"]), "grid must be a string or a list of integers"),
    (dict(characterise=["SS", "SS"]), "characterise names ['SS'] more than once"),
    (dict(seed=-1), "seed must be >= 0"),
])
def test_types_and_ranges_are_one_clear_line(bad, said):
    with pytest.raises(ConfigError) as ex:
        Config(**bad).validate()
    assert said in str(ex.value) and "\n" not in str(ex.value)


def test_a_number_where_a_float_belongs_is_fine():
    assert Config(variance_threshold=1).validate().variance_threshold == 1


def test_a_job_file_error_names_the_file(tmp_path):
    p = tmp_path / "job.toml"
    p.write_text('n_dies = "100"\n')
    with pytest.raises(ConfigError, match=r"job\.toml: n_dies must be an integer"):
        load_config(p)


def test_the_whole_job_is_validated_kit_and_cells(kit):
    from wacor.core.config import validate_job
    from wacor.core.kit import NoKit
    assert validate_job(Config()).name == "sky130A"
    with pytest.raises(NoKit, match="kit 'nokit' is not installed.*fix `kit`"):
        validate_job(Config(kit="nokit"), "j.toml")
    with pytest.raises(NoKit, match="fix `library`"):
        validate_job(Config(library="sky130_fd_sc_zz"), "j.toml")
    with pytest.raises(ConfigError, match=r"j\.toml: cells \['nand9_9'\] are not in"):
        validate_job(Config(cells=["inv_8", "nand9_9"]), "j.toml")


def test_whole_job_validation_is_cheap(kit):
    import time
    from wacor.core.config import validate_job
    t0 = time.perf_counter()
    validate_job(Config())
    assert time.perf_counter() - t0 < 1.0


# ------------------------------------------------------------------ plain_cells (issue 15)
def test_plain_cells_default_to_every_cell_and_may_add_one():
    cfg = Config(cells=["nand3_1", "inv_8"]).validate()
    assert cfg.plain_list == ["nand3_1", "inv_8"] and cfg.kinds == ["extracted", "plain"]
    cfg = Config(cells=["nand3_1", "inv_8"], plain_cells=["dfxtp_1", "nand3_1"]).validate()
    assert cfg.plain_list == ["dfxtp_1", "nand3_1"]
    assert cfg.all_cells == ["nand3_1", "inv_8", "dfxtp_1"]
    # no plain kind: no plain cell; an empty list: no plain run
    assert Config(netlist_kinds=["extracted"]).validate().plain_list == []
    cfg = Config(plain_cells=[]).validate()
    assert cfg.plain_list == [] and cfg.kinds == ["extracted"]


def test_twin_plain_cells_are_the_twins_plain_cells():
    cfg = Config(twin_library="sky130_fd_sc_hdll", twin_cells=["nand3_1"],
                 plain_cells=["inv_8"], twin_plain_cells=["sdfxtp_1"]).validate()
    (view,) = cfg.views()[1:]
    assert view.plain_list == ["sdfxtp_1"] and view.all_cells == ["nand3_1", "sdfxtp_1"]
    assert cfg.plain_list == ["inv_8"]


@pytest.mark.parametrize("kw, said", [
    (dict(plain_cells="some"), 'plain_cells must be "all" or a list'),
    (dict(plain_cells=["inv_8", "inv_8"]), "plain_cells names"),
    (dict(plain_cells=["inv_8"], netlist_kinds=["extracted"]), "netlist_kinds has no 'plain'"),
    (dict(twin_plain_cells=["inv_8"]), "twin_plain_cells without a twin_library"),
    (dict(plain_cells=3), "plain_cells must be a string or a list"),
])
def test_plain_keys_checked(kw, said):
    with pytest.raises(ConfigError, match=said):
        Config(**kw).validate()


def test_plain_cells_are_checked_in_the_kit(kit):
    from wacor.core.config import validate_job
    with pytest.raises(ConfigError, match=r"cells \['nand9_9'\] are not in"):
        validate_job(Config(plain_cells=["nand9_9"]), "j.toml")
    with pytest.raises(ConfigError, match=r"\['dfxtp_1'\] are not in the kit's "
                       r"sky130_fd_sc_hdll .*fix `twin_cells`"):
        validate_job(Config(twin_library="sky130_fd_sc_hdll", twin_cells=["nand3_1"],
                            twin_plain_cells=["dfxtp_1"]), "j")

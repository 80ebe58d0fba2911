import pytest

from wacor.core.config import Config, ConfigError, load_config


def test_default_job_is_the_issue_scope():
    cfg = load_config()
    assert (cfg.kit, cfg.library, cfg.n_dies, cfg.seed) == ("sky130A", "sky130_fd_sc_hd", 100, 1)
    assert cfg.cells == ["nand3_1", "inv_8"]
    assert cfg.characterise == ["SS", "FF", "FS", "SF"]            # issue #5: all four
    assert cfg.grid == "full"


def test_libraries_need_the_extracted_kind():
    with pytest.raises(ConfigError, match="must hold 'extracted'"):
        Config(netlist_kinds=["plain"]).validate()
    Config(netlist_kinds=["extracted"]).validate()


def test_ci_job_is_the_fixed_sample():
    cfg = load_config("ci")
    assert cfg.characterise == ["SS", "FF", "FS", "SF"]
    assert cfg.n_dies == 50 and cfg.grid == "full" and cfg.seed == 1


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

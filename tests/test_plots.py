# ---------------------------------------------------------------------------
# test_plots.py   datasheet curves from a small run tree
# ---------------------------------------------------------------------------

import pytest

from conftest import run_deck_once
from elvon import plots

CONFIG = """\
[[corner]]
name = "tt"

[[corner]]
name = "ss_hot_low"

[[spec]]
name = "gain"
min  = 11

[[spec]]
name = "s11"
max  = -8

[[spec]]
name = "noise_figure"
max  = 5.5

[[spec]]
name = "noise_figure_typical"
max  = 4

[[spec]]
name = "rollett_k"
min  = 1

[[spec]]
name = "delta"
max  = 1

[[spec]]
name    = "gain_mismatch"
min     = 10
samples = 2
corners = ["ss_hot_low"]
"""

WRITTEN = ["gain_corners.png", "noise_corners.png", "stages.png", "stability.png",
           "startup.png", "mismatch.png"]


# ---------------------------------------------------------------------------
# Run tree
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def deck_runs(tmp_path_factory, network_run):
    return {
        "ac": network_run,
        "noise": network_run,
        "stability": run_deck_once(tmp_path_factory, "amplifier_sp.cir"),
        "startup": run_deck_once(tmp_path_factory, "startup.cir"),
    }


@pytest.fixture
def tree(tmp_path, deck_runs):
    """Config and run tree laid out as make figures leaves them."""
    config = tmp_path / "elvon.toml"
    config.write_text(CONFIG)
    runs = tmp_path / "runs"
    folders = {
        "ac": ["tt", "ss_hot_low", "ss_hot_low_sample_1", "ss_hot_low_sample_2"],
        "noise": ["tt", "ss_hot_low"],
        "stability": ["tt", "ss_hot_low"],
        "startup": ["tt"],
    }
    for bench, names in folders.items():
        (runs / bench / "spec" / bench).mkdir(parents=True)
        (runs / bench / "command").write_text(f"signoff sim elvon.toml {bench}\n")
        for name in names:
            (runs / bench / "spec" / bench / name).symlink_to(deck_runs[bench])
    return config, runs


def draw(tree, out):
    config, runs = tree
    return plots.main([str(config), str(runs), str(out), "schematic"])


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

def test_every_figure_written(tree, tmp_path):
    out = tmp_path / "figures"
    assert draw(tree, out) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(WRITTEN)


@pytest.mark.parametrize("lost", ["ac/spec/ac/ss_hot_low_sample_2",
                                  "stability/spec/stability/ss_hot_low",
                                  "startup/command"])
def test_lost_run_writes_nothing(tree, tmp_path, lost, capsys):
    _, runs = tree
    (runs / lost).unlink()
    out = tmp_path / "figures"
    assert draw(tree, out) == 1
    assert not out.exists()
    assert "elvon.plots:" in capsys.readouterr().err


def test_damaged_raw_stops(tree, tmp_path, deck_runs):
    _, runs = tree
    damaged = tmp_path / "damaged"
    damaged.mkdir()
    (damaged / "noise.raw").write_bytes((deck_runs["noise"] / "noise.raw").read_bytes()[:400])
    folder = runs / "noise" / "spec" / "noise" / "tt"
    folder.unlink()
    folder.symlink_to(damaged)
    assert draw(tree, tmp_path / "figures") == 1


@pytest.mark.parametrize("name", ["v(xdut.d1)", "v(xdut.xcore.d1)"])
def test_probe_follows_hierarchy(name):
    data = {"frequency": 0, "v(rfin)": 0, name: 0, "v(xdut.d3)": 0}
    assert plots.probe(data, "d1") == name


@pytest.mark.parametrize("names", [[], ["v(xdut.d1)", "v(xdut.xcore.d1)"]])
def test_probe_wants_exactly_one(names):
    with pytest.raises(plots.PlotError):
        plots.probe(dict.fromkeys(names + ["v(xdut.xd1)"], 0), "d1")

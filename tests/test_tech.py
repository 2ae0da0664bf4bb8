from pathlib import Path

import pytest

from goolip import tech

CASES = Path(__file__).parent / "cases"

# VALUES READ BY HAND FROM THE KIT'S DECKS
BY_HAND = {
    "poly.2": 0.21,
    "poly.7": 0.25,
    "poly.8": 0.13,
    "licon.1": 0.17,
    "licon.5c": 0.06,
    "licon.11": 0.055,
    "licon.14": 0.19,
    "difftap.3": 0.27,
    "difftap.8": 0.18,
    "li.6": 0.0561,
    "m1.6": 0.083,
    "ct.2": 0.19,
    "lvtn.4b": 0.18,
    "psd.10b": 0.07011,
}


def test_every_used_rule_is_read_from_the_kit():
    rules = tech.load()
    assert set(rules.values) == set(tech.USED)
    for name, value in BY_HAND.items():
        assert rules[name] == pytest.approx(value, abs=1e-9), name


def test_rule_in_nm():
    rules = tech.load()
    assert rules.nm("poly.2") == 210
    assert rules.nm("m1.6") == 83000


def test_unknown_rule_fails():
    with pytest.raises(tech.TechError, match="poly.99"):
        tech.load()["poly.99"]


def test_klayout_deck_parser():
    found = tech.read_klayout_deck((CASES / "deck_sample.drc").read_text())
    assert found["poly.1a"] == {0.15}
    assert found["li.6"] == {0.0561}
    assert "licon.1" not in found
    assert found["difftap.2"] == {0.42, 0.36}


def test_magic_deck_parser():
    found = tech.read_magic_deck((CASES / "magic_sample.tech").read_text())
    assert found["licon.5c"] == {0.06}
    assert found["psd.10b"].pop() == pytest.approx(0.07011)
    assert found["poly.1b"] == {0.35}


def test_wrong_kit_name_fails():
    with pytest.raises(tech.TechError, match="nokit"):
        tech.load("nokit")


def test_missing_kit_root_fails(tmp_path):
    with pytest.raises(tech.TechError, match="not found"):
        tech.load("sky130A", pdk_root=str(tmp_path))


def test_missing_deck_fails(tmp_path):
    drc = tmp_path / "sky130A/libs.tech/klayout/drc"
    drc.mkdir(parents=True)
    (drc / "sky130A_mr.drc").write_text("")
    with pytest.raises(tech.TechError, match="missing"):
        tech.load("sky130A", pdk_root=str(tmp_path))


def test_garbled_deck_fails(tmp_path):
    root = tmp_path / "sky130A/libs.tech"
    (root / "klayout/drc").mkdir(parents=True)
    (root / "magic").mkdir(parents=True)
    (root / "klayout/drc/sky130A_mr.drc").write_text("garbled text\n")
    (root / "klayout/drc/sky130A.lydrc").write_text('x.output("poly.2", "poly.2 : wide")\n')
    (root / "magic/sky130A.tech").write_text("garbled\n")
    with pytest.raises(tech.TechError, match="not found"):
        tech.load("sky130A", pdk_root=str(tmp_path))


@pytest.mark.parametrize("deck", ["sky130A_mr.drc", "sky130A.lydrc"])
def test_two_values_for_a_used_rule_fail(tmp_path, deck):
    root = tmp_path / "sky130A/libs.tech"
    real = tech.deck_paths()
    (root / "klayout/drc").mkdir(parents=True)
    (root / "magic").mkdir(parents=True)
    texts = {
        "sky130A_mr.drc": real["klayout_mr"].read_text(),
        "sky130A.lydrc": real["klayout_full"].read_text(),
    }
    texts[deck] += '\nx.output("poly.2", "poly.2 : min. poly spacing : 0.22um")\n'
    for name, text in texts.items():
        (root / "klayout/drc" / name).write_text(text)
    (root / "magic/sky130A.tech").write_text(real["magic"].read_text(errors="replace"))
    with pytest.raises(tech.TechError, match="poly.2"):
        tech.load("sky130A", pdk_root=str(tmp_path))


def test_model_bins_parser():
    bins = tech.read_bins((CASES / "models_sample.spice").read_text())
    rows = bins["sky130_fd_pr__nfet_01v8"]
    assert rows[0] == pytest.approx((0.15, 0.18, 0.42, 0.55))
    assert rows[1] == pytest.approx((0.15, 0.18, 0.55, 1.0))


def test_model_without_full_bin_fails():
    text = ".subckt sky130_fd_pr__nfet_01v8 d g s b\n.model m.1 nmos\n+ lmin = 1e-7 lmax = 2e-7\n.ends\n"
    with pytest.raises(tech.TechError, match="no full bin"):
        tech.read_bins(text)

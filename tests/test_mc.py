import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).parents[1] / "benches/mc.py"


def load():
    spec = importlib.util.spec_from_file_location("mc", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_draw_repeats_for_a_seed_and_differs_between_seeds():
    mc = load()
    assert mc.draw(7) == mc.draw(7)
    assert mc.draw(7) != mc.draw(8)
    assert set(mc.draw(7)) == set(mc.THRESHOLD_SIGMAS)


def test_draws_follow_the_kit_sigmas():
    mc = load()
    samples = [mc.draw(seed) for seed in range(1, 2001)]
    for flavour, sigma in mc.THRESHOLD_SIGMAS.items():
        values = [sample[flavour] for sample in samples]
        spread = (sum(value * value for value in values) / len(values)) ** 0.5
        assert abs(spread / sigma - 1) < 0.1


def test_deck_sets_the_terms_after_the_models():
    mc = load()
    body = ["title", "vdd vdd 0 {vdd}", ".end"]
    lines = mc.deck("header.spice", "cells.spice", {"nfet_01v8_lvt": 0.004}, body).splitlines()
    assert lines[0] == "title"
    assert lines.index(".include header.spice") < lines.index(
        ".param sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc = 0.004")


def test_missing_environment_fails(monkeypatch, capsys):
    mc = load()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    assert mc.main() == 1
    assert "environment" in capsys.readouterr().err


def test_failed_simulation_is_seen():
    mc = load()
    assert mc.FAILED.search("Error: no such vector v(clk)")
    assert mc.FAILED.search("doAnalyses: TRAN:  Timestep too small")
    assert not mc.FAILED.search("Note: Simulation executed from .control section")


def test_each_sample_prints_its_tap_phase(monkeypatch, tmp_path, capsys):
    mc = load()
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_SEED", "3")):
        monkeypatch.setenv(name, value)

    class Done:
        returncode, stdout, stderr = 0, "Note: Simulation executed from .control section", ""

    monkeypatch.setattr(mc.subprocess, "run", lambda *args, **kwargs: Done())
    monkeypatch.setattr(mc.measure, "tran", lambda *args, **kwargs: {
        "freq_mhz": 5.4, "duty_pct": 50.1, "phase_error_deg": 0.42})
    assert mc.main() == 0
    printed = capsys.readouterr().out
    assert "phase_error_deg = 0.42" in printed and "freq_mhz = 5.4" in printed

"""The mismatch deck against the dc deck and a stand-in, and the statistics of make mc."""
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from gamut import benches, mc, spice
from gamut.datasheet import inputs
from gamut.spice import corners

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "build" / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
MC_CASES = ROOT / "tests" / "cases" / "mc"
PAGE = ROOT / "doc" / "mismatch.rst"
TYPICAL = next(corner for corner in corners() if corner.name == "tt")
FIGURES = ["gain_pct", "potential_mv"]


# the deck

def test_gain_at_30_ua_against_the_dc_deck(tmp_path):
    # a second simulation: with no mismatch the signed deviation is the dc deck's at 30 uA, sign and all
    values = benches.figures(benches.plain_run(DECKS / "mismatch.spice", TYPICAL, tmp_path / "mismatch",
                                               params={"isense": "30u"}), FIGURES)
    dc = benches.sim("tt", out=DECKS, only=["dc"])["dc"]
    by_hand = 100 * (dc["iout_30u_ua"] / dc["isense_30u_ua"] - 1)
    assert values["gain_pct"] == pytest.approx(by_hand, abs=0.01)
    assert (values["gain_pct"] < 0) == (by_hand < 0)
    assert values["potential_mv"] == pytest.approx(dc["potential_mv"], abs=0.05)


def test_current_that_cannot_reach_its_target_prints_no_figure(tmp_path):
    # a 10 mV counter drive cannot push 6 uA through the cell's 2.4 kOhm and R_WE
    log = benches.plain_run(DECKS / "mismatch.spice", TYPICAL, tmp_path, CASES / "clamped_counter.spice",
                            params={"clamp": 0.01})
    assert "missed its target" in log
    with pytest.raises(benches.BenchError, match="gain_pct"):
        benches.figures(log, FIGURES)


def test_typical_sheet_keeps_a_few_iterations(tmp_path):
    sheet = yaml.safe_load(benches.typical_sheet(out=tmp_path).read_text())
    iterations = sheet["parameters"]["mismatch"]["conditions"]["iterations"]
    assert iterations["maximum"] - iterations["minimum"] + 1 == benches.TYPICAL_ITERATIONS
    assert sheet["parameters"]["mismatch"]["conditions"]["isense"]["typical"] == "6u"
    assert "enumerate" not in sheet["parameters"]["mismatch"]["conditions"]["isense"]


def test_cace_samples_must_all_be_there(tmp_path):
    for index in range(3):
        data = tmp_path / "RUN_1" / "parameters" / "mismatch" / "run_0" / f"run_{index}"
        data.mkdir(parents=True)
        (data / "mismatch_0.data").write_text(f"{0.1 * index} 685.0\n")
    assert [sample["gain_pct"] for sample in benches.cace_samples(tmp_path, "mismatch", 3)] == [0.0, 0.1, 0.2]
    with pytest.raises(benches.BenchError, match="3 CACE data files"):
        benches.cace_samples(tmp_path, "mismatch", 4)
    (data / "mismatch_0.data").write_text("0.2\n")
    with pytest.raises(benches.BenchError, match="not one number"):
        benches.cace_samples(tmp_path, "mismatch", 3)


# the statistics

@pytest.mark.parametrize("probability, dof, table", [(0.05, 39, 25.695), (0.025, 39, 23.654), (0.975, 39, 58.120),
                                                     (0.95, 1, 3.841), (0.05, 4, 0.711), (0.05, 299, 259.95)])
def test_chi_square_quantiles_against_the_table(probability, dof, table):
    assert mc.chi2_quantile(probability, dof) == pytest.approx(table, abs=0.005)


def test_forty_samples_give_sigma_within_0_78_to_1_22():
    low, high = (math.sqrt(mc.chi2_quantile(p, 39) / 39) for p in (0.025, 0.975))
    assert (round(low, 2), round(high, 2)) == (0.78, 1.22)


def test_summary_by_hand():
    stats = mc.summarize([1.0, 2.0, 3.0, 4.0, 5.0])
    sigma = math.sqrt(2.5)
    assert stats["mean"] == 3.0 and stats["sigma"] == pytest.approx(sigma)
    assert (stats["low"], stats["high"]) == pytest.approx((3 - 3 * sigma, 3 + 3 * sigma))
    # chi2(0.05, 4) = 0.7107, so the upper bound is sigma sqrt(4 / 0.7107)
    assert stats["sigma_upper"] == pytest.approx(sigma * math.sqrt(4 / 0.7107), rel=1e-3)
    assert stats["high_upper"] == pytest.approx(3 + 3 * stats["sigma_upper"])


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_too_few_or_garbled_samples_fail(values):
    with pytest.raises(mc.MonteCarloError):
        mc.summarize(values)


def verdict(stats):
    text = mc.table({"6u": stats}, -3, 3)
    return text.strip().splitlines()[-2].split("|")[-2].strip()


def stats_with(low, high, low_upper, high_upper):
    return {"samples": 40, "mean": (low + high) / 2, "sigma": (high - low) / 6, "low": low, "high": high,
            "sigma_upper": (high_upper - low_upper) / 6, "low_upper": low_upper, "high_upper": high_upper}


@pytest.mark.parametrize("low_upper, high_upper", [(-2.0, 3.001), (-3.001, 2.0)])
def test_upper_sigma_just_past_either_bound_is_not_within(low_upper, high_upper):
    assert verdict(stats_with(-1.5, 1.5, low_upper, high_upper)) == "at the sample sigma only"
    assert verdict(stats_with(-1.5, 1.5, max(low_upper, -2.999), min(high_upper, 2.999))) == "yes"


@pytest.mark.parametrize("low, high", [(-1.0, 3.001), (-3.001, 1.0)])
def test_sample_sigma_just_past_either_bound_is_not_within(low, high):
    assert verdict(stats_with(low, high, low - 0.5, high + 0.5)) == "no"


def fake_run(folder, counts, text="gain_pct = 0.5\n"):
    for current, count in counts.items():
        for sample in range(1, count + 1):
            run = folder / "spec" / "mismatch" / f"tt_isense_{current}_vdd_2.7_sample_{sample}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(text if sample > 1 else text.replace("0.5", "0.7"))
    return folder


def test_samples_of_each_current_are_read(tmp_path):
    found = mc.samples(fake_run(tmp_path, {"6u": 3, "60u": 3}), ["6u", "60u"], 3)
    assert found == {"6u": [0.7, 0.5, 0.5], "60u": [0.7, 0.5, 0.5]}


def test_missing_sample_fails(tmp_path):
    with pytest.raises(mc.MonteCarloError, match="2 samples at 60u"):
        mc.samples(fake_run(tmp_path, {"6u": 3, "60u": 2}), ["6u", "60u"], 3)


@pytest.mark.parametrize("text", ["nothing\n", "gain_pct = 0.5.1\n", "gain_pct = 0.5\ngain_pct = 0.5\n"])
def test_garbled_sample_fails(tmp_path, text):
    with pytest.raises(mc.MonteCarloError):
        mc.samples(fake_run(tmp_path, {"6u": 3}, text), ["6u"], 3)


def test_row_limits_are_the_locked_row():
    assert mc.row_limits() == (-3, 3, ["6u", "30u", "60u"])


# what was run, read from the run folder

def signoff_run(folder, counts={"6u": 2, "60u": 2}):
    """A made-up run folder of signoff sim with the tree that make mc records beside it."""
    netlist = (MC_CASES / "netlist.spice").read_text()
    deck = (MC_CASES / "run.sp").read_text().replace("KIT", "/kit/sky130A/libs.tech/combined")
    fake_run(folder, counts)
    for sample in (folder / "spec" / "mismatch").iterdir():
        (sample / "run.sp").write_text(deck)
        (sample / "cells.spice").write_text("* The cells of bench mismatch\n" + netlist)
    shutil.copy(MC_CASES / "values.csv", folder / "spec" / "values.csv")
    (folder / "netlists").mkdir()
    (folder / "netlists" / "potentiostat.spice").write_text(netlist)
    (folder / mc.TREE).write_text(json.dumps({"commit": "a" * 40, "changes": [], "diff_sha256": "b" * 64}))
    return folder


def first_sample(run):
    return sorted((run / "spec" / "mismatch").iterdir())[0]


def test_conditions_of_the_samples_are_read(tmp_path):
    setup = mc.conditions(signoff_run(tmp_path))
    assert (setup["corner"], setup["vdd"]) == ("tt", 2.7)
    assert setup["models"] == Path("/kit/sky130A/libs.tech/combined/continuous/models_global.spice")
    assert setup["fets"].name == "models_fet.spice"


@pytest.mark.parametrize("old, new", [
    (".param MC_MM_SWITCH=1\n.param MC_PR", ".param MC_MM_SWITCH=0\n.param MC_PR"),
    (".param mismatch_factor=1\n.include", ".param mismatch_factor=0.5\n.include"),
    (".param MC_MM_SWITCH=1\n", ""),
    (".include /kit/sky130A/libs.tech/combined/continuous/models_global.spice\n", ""),
    (".include cells.spice", ".include cells.spice\n.include /other/continuous/models_fet.spice"),
])
def test_deck_without_the_kits_mismatch_fails(tmp_path, old, new):
    run = signoff_run(tmp_path)
    deck = first_sample(run) / "run.sp"
    assert old in deck.read_text()
    deck.write_text(deck.read_text().replace(old, new))
    with pytest.raises(mc.MonteCarloError, match="run.sp"):
        mc.conditions(run)


def test_samples_at_two_supplies_or_with_a_garbled_name_fail(tmp_path):
    run = signoff_run(tmp_path)
    sample = first_sample(run)
    sample.rename(sample.with_name(sample.name.replace("vdd_2.7", "vdd_3.3")))
    with pytest.raises(mc.MonteCarloError, match="differ"):
        mc.conditions(run)
    first_sample(run).rename(run / "spec" / "mismatch" / "sample_1")
    with pytest.raises(mc.MonteCarloError, match="names no corner"):
        mc.conditions(run)


def test_missing_deck_or_sample_folders_fail(tmp_path):
    run = signoff_run(tmp_path)
    (first_sample(run) / "run.sp").unlink()
    with pytest.raises(mc.MonteCarloError, match="run.sp"):
        mc.conditions(run)
    with pytest.raises(mc.MonteCarloError, match="no sample folders"):
        mc.conditions(tmp_path / "absent")


def test_netlist_of_the_run_is_read(tmp_path):
    used = mc.netlist(signoff_run(tmp_path))
    assert (used["kind"], used["name"]) == ("layout", "netlists/potentiostat.spice")
    assert len(used["sha256"]) == 64


@pytest.mark.parametrize("text", [
    None,
    "row,where,value,unit\ngain_mismatch,\"tt isense=6u\",1.0,%\n",
    "row,where,value,unit,netlist\ngain_mismatch,\"tt isense=6u\",1.0,%,layout\ngain_mismatch,\"tt isense=60u\",1.0,%,schematic\n",
    "row,where,value,unit,netlist\ngain_mismatch,\"tt isense=6u\",1.0,%,extracted\n",
    "row,where,value,unit,netlist\ngain_mismatch,\"tt isense=6u\",1.0,%,\n",
    "row,where,value,unit,netlist\ngain_error,\"tt\",1.0,%,layout\n",
])
def test_run_that_does_not_say_its_netlist_fails(tmp_path, text):
    run = signoff_run(tmp_path)
    values = run / "spec" / "values.csv"
    if text is None:
        values.unlink()
    else:
        values.write_text(text)
    with pytest.raises(mc.MonteCarloError, match="values.csv"):
        mc.netlist(run)


def test_netlists_folder_must_hold_the_samples_netlist(tmp_path):
    run = signoff_run(tmp_path)
    extra = run / "netlists" / "potentiostat.schematic.spice"
    extra.write_text("* potentiostat\n")
    with pytest.raises(mc.MonteCarloError, match="2 netlists"):
        mc.netlist(run)
    extra.unlink()
    (run / "netlists" / "potentiostat.spice").unlink()
    with pytest.raises(mc.MonteCarloError, match="0 netlists"):
        mc.netlist(run)


def test_sample_on_another_netlist_fails(tmp_path):
    run = signoff_run(tmp_path)
    cells = first_sample(run) / "cells.spice"
    cells.write_text(cells.read_text().replace("w=20 l=10", "w=21 l=10", 1))
    with pytest.raises(mc.MonteCarloError, match="does not hold"):
        mc.netlist(run)
    cells.unlink()
    with pytest.raises(mc.MonteCarloError, match="cells.spice"):
        mc.netlist(run)


def test_tree_of_the_run_is_read(tmp_path):
    assert mc.read_tree(signoff_run(tmp_path))["commit"] == "a" * 40


@pytest.mark.parametrize("text", [
    None, "{", "[]",
    json.dumps({"commit": "a" * 39, "changes": [], "diff_sha256": "b" * 64}),
    json.dumps({"commit": "a" * 40, "changes": " M gamut/mc.py", "diff_sha256": "b" * 64}),
    json.dumps({"commit": "a" * 40, "changes": []}),
])
def test_missing_or_garbled_tree_fails(tmp_path, text):
    run = signoff_run(tmp_path)
    if text is None:
        (run / mc.TREE).unlink()
    else:
        (run / mc.TREE).write_text(text)
    with pytest.raises(mc.MonteCarloError, match="tree"):
        mc.read_tree(run)


def repository(folder):
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True)
    (folder / "xschem").mkdir(parents=True)
    (folder / "xschem" / "mirror.sch").write_text("v 1\n")
    (folder / "README.md").write_text("notes\n")
    git("init", "-q")
    git("add", ".")
    git("-c", "user.name=test", "-c", "user.email=test@example.com", "commit", "-q", "-m", "first")
    return folder


def test_tree_state_names_each_uncommitted_change(tmp_path):
    root = repository(tmp_path)
    clean = mc.tree_state(root)
    assert re.fullmatch(r"[0-9a-f]{40}", clean["commit"]) and clean["changes"] == []
    (root / "README.md").write_text("more notes\n")
    edited = mc.tree_state(root)
    assert edited["changes"] == [" M README.md"] and edited["diff_sha256"] != clean["diff_sha256"]
    (root / "README.md").write_text("other notes\n")
    assert mc.tree_state(root)["diff_sha256"] != edited["diff_sha256"]


def test_design_changes_since_a_commit_are_found(tmp_path):
    root = repository(tmp_path)
    commit = mc.tree_state(root)["commit"]
    (root / "README.md").write_text("more notes\n")
    assert mc.changed_since(commit, ("xschem",), root) == []
    (root / "xschem" / "mirror.sch").write_text("v 2\n")
    (root / "xschem" / "new.sch").write_text("v 1\n")
    assert mc.changed_since(commit, ("xschem",), root) == ["xschem/mirror.sch", "xschem/new.sch"]
    with pytest.raises(mc.MonteCarloError, match="git"):
        mc.changed_since("c" * 40, ("xschem",), root)


def test_page_of_a_run_made_on_another_tree_fails(tmp_path):
    with pytest.raises(mc.MonteCarloError, match="changed since the run"):
        mc.gather(signoff_run(tmp_path), 2, tmp_path / "op")


# the kit's models

def kit_file(name):
    return spice.kit_library().parent / "continuous" / name


def test_kit_coefficients_and_their_comments():
    pfet = mc.kit_mismatch(kit_file("models_global.spice"), kit_file("models_fet.spice"), mc.PFET)
    nfet = mc.kit_mismatch(kit_file("models_global.spice"), kit_file("models_fet.spice"), mc.NFET)
    assert pfet["coefficient"] == pytest.approx(12e-3) and "estimated, was zero" in pfet["comment"]
    assert nfet["coefficient"] == pytest.approx(8.2e-3) and "data" in nfet["comment"]


def test_kit_excerpt_is_read():
    found = mc.kit_mismatch(MC_CASES / "kit_global.spice", MC_CASES / "kit_fet.spice", mc.PFET)
    assert found == {"coefficient": 0.012, "comment": "5V Pmos VT, estimated, was zero",
                     "name": "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"}


@pytest.mark.parametrize("old, new", [
    ("1.200e-02 ;", "1.2e-02x ;"),
    ("+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT, estimated, was zero\n", ""),
    ("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 ", "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 "),
])
def test_missing_or_garbled_coefficient_fails(tmp_path, old, new):
    text = (MC_CASES / "kit_global.spice").read_text()
    assert old in text
    (tmp_path / "global.spice").write_text(text.replace(old, new))
    with pytest.raises(mc.MonteCarloError, match="sw_mm_vth0"):
        mc.kit_mismatch(tmp_path / "global.spice", MC_CASES / "kit_fet.spice", mc.PFET)


@pytest.mark.parametrize("old, new", [
    ("* + deltox", "+ deltox"),
    ("/sqrt(l*w*mult)}", "/sqrt(l*w)}"),
    ("+ delvto", "+ mulu0"),
    (".ends sky130_fd_pr__pfet_g5v0d10v5", ".ends"),
])
def test_kit_model_with_other_mismatch_fails(tmp_path, old, new):
    text = (MC_CASES / "kit_fet.spice").read_text()
    assert old in text
    (tmp_path / "fet.spice").write_text(text.replace(old, new))
    with pytest.raises(mc.MonteCarloError, match="pfet_g5v0d10v5"):
        mc.kit_mismatch(MC_CASES / "kit_global.spice", tmp_path / "fet.spice", mc.PFET)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(mc.MonteCarloError, match="kit"):
        mc.kit_mismatch(tmp_path / "absent.spice", MC_CASES / "kit_fet.spice", mc.PFET)


# the hand estimate

def test_pelgrom_by_hand():
    # sqrt(2) x 10 /V x 10 mV um / sqrt(2000 um2) = 3.162 mV/V
    assert mc.pelgrom(10, 0.01, 20, 10, 10) == pytest.approx(0.3162, abs=1e-4)


@pytest.mark.parametrize("estimate, simulated, agreed", [
    (1.299, 1.0, True), (1.301, 1.0, False), (1.0, 1.299, True), (1.0, 1.301, False),
    (2.0, 1.0, False), (1.0, 2.0, False), (1.0 / 1.41, 1.0, False), (1.0, 1.0 / 1.41, False)])
def test_agreement_just_inside_and_past_either_way(estimate, simulated, agreed):
    assert mc.agrees(estimate, simulated) is agreed


@pytest.mark.parametrize("estimate, simulated", [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)])
def test_agreement_of_garbled_sigmas_fails(estimate, simulated):
    with pytest.raises(mc.MonteCarloError):
        mc.agrees(estimate, simulated)


def test_mirror_size_is_read():
    m3 = json.loads((ROOT / "build" / "sizing" / "sizes.json").read_text())["sizes"]["output_mirror"]["M3"]
    assert mc.mirror_size() == {"width": m3["W"], "length": m3["L"], "units": m3["mult"]}


@pytest.mark.parametrize("change", ["unequal", "missing", "zero", "garbled"])
def test_missing_or_unequal_mirror_size_fails(tmp_path, change):
    sizes = json.loads(mc.SIZES.read_text())
    mirror = sizes["sizes"]["output_mirror"]
    if change == "unequal":
        mirror["M5"]["W"] += 1
    elif change == "missing":
        del mirror["M3"]["mult"]
    elif change == "zero":
        mirror["M3"]["L"] = mirror["M5"]["L"] = 0
    (tmp_path / "sizes.json").write_text("{" if change == "garbled" else json.dumps(sizes))
    with pytest.raises(mc.MonteCarloError, match="M3 and M5"):
        mc.mirror_size(tmp_path / "sizes.json")


def test_mirror_devices_are_named_from_the_schematic(tmp_path):
    names = mc.mirror_devices()
    assert names == {"M3": "m.xdut.x2.xm3.msky130_fd_pr__pfet_g5v0d10v5",
                     "M5": "m.xdut.x2.xm5.msky130_fd_pr__pfet_g5v0d10v5"}
    text = mc.SCHEMATIC.read_text()
    (tmp_path / "twice.spice").write_text(text.replace("x2 vdd vss in vcas iout output_mirror",
                                                       "x2 vdd vss in vcas iout output_mirror\nx3 vdd vss in vcas iout output_mirror"))
    (tmp_path / "no_m5.spice").write_text(text.replace("XM5 ", "XM6 "))
    with pytest.raises(mc.MonteCarloError, match="2 instances"):
        mc.mirror_devices(tmp_path / "twice.spice")
    with pytest.raises(mc.MonteCarloError, match="M5"):
        mc.mirror_devices(tmp_path / "no_m5.spice")
    with pytest.raises(mc.MonteCarloError):
        mc.mirror_devices(tmp_path / "absent.spice")


def test_operating_point_of_the_mirror(tmp_path):
    ratios = mc.operating_point("tt", 2.7, "6u", tmp_path)["gm_over_i"]
    # a long PMOS at 6 uA over 2000 um2 sits near weak inversion, well under 1 / (n kT/q)
    assert 5 < ratios["M5"] < 30
    assert ratios["M3"] == pytest.approx(ratios["M5"], rel=0.02)


def test_operating_point_without_its_inputs_fails(tmp_path):
    with pytest.raises(mc.MonteCarloError, match="no locked corner"):
        mc.operating_point("sf", 2.7, "6u", tmp_path)
    (tmp_path / "deck.spice").write_text(DECKS.joinpath("mismatch.spice").read_text().replace(".endc", ""))
    with pytest.raises(mc.MonteCarloError, match="endc"):
        mc.operating_point("tt", 2.7, "6u", tmp_path / "run", deck=tmp_path / "deck.spice")
    with pytest.raises(mc.MonteCarloError, match="absent"):
        mc.operating_point("tt", 2.7, "6u", tmp_path / "run", deck=tmp_path / "absent.spice")


# the page

def made_up_facts(tmp_path):
    stats = {current: mc.summarize([0.1, 0.5, 0.9]) for current in ("6u", "30u", "60u")}
    kit = {mc.PFET: {"coefficient": 0.012, "comment": "5V Pmos VT, estimated, was zero", "name": "sw_mm_vth0_p"},
           mc.NFET: {"coefficient": 0.0082, "comment": "5V Nmos VT, data 11.6/sqrt(2)", "name": "sw_mm_vth0_n"}}
    estimate = {"size": {"width": 20.0, "length": 10.0, "units": 10.0}, "current": "6u",
                "gm_over_i": {"M3": 12.9, "M5": 12.8}, "folder": tmp_path / "op", "deck": mc.DECK,
                "netlist": mc.SCHEMATIC, "sizes": mc.SIZES, "sigma": 0.5}
    return {"run": tmp_path / "runs", "tree": {"commit": "a" * 40, "changes": [" M gamut/mc.py"]},
            "conditions": {"corner": "tt", "vdd": 2.7, "models": Path("/kit/continuous/models_global.spice"),
                           "fets": Path("/kit/continuous/models_fet.spice")},
            "netlist": {"kind": "layout", "name": "netlists/potentiostat.spice", "sha256": "c" * 64},
            "results": stats, "kit": kit, "estimate": estimate, "limits": (-3, 3)}


def test_page_states_what_was_run_and_reads_back(tmp_path):
    text = mc.page(made_up_facts(tmp_path), "make mc SAMPLES=3")
    assert "on the extracted layout" in text and "5V Pmos VT, estimated, was zero" in text
    (tmp_path / "page.rst").write_text(text)
    facts = mc.read_page(tmp_path / "page.rst")
    assert facts == {"commit": "a" * 40, "changes": "M gamut/mc.py", "corner": "tt", "vdd": 2.7,
                     "hand": 0.5, "simulated": 0.4}
    # the datasheet reads the same page
    assert inputs.mismatch_page(tmp_path / "page.rst", "6u") == {
        "command": "make mc SAMPLES=3", "samples": 3.0, "mean (%)": 0.5, "sigma (%)": 0.4}


@pytest.mark.parametrize("old, new", [("a" * 40, "a" * 12), ("| hand sigma (%) ", "| hand (%) "),
                                      ("| 0.500 ", "| 0.5x  "), ("| commit ", "| netlist ")])
def test_garbled_page_fails(tmp_path, old, new):
    text = mc.page(made_up_facts(tmp_path), "make mc SAMPLES=3")
    assert old in text
    (tmp_path / "page.rst").write_text(text.replace(old, new))
    with pytest.raises(mc.MonteCarloError):
        mc.read_page(tmp_path / "page.rst")


def test_committed_page_is_current_and_its_sigma_meets_the_hand_estimate(tmp_path):
    page = mc.read_page(PAGE)
    assert page["changes"] == "none", "the page was made on a tree with uncommitted changes"
    assert mc.changed_since(page["commit"]) == [], "the design has changed since the page's run"
    estimate = mc.hand_estimate(page["corner"], page["vdd"], "6u", kit_file("models_global.spice"),
                                kit_file("models_fet.spice"), tmp_path)
    assert estimate["sigma"] == pytest.approx(page["hand"], abs=0.001)
    assert mc.agrees(estimate["sigma"], page["simulated"])

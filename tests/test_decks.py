"""Block deck runner tests"""

from pathlib import Path

import pytest

from sukvane import decks
from sukvane.spice import SpiceError

CASES = Path(__file__).parent / "cases"

# A deck of plain elements that prints the filter bench's figures
RC_DECK = """* Plain RC
v1 a 0 pwl(0 0 1n 0 1.1n {vdd})
r1 a b 2k
c1 b 0 1p
.tran 10p 20n
.meas tran vb find v(b) at=19n
.meas tran r1_kohm param='2'
.meas tran c1_pf param='vb'
.meas tran c2_pf param='vb*2'
.end
"""

CONFIG = """[[bench]]
name = "filter"
cell = ["loop_filter"]
deck = "benches/filter.sp"
"""


def project(tmp_path, deck, post=None):
    """A project folder holding a filter deck and its configuration."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches" / "filter.sp").write_text(deck)
    config = CONFIG + (f'post = "{post}"\n' if post else "")
    (tmp_path / "signoff" / "sukvane.toml").write_text(config)
    return tmp_path


# parse_figures

def test_parse_figures_in_print_order():
    print("parsing a log with repeated figures")
    log = ("Circuit: * deck\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "max_clock_mhz = 1.2e+03\n"
           "tdel                =  7.038707e-11 targ=  1.953871e-10 trig=  1.250000e-10\n"
           "No. of Data Rows : 68\n"
           "max_clock_mhz = 9.5e+02\n"
           "note: x = word\n")
    figures = decks.parse_figures(log)
    assert figures["max_clock_mhz"] == pytest.approx([1200.0, 950.0])
    assert figures["tdel"] == pytest.approx([7.038707e-11])
    assert "Doing" not in figures and "x" not in figures


def test_parse_figures_of_a_real_log():
    figures = decks.parse_figures((CASES / "measure_ngspice.log").read_text())
    assert figures["tdel"] == pytest.approx([7.038707e-11, 7.038707e-11])
    assert "nothing" not in figures


@pytest.mark.parametrize("line", ["gain = nan", "gain = failed", "gain = inf"])
def test_parse_figures_rejects_a_value_that_is_no_number(line):
    with pytest.raises(SpiceError):
        decks.parse_figures(f"other = 1\n{line}\n")


# check_log

def test_check_log_accepts_a_clean_run():
    decks.check_log("Doing analysis at TEMP = 27.0\nvb = 1.0\n", "clean")


@pytest.mark.parametrize("text", [
    (CASES / "measure_ngspice.log").read_text(),
    "Doing analysis at TEMP = 27.0\n meas tran vb find v(b) at=50n failed!\n",
    "Doing analysis at TEMP = 27.0\nvb = failed\n",
    "Doing analysis at TEMP = 27.0\nError: unknown subckt: x1 a b nothing\n",
    "Doing analysis at TEMP = 27.0\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
    "vb = 1.0\n",
])
def test_check_log_fails_a_broken_run(text):
    with pytest.raises(SpiceError):
        decks.check_log(text, "broken")


# deck_body

def test_deck_body_drops_title_end_and_kit_models(tmp_path):
    deck = tmp_path / "a.sp"
    deck.write_text("* Title\n.include $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\n"
                    "v1 a 0 {vdd}\nv2 b 0 {vdd/2}\n.end\n")
    assert decks.deck_body(deck, 1.71) == ["v1 a 0 1.71", "v2 b 0 {vdd/2}"]


@pytest.mark.parametrize("text", [".include other.spice\nv1 a 0 1\n", "* Title\n.include cells.spice\n"])
def test_deck_body_rejects_no_title_or_an_own_include(tmp_path, text):
    deck = tmp_path / "a.sp"
    deck.write_text(text)
    with pytest.raises(SpiceError):
        decks.deck_body(deck, 1.8)


def test_deck_body_missing_deck_fails(tmp_path):
    with pytest.raises(SpiceError):
        decks.deck_body(tmp_path / "absent.sp", 1.8)


# run_deck

def test_run_deck_returns_the_figures(tmp_path):
    print("running a plain RC deck")
    root = project(tmp_path, RC_DECK)
    figures = decks.run_deck("filter", tmp_path / "run", 1.5, "* no includes", root=root)
    # 1 pF through 2 kOhm has settled to the step by 19 ns
    assert figures["c1_pf"] == pytest.approx([1.5], rel=1e-3)
    assert figures["c2_pf"] == pytest.approx([3.0], rel=1e-3)
    assert (tmp_path / "run" / "run.log").is_file()


def test_run_deck_adds_post_figures(tmp_path):
    print("running a deck with a post script")
    post = "grep -q c1_pf $SIGNOFF_DIR/run.log && echo extra_pf = 4.5"
    root = project(tmp_path, RC_DECK, post)
    figures = decks.run_deck("filter", tmp_path / "run", 1.8, "* no includes", root=root)
    assert figures["extra_pf"] == [4.5]


def test_run_deck_failed_post_fails(tmp_path):
    root = project(tmp_path, RC_DECK, "exit 3")
    with pytest.raises(SpiceError, match="post"):
        decks.run_deck("filter", tmp_path / "run", 1.8, "* no includes", root=root)


def test_run_deck_missing_figure_fails(tmp_path):
    root = project(tmp_path, RC_DECK.replace(".meas tran c2_pf param='vb*2'\n", ""))
    with pytest.raises(SpiceError, match="c2_pf"):
        decks.run_deck("filter", tmp_path / "run", 1.8, "* no includes", root=root)


def test_run_deck_failed_measure_fails(tmp_path):
    root = project(tmp_path, RC_DECK.replace("at=19n", "at=50n"))
    with pytest.raises(SpiceError):
        decks.run_deck("filter", tmp_path / "run", 1.8, "* no includes", root=root)


def test_run_deck_ngspice_error_fails(tmp_path):
    root = project(tmp_path, RC_DECK.replace("r1 a b 2k", "x1 a b nothing"))
    with pytest.raises(SpiceError):
        decks.run_deck("filter", tmp_path / "run", 1.8, "* no includes", root=root)


def test_run_deck_unknown_bench_fails(tmp_path):
    root = project(tmp_path, RC_DECK)
    with pytest.raises(SpiceError):
        decks.run_deck("ring", tmp_path / "run", 1.8, "* no includes", root=root)
    (root / "signoff" / "sukvane.toml").write_text(CONFIG.replace("benches/filter.sp", "benches/other.sp"))
    with pytest.raises(SpiceError):
        decks.run_deck("filter", tmp_path / "run", 1.8, "* no includes", root=root)


def test_div_figures_of_ratios_that_skip_the_slow_check():
    # Ratios 7 and 8 start at the previous ratio's bracket, with no 400 MHz run
    from sukvane.benches import div
    from sukvane.measure import MeasureError
    print("checking the divider figures of a bisection that runs 400 MHz once ...")
    first = {400.0: True, 1885.7: True, 2653.3: False, 2182.9: True, 2406.6: False, 2292.0: False}
    later = {2292.0: True, 2925.3: True, 3225.1: False, 3071.5: True}
    last = {3225.1: False, 3071.5: True}
    for order in ((first, later, last), (last, later, first)):
        found = div.figures(dict(zip(div.RATIOS, order)))
        assert found["max_clock_mhz"] == pytest.approx(2182.9)
        assert found[f"max_clock_n{div.RATIOS[0]}_mhz"] == pytest.approx(3071.5 if order[0] is last else 2182.9)
    with pytest.raises(MeasureError):
        div.figures({6: first, 7: later, 8: {3225.1: False, 3071.5: False}})
    with pytest.raises(MeasureError):
        div.figures({6: first, 7: later})


def test_range_deck_reads_each_duty_at_the_end_of_its_own_step():
    import re
    print("checking the range deck's duty steps against its measures ...")
    text = (Path(__file__).resolve().parents[1] / "benches" / "range.sp").read_text()
    pulse = re.compile(r"^v(upc|dnc)_\d+ \S+ \S+ pulse\(0 \{vdd\} ([\d.]+)n 100p 100p ([\d.]+)n 10n (\d+)\)$",
                       re.MULTILINE)
    steps = [(name, float(start), float(start) + 10 * int(count), round((float(width) + 0.1) * 10))
             for name, start, width, count in pulse.findall(text)]
    assert len(steps) == 22
    reads = re.findall(r"^\.meas tran lc_(down|up)_(\d+) find v\(lc\) at=([\d.]+)n$", text, re.MULTILINE)
    assert len(reads) == 20
    for direction, duty, at in reads:
        active = [step for step in steps if step[1] < float(at) < step[2]]
        assert len(active) == 1, f"lc_{direction}_{duty} falls in {len(active)} steps"
        name, _, end, pulse_duty = active[0]
        assert name == ("upc" if direction == "down" else "dnc")
        assert pulse_duty == int(duty) and end - float(at) == pytest.approx(0.1)
    down = [int(duty) for direction, duty, _ in reads if direction == "down"]
    up = [int(duty) for direction, duty, _ in reads if direction == "up"]
    assert down == sorted(down, reverse=True) and up == sorted(up)


def test_range_deck_reads_each_divided_duty_at_the_end_of_its_own_step():
    import re
    print("checking the range deck's divided steps against their measures ...")
    text = (Path(__file__).resolve().parents[1] / "benches" / "range.sp").read_text()
    pulse = re.compile(r"^v(upc|dnc)4_\d+ \S+ \S+ pulse\(0 \{vdd\} ([\d.]+)n 100p 100p ([\d.]+)n 40n (\d+)\)$",
                       re.MULTILINE)
    steps = [(name, float(start), float(start) + 40 * int(count), round((float(width) + 0.1) / 40 * 1e4))
             for name, start, width, count in pulse.findall(text)]
    assert len(steps) == 19
    assert all(later[1] == earlier[2] for earlier, later in zip(steps, steps[1:]))
    reads = re.findall(r"^\.meas tran lc_acq4_(down|up)_(\d+) find v\(lc\) at=([\d.]+)n$", text, re.MULTILINE)
    assert len(reads) == 19
    for direction, duty, at in reads:
        active = [step for step in steps if step[1] < float(at) < step[2]]
        assert len(active) == 1, f"lc_acq4_{direction}_{duty} falls in {len(active)} steps"
        name, _, end, pulse_duty = active[0]
        assert name == ("upc" if direction == "down" else "dnc")
        assert pulse_duty == int(duty) and end - float(at) == pytest.approx(0.1)
    selected = re.search(r"^vacq4 acq4_in 0 pwl\(0 0 ([\d.]+)n 0 ([\d.]+)n \{vdd\}\)$", text, re.MULTILINE)
    assert selected and float(selected[2]) <= steps[0][1]


def test_check_log_names_the_error_line_after_empty_lines():
    text = "Doing analysis at TEMP = 27.0\n\n\nError: 3.1e+194, 2 out of range for ^\n    in line b.x0\n"
    with pytest.raises(SpiceError, match=r"reported 'Error: 3.1e\+194, 2 out of range for \^'"):
        decks.check_log(text, "gmin")

from pathlib import Path

import pytest

from halbit import kit, netlist
from halbit.butterfly import Condition, Job, butterflies

CASES = Path(__file__).parent / "cases"
HOLD = Condition("hold", 0.6, read=False)
READ = Condition("read", 0.6, read=True)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    skewed = netlist.read_subckt(CASES / "cell_skewed.spice", "testcell")
    text = netlist.read_subckt(CASES / "cell_skewed.spice", "testcell").text(name="evencell")
    even = netlist.read_subckt(text.replace("w=0.84", "w=0.42").replace("ad=0.2268 as=0.2268 pd=2.22 ps=2.22",
                                                                      "ad=0.1134 as=0.1134 pd=1.38 ps=1.38"),
                               "evencell")
    header = kit.kit_header("tt", temp=27.0)
    directory = tmp_path_factory.mktemp("butterfly")
    jobs = [Job(HOLD), Job(READ), Job(HOLD, offset={"xpullup_q": 0.02}), Job(HOLD, offset={"xpullup_q": -0.02})]
    even_results, nominal = butterflies(even, header, directory, jobs, name="even", slots=3)
    absolute = Job(HOLD, absolute={"xpullup_q": nominal["xpullup_q"] + 0.02})
    (again,), _ = butterflies(even, header, directory, [absolute], name="absolute")
    (skewed_hold,), _ = butterflies(skewed, header, directory, [Job(HOLD)], name="skewed")
    return even_results, again, skewed_hold


def test_even_cell_has_equal_open_lobes(results):
    hold, read, _, _ = results[0]
    assert hold.q_low == pytest.approx(hold.q_high, abs=0.5e-3)
    assert 0.1 < hold.snm < 0.3


def test_read_disturb_lowers_the_margin(results):
    hold, read, _, _ = results[0]
    assert 0.02 < read.snm < hold.snm - 0.02


def test_stronger_q_pullup_favours_q_high(results):
    hold, _, stronger, weaker = results[0]
    assert stronger.q_high > hold.q_high > weaker.q_high
    assert stronger.q_low < hold.q_low - 0.003 < weaker.q_low - 0.006


def test_absolute_delvto_matches_the_offset(results):
    _, _, stronger, _ = results[0]
    assert results[1].q_low == pytest.approx(stronger.q_low, abs=1e-6)
    assert results[1].q_high == pytest.approx(stronger.q_high, abs=1e-6)


def test_wider_qb_pullup_favours_q_low(results):
    skewed = results[2]
    assert skewed.q_low > skewed.q_high + 0.005


def test_bad_jobs_fail(tmp_path):
    cell = netlist.read_subckt(CASES / "cell_skewed.spice", "testcell")
    header = kit.kit_header("tt")
    with pytest.raises(ValueError, match="unknown devices"):
        butterflies(cell, header, tmp_path, [Job(HOLD, offset={"xnothing": 0.01})])
    with pytest.raises(ValueError, match="both absolute and offset"):
        butterflies(cell, header, tmp_path, [Job(HOLD, offset={"xpullup_q": 0.01}, absolute={"xpullup_q": 0.0})])
    with pytest.raises(ValueError, match="no butterfly jobs"):
        butterflies(cell, header, tmp_path, [])

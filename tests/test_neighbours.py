import pytest

from imprintflops import size

pytestmark = pytest.mark.neighbours


@pytest.fixture(scope="module")
def run():
    found = size.neighbour_run("sdfq")
    print("\n" + "\n".join(found.lines()))
    return found


def test_clk_to_q_of_the_size_deck_agrees_with_a_deck_of_its_own(run):
    assert run.differences == []


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="s_up, the slave gate and inverter at 1.3 times, wins; drawn, it routed for no seed of 1 to 6 "
                          "in the run of imprintflops size; listed in signoff/pending")
def test_no_neighbour_wins_by_the_rule(run):
    assert run.winner is None, f"{run.winner} wins over the committed point"

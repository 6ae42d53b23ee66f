"""Pieces of the row-cell characteriser checked without a simulator: the split of event
energies over output pins (libenergy.split), the function evaluator (libcomb.logic) and the
guard that keeps other input edges out of a measured window (libclocked.check_windows)."""
import pytest

from iris_entropy.errors import IrisError
from iris_entropy.rowcells import libclocked, libcomb
from iris_entropy.rowcells.libenergy import Event, internal_energy_pj, split


def _sum(values, switched):
    return sum(values[s] for s in switched)


def test_split_puts_a_two_output_event_once_over_both_pins():
    """irb_vn_1 A: a rise with B=0 switches V and Q up; with B=1 only V down.  A power tool adds
    the pins' values: the sums must give each event's energy, not twice it."""
    evs = [Event("rise", (("Q", "rise"), ("V", "rise")), 0.020), Event("rise", (("V", "fall"),), 0.012),
           Event("fall", (("Q", "fall"), ("V", "fall")), 0.022), Event("fall", (("V", "rise"),), 0.014)]
    v = split(evs, "vn A")
    for e in evs:
        assert _sum(v, e.switched) == pytest.approx(e.energy_pj, abs=1e-9)


def test_split_holds_the_worst_state_of_each_input_edge():
    """Two side states switch the same output the same way: the table takes the larger."""
    evs = [Event("fall", (("Y0", "rise"),), 0.0011), Event("fall", (("Y0", "rise"),), 0.0004),
           Event("rise", (("Y0", "fall"),), 0.0095), Event("rise", (("Y0", "fall"),), 0.0090)]
    v = split(evs, "puf A0")
    assert v[("Y0", "rise")] == pytest.approx(0.0011, abs=1e-9)
    assert v[("Y0", "fall")] == pytest.approx(0.0095, abs=1e-9)


def test_split_refuses_an_edge_whose_costliest_event_switches_nothing():
    evs = [Event("rise", (), 0.02), Event("rise", (("Y", "fall"),), 0.01), Event("fall", (("Y", "rise"),), 0.01)]
    with pytest.raises(IrisError, match="switch no output"):
        split(evs, "cell X")


def test_internal_energy_convention():
    """VDD energy, less C V^2 per rising output, plus half the input charge times VDD."""
    assert internal_energy_pj(0.03, 1, 0.01, 1.2, -0.02) == pytest.approx(0.03 - 0.0144 - 0.012)
    assert internal_energy_pj(0.03, 0, 0.01, 1.2, 0.02) == pytest.approx(0.03 + 0.012)


@pytest.mark.parametrize("expr,levels,want", [("(!A0&!S)|(!A1&S)", {"A0": 0, "A1": 1, "S": 0}, 1),
                                              ("(!A0&!S)|(!A1&S)", {"A0": 0, "A1": 1, "S": 1}, 0),
                                              ("(A^B)", {"A": 1, "B": 1}, 0), ("(A&!B)", {"A": 1, "B": 0}, 1)])
def test_logic(expr, levels, want):
    assert libcomb.logic(expr)(levels) == want


def test_window_guard_refuses_an_edge_inside_a_measured_window():
    edges = [("CLK", 1.5, 0.6), ("P", 2.5, 0.02), ("CLK", 4.0, 0.6)]
    with pytest.raises(IrisError, match="P edge at 2.5 ns falls in the window of the CLK edge at 1.5 ns"):
        libclocked.check_windows(edges, [("CLK", 1.5)], "test")
    libclocked.check_windows([("CLK", 1.5, 0.6), ("P", 3.35, 0.02), ("CLK", 4.0, 0.6)],
                             [("CLK", 1.5), ("CLK", 4.0)], "test")

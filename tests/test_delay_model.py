"""The latch delay model against live simulation, and that a damaged model is caught."""
import pytest
from scipy.integrate import quad

from iris_entropy.errors import IrisError
from iris_entropy.hbt import delay_model, latch_sim, study
from iris_entropy.verify import limits

FRACTIONS = (0.2, 0.5, 1.0)  # of the peak-fT current, 27 degC, typical


def test_k_coefficient_is_mean_capacitance():
    phi, m = 0.558, 0.12
    for v1, v2 in ((-0.3, 0.0), (-1.0, 0.3), (0.0, 0.3)):
        mean, _ = quad(lambda v: (1 - v / phi) ** (-m), v1, v2)
        assert delay_model.k_coefficient(v1, v2, phi, m) == pytest.approx(mean / (v2 - v1), rel=1e-9)
    with pytest.raises(delay_model.DelayModelError, match="beyond fc"):
        delay_model.k_coefficient(0.0, 0.5, phi, m)


def test_bad_inputs_are_named():
    with pytest.raises(delay_model.DelayModelError, match="i_tail_a"):
        delay_model.latch_delay(-1e-3, 1, 100.0, 0.3, 27.0)
    with pytest.raises(latch_sim.LatchSimError, match="k="):
        latch_sim.deck(latch_sim.LatchPoint(1e-3, k_keep=1.2))
    with pytest.raises(IrisError, match="temperature"):
        latch_sim.simulate([latch_sim.LatchPoint(1e-3, temp_c=300.0)])


@pytest.fixture(scope="module")
def live():
    i_pk = study.i_peak_a(27.0)
    points = [latch_sim.LatchPoint(i_pk * f, nx=1, temp_c=27.0) for f in FRACTIONS]
    return latch_sim.simulate(points, tag="test_delay_model")


def _model(r, **kw):
    p = r.point
    return delay_model.latch_delay(p.i_total_a, p.nx, r.r_load_ohm, p.swing_v, p.temp_c, p.corner,
                                   c_res_f=r.c_rppd_f, **kw).tpd_s


@pytest.mark.xdist_group("delay_model_live")
def test_model_within_tolerance_of_simulation(live):
    for r in live:
        assert limits.within_rel(_model(r), r.tpd_s, study.MODEL_TOL), r.point


@pytest.mark.xdist_group("delay_model_live")
def test_model_without_load_term_fails_tolerance(live):
    for r in live:
        assert not limits.within_rel(_model(r, include_load=False), r.tpd_s, study.MODEL_TOL), r.point


@pytest.mark.unmet("delay-model-error")
@pytest.mark.xdist_group("delay_model_live")
def test_model_within_tolerance_cold_at_peak_ft_current():
    """The +-15 % goal covers -40 and 125 C too; its worst point in reports/delay_model.md is
    -40 C at 100 % of the peak-fT current (live: one latch run)."""
    r = latch_sim.simulate([latch_sim.LatchPoint(study.i_peak_a(-40.0), nx=1, temp_c=-40.0)],
                           tag="test_delay_model_cold")[0]
    assert limits.within_rel(_model(r), r.tpd_s, study.MODEL_TOL), \
        f"model {_model(r) * 1e12:.3f} ps vs simulated {r.tpd_s * 1e12:.3f} ps ({_model(r) / r.tpd_s - 1:+.1%})"

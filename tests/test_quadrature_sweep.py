"""The detuning sweep's own code (benches/quadrature_sweep.py): its pairing of detunings, the
start phase, the change of the quadrature deck, the signed lead error and its page."""
import pytest

import quadrature_sweep as qs


def test_pairs_two_a_deck_and_an_odd_last():
    assert qs.pairs([-30.0, 0.0, 30.0]) == [(-30.0, 0.0), (30.0, None)]
    assert qs.pairs([1.0, 2.0]) == [(1.0, 2.0)]


@pytest.mark.parametrize("bad", [[], [5.0, 5.0]])
def test_pairs_refuses_empty_or_repeated(bad):
    with pytest.raises(qs.SweepError):
        qs.pairs(bad)


def test_start_phase_on_the_line_through_the_bench_phases():
    psi = (98.0, 119.0)
    assert qs.start_phase(psi, 30e6, 15e6) == pytest.approx(98.0)
    assert qs.start_phase(psi, 30e6, -15e6) == pytest.approx(119.0)
    assert qs.start_phase(psi, 30e6, 0.0) == pytest.approx(108.5)
    # held within 90 degrees of the mean far outside
    assert qs.start_phase(psi, 30e6, 1e9) == pytest.approx(108.5 - 90.0)
    with pytest.raises(qs.SweepError):
        qs.start_phase(psi, 0.0, 1e6)


def test_sweep_deck_moves_both_locked_runs():
    deck = "x\nlet f_plus = f_a + f_step/2\nlet f_minus = f_a - f_step/2\ny\n"
    out = qs.sweep_deck(deck, 45e6, -60e6)
    assert "let f_plus = f_a + 4.500000e+07" in out
    assert "let f_minus = f_a + -6.000000e+07" in out
    with pytest.raises(qs.SweepError):
        qs.sweep_deck("no such lines", 1.0, 2.0)


def test_lead_error_signs_as_the_bench():
    # I leads Q by 2 degrees more than 90 on every pair: +2 on I+Q+ and I-Q-, -2 on the others
    assert qs.lead_error([2.0, -2.0, 2.0, -2.0]) == pytest.approx(2.0)
    assert qs.lead_error([0.5, 0.5, 0.5, 0.5]) == pytest.approx(0.0)


def test_page_lists_unsettled_points_without_a_figure():
    rows = [dict(mode="base", detuning_mhz=15.0, f_free_ghz=7.0, step_mhz=30.0, settled=True,
                 lead_error_deg=4.5, worst_deg=4.6, phase_vs_ref_deg=140.0, amp_i=1.0, amp_q=0.9),
            dict(mode="qinj", detuning_mhz=90.0, f_free_ghz=7.0, step_mhz=30.0, settled=False,
                 lead_error_deg=None, worst_deg=None, phase_vs_ref_deg=20.0, amp_i=1.0, amp_q=1.0)]
    text = qs.page(rows, "tt", "python3 benches/quadrature_sweep.py")
    assert "| base | +15 | +4.500 | +4.600 |" in text
    assert "| qinj | +90 | - | - |" in text and "| no |" in text
    assert "do not edit" in text

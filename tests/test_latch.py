import pytest

import latch


def test_initial_holds_a_one_and_a_zero():
    assert latch.initial("xsa", 1) == ".ic v(xsa.la)={vdd} v(xsa.lb)=0 v(xsa.hq)={vdd} v(xsa.hqb)=0"
    assert latch.initial("xtop.xsa", 0) == ".ic v(xtop.xsa.la)=0 v(xtop.xsa.lb)={vdd} v(xtop.xsa.hq)=0 v(xtop.xsa.hqb)={vdd}"


def test_initial_from_a_parameter_leaves_the_latch_nodes_free():
    assert latch.initial("xsa", "prev", latch=False) == ".ic v(xsa.hq)={prev*vdd} v(xsa.hqb)={(1-prev)*vdd}"


def test_initial_at_a_numeric_supply():
    assert latch.initial("xtop.xsa", 1, 1.2) == ".ic v(xtop.xsa.la)=1.2 v(xtop.xsa.lb)=0 v(xtop.xsa.hq)=1.2 v(xtop.xsa.hqb)=0"


@pytest.mark.parametrize("previous", [2, -1, 0.5, None])
def test_initial_refuses_a_previous_decision_that_is_no_bit(previous):
    with pytest.raises(ValueError):
        latch.initial("xsa", previous)

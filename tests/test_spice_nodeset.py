"""Tests of the .nodeset lines read from the first point of an ASCII rawfile."""

import pytest

from asaro import spice

RAW = """Title: * loop_search_b4_start
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(b0_src)\tvoltage
\t2\tv(xclock.i_vco)\tvoltage
\t3\tv(m.xclock.xmbn1.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t0.000000000000000e+00
\t1.710000000000000e+00
\t6.244868000000000e-01
\t5.7e-10
\t-9.4e-03
 1\t3.300000000000000e-11
\t1.710000000000000e+00
\t-6.200000000000000e-01
\t5.7e-10
\t-9.4e-03
"""


def test_first_point_and_only_node_voltages():
    assert spice.initial_state(RAW) == [".nodeset v(b0_src)=1.71", ".nodeset v(xclock.i_vco)=0.6244868"]


def test_second_point_is_not_read():
    assert ".nodeset v(xclock.i_vco)=-0.62" not in spice.initial_state(RAW)


@pytest.mark.parametrize("text", ["", RAW.replace("Values:", "Points:"), RAW.replace("No. Variables: 5", "No. Variables: 9"),
                                  RAW.replace("\t6.244868000000000e-01\n", "\tsix\n", 1),
                                  RAW.replace("voltage", "current")])
def test_missing_cut_or_garbled_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.initial_state(text)

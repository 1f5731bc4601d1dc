"""Tests of the .nodeset lines read from an operating point's "print all"."""

import pytest

from asaro import spice

PRINTED = """b0_src = 1.710000e+00
xclock.i_vco = 6.244868e-01
xclock.xmirror.vfilt = 6.244834e-01
m.xclock.xbias.xmbn1.msky130_fd_pr__nfet_01v8#body = 5.732310e-10
vdd#branch = -9.403770e-03
@m.xclock.xbias.xmbn1[id] = 1.0e-06
"""


def test_every_node_and_only_nodes():
    lines = spice.nodesets(PRINTED)
    assert lines == [".nodeset v(b0_src)=1.71", ".nodeset v(xclock.i_vco)=0.6244868", ".nodeset v(xclock.xmirror.vfilt)=0.6244834"]


def test_value_kept_with_sign_and_exponent():
    (line,) = spice.nodesets("xneg.node = -2.500000e-03\n")
    assert line == ".nodeset v(xneg.node)=-0.0025"


@pytest.mark.parametrize("text", ["", "vdd#branch = 1e-3\n", "xclock.i_vco 6.2e-01\n", "xclock.i_vco = six\n",
                                  "xclock.i_vco = 6.2e-01 extra\n"])
def test_missing_or_garbled_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.nodesets(text)

"""Starting guesses near the bias generator's high-current state."""

from kinota.bias_sim import high_state_nodesets


def test_high_state_sits_vres_under_the_supply():
    assert "v(xbias.vres)=1.04 " in high_state_nodesets(1.08)
    assert "v(xbias.vres)=1.28 " in high_state_nodesets(1.32)


def test_high_state_holds_the_pass_gate_low_and_vbn_high():
    text = high_state_nodesets(1.2)
    assert "v(xbias.pgate)=0.26" in text
    assert "v(xbias.vbn)=0.6" in text
    assert "v(xbias.xamp.tail)=0.24" in text
    assert "v(xbias.xamp.mirror)=0.24" in text
    assert all(line.startswith(".nodeset ") for line in text.splitlines())

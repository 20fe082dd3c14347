"""Receiver model against the receiver gates"""

import pytest

from onloaddelay import nets, playback, receiverstudy, spec


@pytest.mark.spice
@pytest.mark.built
def test_receiver_model_alone_within_its_share(tmp_path):
    print("a resistor from an ideal ramp into every verification net: ngspice with the gates, the calculator with "
          "its receiver models")
    cases = receiverstudy.share_study(runs=tmp_path / "runs")
    for line in receiverstudy.summary(cases, spec.RECEIVER_SHARE):
        print(line)
    expected = sum(1 + path.read_text().count("*I r") for path in sorted(nets.FOLDER.glob("*.spef")))
    assert len(cases) == expected * len(receiverstudy.RESISTANCES) * len(receiverstudy.SLEWS) * 2
    misses = [case for case in cases for quantity in receiverstudy.QUANTITIES
              if case.share_of(quantity, spec.RECEIVER_SHARE) > 1]
    assert not misses, f"{len(misses)} cases miss the receiver share, first {misses[0]}"

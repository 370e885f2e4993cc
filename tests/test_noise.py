import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.noise import BLOCKS, by_block, contributions
from kolgmc.measure import MeasureError

NFET = "msky130_fd_pr__nfet_g5v0d10v5"

# Each device prints its total and then its parts, and the fixture's resistors print with an underscore.
# The DAC switch's undefined value must be left out with it.
LOG = f"""
onoise_total = 1.0e-04
onoise_total.m.xtop.xbias.xmnr.{NFET} = 4.0e-05
onoise_total.m.xtop.xbias.xmnr.{NFET}.1overf = 2.4e-05
onoise_total.m.xtop.xbias.xmnr.{NFET}.id = 3.2e-05
onoise_total.m.xtop.xbiquad.xg1.xm1.{NFET} = 2.0e-05
onoise_total.m.xtop.xbiquad.xg1.xm1.{NFET}.id = 2.0e-05
onoise_total.r.xtop.xdac.xrtap0.rbody = 1.0e-05
onoise_total.m.xtop.xdac.xtg_l0_3_n.{NFET} = nan
onoise_total.m.xtop.xdac.xtg_l0_3_n.{NFET}.id = nan
onoise_total.m.xtop.xdac.xtg_l0_3_n.{NFET}.1overf = 0.0e+00
onoise_total_rsrc = 1.6e-05
onoise_total_rsrc_1overf = 0.0e+00
onoise_total_rsrc_thermal = 1.6e-05
onoise_total.m.xmbo.msky130_fd_pr__pfet_g5v0d10v5.id = 1.2e-05
"""


def test_blocks_share_the_band_total():
    leaves, switches = contributions(LOG)
    assert switches == 1
    assert len(leaves) == 7
    blocks = by_block(leaves, 1.0e-4)
    assert set(blocks) == set(BLOCKS) | {"source"}

    # 50 uV rms in the leaves, scaled onto 100 uV in the band
    assert blocks["bias"] == pytest.approx(80e-6)
    assert blocks["biquad"] == pytest.approx(40e-6)
    assert blocks["dac"] == pytest.approx(20e-6)
    assert blocks["source"] == pytest.approx(40e-6)
    assert blocks["vcbuf"] == 0.0
    assert math.sqrt(sum(value ** 2 for value in blocks.values())) == pytest.approx(1.0e-4)


@pytest.mark.parametrize("line, reason", [
    (f"onoise_total.m.xtop.xspare.xm1.{NFET}.id = 1.0e-06", "no known block"),
    (f"onoise_total.m.xtop.{NFET}.id = 1.0e-06", "no known block"),
    (f"onoise_total.m.xtop.xbias.xmsv.{NFET}.id = nan", "undefined"),
    (f"onoise_total.m.xtop.xbias.xmsv.{NFET}.id = -2.0e-06", "negative"),
    (f"onoise_total.m.xtop.xbias.xmsv.{NFET}.id = 2.0e-0x6", "not a number"),
])
def test_garbled_contribution_raises(line, reason):
    with pytest.raises(MeasureError, match=reason):
        by_block(contributions(LOG + line + "\n")[0], 1.0e-4)


def test_nothing_to_share_raises():
    with pytest.raises(MeasureError, match="no integrated contribution"):
        contributions("onoise_total = 1.0e-04\n")
    with pytest.raises(MeasureError, match="no noise power"):
        by_block([("rsrc_thermal", 0.0)], 1.0e-4)

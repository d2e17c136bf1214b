import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meerkat.fit import loop_model
from meerkat.modelbench import model_card
from meerkat.raw import read_raw

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "meerkat_opamp.va"
RLOAD, CLOAD = 10e3, 20e-12

FAST = {"a0_fast": 3e5, "gbw_fast": 8.3e6, "gmo_fast": 21e-3, "fz_fast": 2.49e6, "fp_fast": 2.55e6,
        "f3_fast": 19e6, "fx_fast": 26e6, "fn_fast": 51e6, "q_fast": 1.5}

DECK = """model loop gain, broken at the inverting input
.include {card}
vsup vdd 0 3.3
vmid half 0 1.65
rload out half 10k
cload out half 20p
vin inp 0 1.65
ven en 0 3.3
vmode mode 0 3.3
rbias ibias vdd 100k
rbreak out fb 1meg
cbreak inject fb 1
vinject inject 0 dc 0 ac 1
rinn fb inn 1k
xdut inp inn out en mode ibias vdd 0 meerkat_opamp
.control
pre_osdi {osdi}
set filetype=ascii
ac dec 20 10 50meg
let loop_gain = -v(out)/v(fb)
write loop.raw loop_gain
.endc
.end
"""


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "meerkat_opamp.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], check=True, capture_output=True)
    return folder, osdi


def test_model_loop_reads_like_its_equations(compiled):
    folder, osdi = compiled
    (folder / "card.spice").write_text(model_card(dict(FAST, rload_fit=RLOAD)))
    (folder / "loop.sp").write_text(DECK.format(card=folder / "card.spice", osdi=osdi))
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, check=True, capture_output=True)
    data = read_raw(folder / "loop.raw")
    freq, gain = data.scale.real, data["loop_gain"]

    # the 1 MOhm loop break loads OUT beside the 10 kOhm that the parameters assume
    gmo, load = FAST["gmo_fast"], 1 / (1 / RLOAD + 1 / 1e6)
    scale = (gmo * load / (1 + gmo * load)) / (gmo * RLOAD / (1 + gmo * RLOAD))
    expected = loop_model(
        freq, FAST["a0_fast"] * scale, FAST["gbw_fast"] * scale, (gmo + 1 / load) / (2 * math.pi * CLOAD),
        FAST["fz_fast"], FAST["fp_fast"], FAST["f3_fast"], FAST["fx_fast"], FAST["fn_fast"], FAST["q_fast"])
    assert np.allclose(np.abs(gain), np.abs(expected), rtol=1e-3)
    assert np.allclose(np.angle(gain), np.angle(expected), atol=1e-3)

# ---------------------------------------------------------------------------
# test_hq_rest.py : sink probe of the rest bench and its figures
# ---------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

from ennlux_meas.io import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("hq_rest", ROOT / "benches" / "hq_rest.py")
hq_rest = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hq_rest)

NFET = "sky130_fd_pr__nfet_01v8"

# an extracted cell: cascode fingers in both orders, one on a continuation
# line, the sink below them, and a same-named net in another cell
NETLIST = f"""* cells
.subckt ennlux_rcg vdd vss in kx
X0 in vbn kx vss {NFET} w=20 l=0.3
.ends
.subckt ennlux_overflow vdd vss in ov vcas
X0 in vcas kx vss {NFET} ad=1 pd=2 w=20 l=0.3
X1 kx vcas in vss {NFET} ad=1 pd=2 w=20 l=0.3
X2 kx ov vss vss
+ {NFET} w=20 l=0.15
X3 ly vcas lx vss {NFET} w=20 l=0.3
X4 kx vcas
+ in vss {NFET} w=20 l=0.3
C0 in kx 2e-15
.ends
"""


def test_sink_probe_adds_every_cascode_finger_in_either_order():
    probe = hq_rest.sink_probe(NETLIST)
    assert probe == (f"@m.xdut.xov.x0.m{NFET}[id] + @m.xdut.xov.x1.m{NFET}[id] "
                     f"+ @m.xdut.xov.x4.m{NFET}[id]")


def test_sink_probe_of_schematic_names():
    text = (f".subckt ennlux_overflow in vcas kx vss\n"
            f"xmkc1 in vcas kx vss {NFET} w=620 l=0.3 nf=31\n"
            f"xmkc2 in vcas kx vss {NFET} w=620 l=0.3 nf=31\n.ends\n")
    assert hq_rest.sink_probe(text) == f"@m.xdut.xov.xmkc1.m{NFET}[id] + @m.xdut.xov.xmkc2.m{NFET}[id]"


@pytest.mark.parametrize("text", [
    "",
    NETLIST.replace("ennlux_overflow", "ennlux_other"),
    NETLIST.replace(" kx ", " ky "),
])
def test_sink_probe_without_the_cascode_fails(text):
    with pytest.raises(MeasurementError):
        hq_rest.sink_probe(text)


LOG = "sink_ua = 0.0125\noffset_on_mv = -3.5\nsink_off_ua = 0.0131\ntoggle_mv = 0.02\n"


def test_figures_read_each_name_with_its_value():
    assert hq_rest.figures("ngspice says\n" + LOG) == {
        "sink_ua": 0.0125, "offset_on_mv": -3.5, "sink_off_ua": 0.0131, "toggle_mv": 0.02}


@pytest.mark.parametrize("log", [
    LOG.replace("toggle_mv = 0.02\n", ""),
    LOG + "sink_ua = 0.2\n",
    LOG.replace("0.0125", "nan"),
    LOG.replace("0.0125", "x"),
])
def test_figures_missing_repeated_or_garbled_fail(log):
    with pytest.raises(MeasurementError):
        hq_rest.figures(log)

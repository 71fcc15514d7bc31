import pytest

from tia.measure import MeasurementError
from tia.network import write_network

EXTRACTED = """* a small extracted core
.subckt tia_amp in feedback amp_out range_low power_down vdd vss
X0 s2 ce_switched sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X1 amp_out d1 s2 s2 sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
X2 d1 in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.18
X3 branch range_low s2 vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=10 as=0.8 ps=5 w=5 l=0.15
X4 vss range_high ce_switched vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
X5 s2 net_1 vss sky130_fd_pr__res_high_po_1p41 l=3.2
X6 net_1 feedback vss sky130_fd_pr__res_high_po_1p41 l=3.2
X7 s2 vss vss sky130_fd_pr__res_high_po_1p41 l=3.2
X8 branch feedback vss sky130_fd_pr__res_high_po_1p41 l=3.2
X9 amp_out rf2 vss sky130_fd_pr__res_high_po_1p41 l=3.2
X10 rf2 d1 vss sky130_fd_pr__res_high_po_1p41 l=3.2
X11 range_high range_low vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
Cw0 amp_out s2 3.2e-14
Cw1 net_1 vss 2e-15
Cw2 net_1 in 1e-15
Cw3 in vss 5e-15
Cw4 rf2 net_1 1e-16
.ends tia_amp
"""


def names(devices):
    return sorted(device.name for device in devices)


def test_cut_keeps_the_feedback_network():
    text, devices = write_network(EXTRACTED)
    assert names(devices) == ["Cw1", "Cw2", "Cw3", "X0", "X3", "X4", "X5", "X6", "X7", "X8"]
    assert ".subckt feedback_network s2 feedback range_low range_high vss" in text
    # the input pin is feedback once the loop is closed
    assert "Cw2 net_1 feedback 1e-15" in text
    assert " in " not in text.replace(".subckt", "")


def test_schematic_switch_cell():
    schematic = """.subckt tia_amp in feedback amp_out range_low power_down vdd vss
xrf1 s2 feedback vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xre2 s2 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xrb feedback branch vss sky130_fd_pr__res_high_po w=1.41 l=3.2
xcea s2 ce_switched sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xswitch branch s2 ce_switched range_low range_high vss tia_range_switch
.ends tia_amp
"""
    _, devices = write_network(schematic)
    assert names(devices) == ["xcea", "xrb", "xre2", "xrf1", "xswitch"]


@pytest.mark.parametrize("drop, message", [
    ("X3 ", "no range switch"), ("X0 ", "no MIM capacitor"), (".ends", "not found")])
def test_cut_fails(drop, message):
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(drop))
    if drop == "X3 ":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("X4 "))
    with pytest.raises(MeasurementError, match=message):
        write_network(text)


def test_cut_fails_when_network_reaches_the_amplifier():
    text = EXTRACTED.replace("X8 branch feedback", "X8 branch d1")
    text = text.replace(".ends", "X12 feedback d1 vss sky130_fd_pr__res_high_po_1p41 l=3.2\n.ends")
    # d1 is a stop net, so the cut holds, and the resistor to d1 stays out
    _, devices = write_network(text)
    assert "X12" not in names(devices)

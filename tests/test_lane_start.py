import pytest

from orx8 import lane

OPERATING_POINT = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
ipd = 3.4027390050e-01
l.xlink.l.xladder.lline1#branch = 4.2000000000e-05
n.xla.n1n#t = 3.3767959969e-01
pad = 3.3939190050e-01
tia_out = 3.1419185041e-01
vdda = 7.0000000000e-01
xla.oc_n = 4.5219707637e-01
xla.oc_p = 4.5219919180e-01
xlink.bump = 3.4000000000e-01
xs2d.ref = 3.1421150485e-01
xdc.g = 1.2377000000e-01
iring = 4.8950042607e-01
"""

LISTING = """
Here are the vectors currently active:

Title: orx8 lane, nodes, tt
    clk2g               : voltage, real, 3 long
    n.xlane.xbbpd.nin_n#di: voltage, real, 3 long
    pad                 : voltage, real, 3 long
    time                : time, real, 3 long [default scale]
    vdda                : voltage, real, 3 long
    vdda#branch         : current, real, 3 long
    xlane.la_p          : voltage, real, 3 long
    xlane.xla.oc_p      : voltage, real, 3 long
    xlane.xdco.xdco.ph1p: voltage, real, 3 long
"""


def test_operating_point_reads_node_voltages():
    voltages = lane.operating_point(OPERATING_POINT)
    assert voltages["xla.oc_p"] == pytest.approx(0.4521991918)
    assert voltages["xs2d.ref"] == pytest.approx(0.31421150485)
    assert "n.xla.n1n#t" not in voltages
    assert not any("#" in name for name in voltages)


@pytest.mark.parametrize("node", ["xla.oc_p", "xla.oc_n", "xs2d.ref", "xdc.g"])
def test_operating_point_without_a_settled_node_raises(node):
    text = "\n".join(line for line in OPERATING_POINT.splitlines()
                     if not line.startswith(node + " "))
    with pytest.raises(lane.LaneError):
        lane.operating_point(text)


def test_operating_point_with_nan_raises():
    with pytest.raises(lane.LaneError):
        lane.operating_point(OPERATING_POINT.replace("3.1421150485e-01", "nan"))


def test_lane_node_names():
    assert lane.lane_node("xla.oc_p") == "xlane.xla.oc_p"
    assert lane.lane_node("tia_out") == "xlane.tia_out"
    assert lane.lane_node("pad") == "pad"
    assert lane.lane_node("xlink.bump") == "xlink.bump"
    # the ring's diode sets iring in the lane, not the stand-in resistor
    assert lane.lane_node("iring") is None
    assert lane.lane_node("vdda") is None


def test_voltage_nodes_skip_internal_nodes_and_currents():
    nodes = lane.voltage_nodes(LISTING)
    assert nodes == ["clk2g", "pad", "vdda", "xlane.la_p", "xlane.xla.oc_p",
                     "xlane.xdco.xdco.ph1p"]


def test_voltage_nodes_of_an_empty_listing_raise():
    with pytest.raises(lane.LaneError):
        lane.voltage_nodes("Title: nothing\n    time : time, real, 3 long\n")


def ic_values(text):
    pairs = text.replace(".ic", " ").replace("\n+", " ").split()
    return {pair.split("=")[0][2:-1]: float(pair.split("=")[1]) for pair in pairs}


def test_initial_conditions_hold_every_node():
    nodes = lane.voltage_nodes(LISTING) + ["ipd", "xlane.tia_out", "xlane.xla.oc_n",
                                           "xlink.bump", "xlane.xs2d.ref", "xlane.xdc.g"]
    voltages = lane.operating_point(OPERATING_POINT)
    values = ic_values(lane.initial_conditions(nodes, voltages, {"xlane.xdco.xdco.ph1p": 0.4}))
    assert values == pytest.approx({
        "clk2g": 0.0, "pad": 0.3393919005, "xlane.la_p": 0.0, "xlane.xla.oc_p": 0.4521991918,
        "xlane.xdco.xdco.ph1p": 0.4, "ipd": 0.3402739005, "xlane.tia_out": 0.31419185041,
        "xlane.xla.oc_n": 0.45219707637, "xlink.bump": 0.34, "xlane.xs2d.ref": 0.31421150485,
        "xlane.xdc.g": 0.12377})


def test_initial_conditions_miss_no_front_end_node():
    with pytest.raises(lane.LaneError):
        lane.initial_conditions(lane.voltage_nodes(LISTING),
                                lane.operating_point(OPERATING_POINT), {})


def test_initial_conditions_outside_the_lane_keep_names():
    values = ic_values(lane.initial_conditions(["pad", "xla.oc_p", "other"],
                                               {"pad": 0.34, "xla.oc_p": 0.45}, {},
                                               inside_lane=False))
    assert values == pytest.approx({"pad": 0.34, "xla.oc_p": 0.45, "other": 0.0})


def test_initial_conditions_for_an_absent_node_raise():
    with pytest.raises(lane.LaneError):
        lane.initial_conditions(["pad"], {"pad": 0.34}, {"xlane.xdco.xdco.ph9p": 0.4})

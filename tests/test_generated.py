import importlib.util
from pathlib import Path

ANALOG = Path(__file__).resolve().parents[1] / "analog"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ANALOG / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_dco_netlist_matches_its_generator():
    assert load("gen_dco").netlist() == (ANALOG / "dco.sp").read_text()


def test_lane_netlist_matches_its_generator():
    generator = load("gen_lane")
    assert generator.rx_lane() == (ANALOG / "rx_lane.sp").read_text()
    assert generator.behavioural_dco() == (ANALOG / "behavioural" / "dco.sp").read_text()

import importlib.util
from pathlib import Path

import pytest

from orx8 import spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("divider_check",
                                              ROOT / "benches" / "divider_check.py")
divider_check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(divider_check)

TEMPLATE = "bench title\nV1 a 0 1\n.option maxstep=1p\n.tran 1p 8.8n\n.control\nrun\n.endc\n"


def test_stepped_sets_the_step_on_both_lines():
    lines = divider_check.stepped(TEMPLATE, 2e-12).splitlines()
    assert lines[2] == ".option maxstep=2e-12"
    assert lines[3] == ".tran 1p 8.8n 0 2e-12"
    assert lines[:2] == ["bench title", "V1 a 0 1"]


@pytest.mark.parametrize("bench", ["divider", "demux"])
def test_every_template_takes_a_step(bench):
    text = (ROOT / "benches" / divider_check.TEMPLATES[bench]).read_text()
    stepped = divider_check.stepped(text, 3e-12)
    assert stepped.count(" 0 3e-12") == 1
    assert ".option maxstep=3e-12" in stepped.splitlines()


@pytest.mark.parametrize("template", [
    TEMPLATE.replace(".tran 1p 8.8n\n", ""),
    TEMPLATE + ".tran 1p 2n\n",
    TEMPLATE.replace(".option maxstep=1p\n", ""),
    TEMPLATE.replace(".tran 1p 8.8n", ".tran 1p 8.8n 0 1p"),
])
def test_stepped_rejects_a_template_without_one_plain_tran(template):
    with pytest.raises(spice.SimulationError):
        divider_check.stepped(template, 2e-12)


def test_every_bench_has_a_step_within_the_range():
    assert set(divider_check.MAX_STEP) == set(divider_check.FIGURES) == \
        set(divider_check.TEMPLATES)
    assert all(1e-12 <= value <= 10e-12 for value in divider_check.MAX_STEP.values())

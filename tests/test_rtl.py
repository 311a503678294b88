import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
UNIT = ROOT / "tb" / "unit"
FAULT = ROOT / "tests" / "faults" / "loop_filter_integral_sign.patch"

sys.path.insert(0, str(ROOT / "tb" / "reset"))

import reset_check  # noqa: E402
from orx8.prbs import prbs7, prbs31  # noqa: E402


def simulate(workdir, bench, top, rtl=RTL, modules=None):
    """Compile a unit bench with the RTL in workdir, run it and return its printout."""
    sources = sorted(Path(rtl).glob("*.sv")) if modules is None else [Path(rtl) / name for name in modules]
    image = workdir / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image),
                               *map(str, sources), str(UNIT / bench)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return ran.stdout


def result(printout):
    results = re.findall(r"^RESULT (\w+)", printout, re.MULTILINE)
    assert len(results) == 1, printout
    return results[0]


def pack_words(bits):
    return [sum(bit << index for index, bit in enumerate(bits[start:start + 16]))
            for start in range(0, len(bits) - 15, 16)]


# DESERIALISER

def test_word_order_bit_zero_first(tmp_path):
    printout = simulate(tmp_path, "word_order_tb.sv", "word_order_tb")
    assert result(printout) == "PASS", printout
    offset = int(re.search(r"word_order offset = (-?\d+)", printout).group(1))
    # Bits 4k to 4k+3 leave the demux on clk2g edge k, and clk500 rises after edges 0, 4, 8...
    # A word is the four clk2g cycles that end just after clk500 rises: edges 1 to 4, 5 to 8...
    assert offset % 16 == 4


# CARRY COUNTER

def test_carry_counter_settles_to_the_count(tmp_path):
    printout = simulate(tmp_path, "carry_counter_tb.sv", "carry_counter_tb",
                        modules=["carry_counter.sv"])
    checked = re.findall(r"^checked (\d+) (\d+) (\d)", printout, re.MULTILINE)
    assert [int(expected) for expected, *_ in checked][-2:] == [0, 1030]
    assert len(checked) == 8 and checked[0][:2] == ("25", "25")
    assert result(printout) == "PASS", printout


# FREQUENCY COUNTER

def test_freq_counter_within_one_count_over_reference_phases(tmp_path):
    printout = simulate(tmp_path, "freq_counter_tb.sv", "freq_counter_tb",
                        modules=["synchroniser.sv", "carry_counter.sv", "freq_counter.sv"])
    readings = re.findall(r"phase (\d+) k (\d) reading (\d+) expected ([\d.]+)", printout)
    assert len(readings) == 32
    assert {int(phase) for phase, *_ in readings} == set(range(16))
    for phase, k, reading, expected in readings:
        assert abs(int(reading) - float(expected)) < 1.0, (phase, k, reading, expected)
    # 16 x 2^k at 4.08 GHz: a lost first fraction would read up to 15 short
    assert {int(reading) for _, k, reading, _ in readings if k == "8"} <= {4179, 4180}
    assert result(printout) == "PASS", printout


# PRBS CHECKER

def test_prbs_checker_counts_planted_errors_exactly(tmp_path):
    for name, bits in (("prbs7", prbs7(200 * 16)), ("prbs31", prbs31(200 * 16))):
        words = pack_words(bits)
        (tmp_path / f"{name}.hex").write_text("".join(f"{word:04x}\n" for word in words))
    printout = simulate(tmp_path, "prbs_checker_tb.sv", "prbs_checker_tb",
                        modules=["prbs_checker.sv"])
    assert "prbs7 seven planted: sync 1 errors 7" in printout
    assert "prbs31 five planted: sync 1 errors 5" in printout
    assert result(printout) == "PASS", printout


def test_prbs_checker_does_not_sync_on_the_wrong_bit_order(tmp_path):
    # Words sent bit 15 first must never read as PRBS7 with no errors.
    words = pack_words(prbs7(200 * 16))
    reversed_words = [int(f"{word:016b}"[::-1], 2) for word in words]
    (tmp_path / "prbs7.hex").write_text("".join(f"{word:04x}\n" for word in reversed_words))
    (tmp_path / "prbs31.hex").write_text("".join(f"{word:04x}\n" for word in words))
    printout = simulate(tmp_path, "prbs_checker_tb.sv", "prbs_checker_tb",
                        modules=["prbs_checker.sv"])
    assert "prbs7 clean: sync 0" in printout
    assert result(printout) == "FAIL"


# LOOP FILTER

def test_loop_filter_ups_lower_fine(tmp_path):
    printout = simulate(tmp_path, "loop_filter_tb.sv", "loop_filter_tb",
                        modules=["loop_filter.sv"])
    fine = {label: int(code) for label, code in re.findall(r"^([\w ]+): fine (\d+)", printout,
                                                         re.MULTILINE)}
    assert 6 <= fine["ups"] <= 8
    assert 56 <= fine["dns"] <= 58
    assert fine["balanced"] == 32
    assert result(printout) == "PASS", printout


def test_fault_patch_reverses_the_integral_sign(tmp_path):
    text = FAULT.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL / "loop_filter.sv", copy / "rtl" / "loop_filter.sv")
    checked = subprocess.run(["git", "apply", "--check", str(FAULT)], cwd=copy,
                             capture_output=True, text=True)
    assert checked.returncode == 0, checked.stderr
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    printout = simulate(tmp_path, "loop_filter_tb.sv", "loop_filter_tb", rtl=copy / "rtl",
                        modules=["loop_filter.sv"])
    assert 56 <= int(re.search(r"^ups: fine (\d+)", printout, re.MULTILINE).group(1)) <= 58
    assert result(printout) == "FAIL"


# TRAINING

def test_training_locks_fails_and_restarts(tmp_path):
    printout = simulate(tmp_path, "training_tb.sv", "training_tb")
    assert result(printout) == "PASS", printout
    lock_us = float(re.search(r"locked after ([\d.]+) us", printout).group(1))
    assert 5.0 < lock_us < 50.0
    reference_us = float(re.search(r"CAL_FAIL after ([\d.]+) us", printout).group(1))
    assert 0.9 < reference_us < 5.0


# RESET

def test_reset_leaves_no_unknown_output(tmp_path):
    assert reset_check.run(tmp_path) == (0, [])


def test_reset_check_finds_an_output_left_unreset(tmp_path):
    # The fine code holds itself until training loads it, so without a reset value every
    # fine bank bit stays unknown, and so do the six bits of FINE_CODE.
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    source = (rtl / "loop_filter.sv").read_text()
    unreset = source.replace("      fine <= 6'd32;\n", "      fine <= 6'bx;\n")
    assert unreset != source
    (rtl / "loop_filter.sv").write_text(unreset)
    count, names = reset_check.run(tmp_path / "work", rtl=rtl)
    assert count == 69
    assert names == ([f"fine[{index}]" for index in range(63)]
                     + [f"reg_rdata@0x03[{index}]" for index in range(6)])


def test_reset_check_reads_every_register_address(tmp_path):
    # An unknown read value at one address other than STATUS shows up on that address alone
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    source = (rtl / "registers.sv").read_text()
    unknown = source.replace("ADDR_RATIO:          read_value = ratio;",
                             "ADDR_RATIO:          read_value = 16'bx;")
    assert unknown != source
    (rtl / "registers.sv").write_text(unknown)
    count, names = reset_check.run(tmp_path / "work", rtl=rtl)
    assert count == 16
    assert names == [f"reg_rdata@0x07[{index}]" for index in range(16)]


def test_reset_check_raises_when_the_rtl_does_not_compile(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    (rtl / "rx_digital.sv").write_text("module rx_digital (\n")
    with pytest.raises(RuntimeError):
        reset_check.run(tmp_path / "work", rtl=rtl)


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs =\n",
    "unknown_outputs = three\n",
    "unknown_outputs = -1\n",
    "unknown_outputs = 2\nunknown locked\n",
    "unknown_outputs = 0\nunknown_outputs = 0\n",
    "unknown outputs = 0\n",
])
def test_reset_parser_rejects_a_missing_or_garbled_line(text):
    with pytest.raises(ValueError):
        reset_check.parse(text)


def test_reset_parser_reads_count_and_names():
    text = "unknown fine[3]\nunknown locked\nunknown_outputs = 2\n"
    assert reset_check.parse(text) == (2, ["fine[3]", "locked"])


# SYNTHESIS

def test_yosys_synthesis_is_clean(tmp_path):
    sources = " ".join(str(path) for path in sorted(RTL.glob("*.sv")))
    script = f"read_slang {sources}; synth -top rx_digital; stat"
    ran = subprocess.run(["yosys", "-l", str(tmp_path / "yosys.log"), "-p", script],
                         capture_output=True, text=True, cwd=tmp_path)
    assert ran.returncode == 0, ran.stdout[-4000:] + ran.stderr
    log = ran.stdout
    statistics = log[log.rindex("Printing statistics"):]
    cells = dict((name, int(count)) for count, name in
                 re.findall(r"^\s+(\d+)\s+(\$\S+)\s*$", statistics, re.MULTILINE))
    assert cells, statistics
    assert not [name for name in cells if "LATCH" in name.upper()], cells
    assert sum(count for name, count in cells.items() if "DFF" in name) > 500
    assert "Found and reported 0 problems" in log
    assert not re.findall(r"^Warning:.*$", log, re.MULTILINE)
    assert "Latch inferred" not in log

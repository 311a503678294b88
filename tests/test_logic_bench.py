import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))

import run_logic  # noqa: E402
from run_logic import LogicError, merge, read_figures, read_results  # noqa: E402
from orx8 import flow  # noqa: E402

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="logic_cases" tests="2">
<testcase classname="logic_cases" name="cold_lock/corner=tt/ppm=200" time="3.1" />
<testcase classname="logic_cases" name="rate_step" time="8.8"><failure message="still LOCKED" /></testcase>
</testsuite></testsuites>
"""


def record(name, passed, **figures):
    return json.dumps({"case": name, "passed": passed, "cpu_s": 1.5, "failed_checks": [], **figures})


@pytest.fixture
def files(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text(RESULTS)
    figures = tmp_path / "figures.jsonl"
    figures.write_text(record("cold_lock/corner=tt/ppm=200", True, lock_us=19.6) + "\n"
                       + record("rate_step", False) + "\n")
    return results, figures


# RESULTS FILE

def test_results_pass_and_fail(files):
    assert read_results(files[0]) == {"cold_lock/corner=tt/ppm=200": True, "rate_step": False}


def test_results_error_and_skip_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"><error message="x"/></testcase>'
                    '<testcase name="b"><skipped/></testcase><testcase name="c"/></testsuite></testsuites>')
    assert read_results(path) == {"a": False, "b": False, "c": True}


def test_results_missing_file(tmp_path):
    with pytest.raises(LogicError, match="no results"):
        read_results(tmp_path / "results.xml")


def test_results_garbled(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite><testcase name='a'>")
    with pytest.raises(LogicError, match="garbled"):
        read_results(path)


def test_results_case_without_name(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite><testcase/></testsuite></testsuites>")
    with pytest.raises(LogicError, match="without a name"):
        read_results(path)


# FIGURES FILE

def test_figures_read(files):
    figures = read_figures(files[1])
    assert figures["cold_lock/corner=tt/ppm=200"]["lock_us"] == 19.6
    assert figures["rate_step"]["passed"] is False


@pytest.mark.parametrize("line, message", [
    ("{not json", "garbled"),
    ('{"case": "a", "cpu_s": 1}', "needs case and passed"),
    ('{"case": "a", "passed": "yes", "cpu_s": 1}', "needs case and passed"),
    ('["a", true]', "needs case and passed"),
    ('{"case": "a", "passed": true}', "no CPU time"),
    ('{"case": "a", "passed": true, "cpu_s": NaN}', "no CPU time"),
])
def test_figures_bad_line(tmp_path, line, message):
    path = tmp_path / "figures.jsonl"
    path.write_text(line + "\n")
    with pytest.raises(LogicError, match=message):
        read_figures(path)


def test_figures_repeated_case(tmp_path):
    path = tmp_path / "figures.jsonl"
    path.write_text(record("a", True) + "\n" + record("a", True) + "\n")
    with pytest.raises(LogicError, match="twice"):
        read_figures(path)


def test_figures_missing_file(tmp_path):
    with pytest.raises(LogicError, match="no figures"):
        read_figures(tmp_path / "figures.jsonl")


# MERGE

def test_merge_counts_failures_in_order(files):
    expected = ["rate_step", "cold_lock/corner=tt/ppm=200"]
    cases = merge(expected, read_results(files[0]), read_figures(files[1]))
    assert [case["case"] for case in cases] == expected
    assert [case["passed"] for case in cases] == [False, True]


def test_merge_case_that_never_ran(files):
    expected = ["cold_lock/corner=tt/ppm=200", "rate_step", "repeated_loss"]
    with pytest.raises(LogicError, match="no result for repeated_loss"):
        merge(expected, read_results(files[0]), read_figures(files[1]))


def test_merge_result_without_figures(files):
    outcome = read_results(files[0])
    figures = read_figures(files[1])
    del figures["rate_step"]
    with pytest.raises(LogicError, match="no result for rate_step"):
        merge(list(outcome), outcome, figures)


def test_merge_unknown_case(files):
    with pytest.raises(LogicError, match="unknown cases: rate_step"):
        merge(["cold_lock/corner=tt/ppm=200"], read_results(files[0]), read_figures(files[1]))


def test_merge_disagreement(files):
    outcome = read_results(files[0])
    outcome["rate_step"] = True
    with pytest.raises(LogicError, match="disagree"):
        merge(list(outcome), outcome, read_figures(files[1]))


# CASE LIST AND GROUPS

def test_expected_cases_cover_the_review():
    names = run_logic.expected_cases()
    assert len(names) == len(set(names))
    assert sum(name.startswith("coarse_sweep/") for name in names) == 30
    assert sum(name.startswith("cold_lock/") for name in names) == 6
    for case in ("range_fail", "missing_reference", "payload_not_prbs", "rate_step",
                 "temperature_drift", "repeated_loss", "prbs_errors", "reference_phase"):
        assert any(name.startswith(case) for name in names), case


def test_groups_hold_every_case_once():
    names = [f"coarse_sweep/tenths={index}" for index in range(7)] + ["repeated_loss", "rate_step"]
    batches = run_logic.groups(names, 3)
    assert sorted(sum(batches, [])) == sorted(names)
    assert len(batches) == 3
    assert run_logic.groups(names[:1], 3) == [names[:1]]


# BENCH

def test_unknown_words_sum_and_missing():
    import logic
    assert logic.unknown_words([{"unknown_outputs": 2}, {"unknown_outputs": 0}]) == 2
    with pytest.raises(LogicError):
        logic.unknown_words([{"unknown_outputs": 2}, {}])
    with pytest.raises(LogicError):
        logic.unknown_words([{"unknown_outputs": "2"}])


def test_missing_parameter_set(tmp_path):
    (tmp_path / "model_params_tt.json").write_text("{}")
    with pytest.raises(LogicError, match="ss, ff"):
        run_logic.check_params(tmp_path)


# OBSERVE VECTOR AND WORDS

def observe_text(coarse=0, fine=0, prop_en=0, locked=0, valid=0, rdata="0" * 16, words="0" * 32):
    controls = (locked << 127) | (prop_en << 126) | (fine << 63) | coarse
    return words + rdata + str(valid) + format(controls, "0128b")


def test_observed_fields():
    import logic_cases
    text = observe_text(coarse=(1 << 36) - 1, fine=(1 << 33) - 1, prop_en=1, locked=0,
                        rdata=format(0x0143, "016b"))
    observed = logic_cases.Observed(text)
    assert observed.codes == (36, 33)
    assert observed.controls == (1, 0)
    assert observed.rdata == 0x0143
    assert not observed.unknown
    status = logic_cases.Status(observed.rdata)
    assert (status.state, status.reason, status.reference, status.retries) == (3, 0, 0, 1)
    assert status.sync == 1


def test_observed_not_thermometer_and_unknown():
    import logic_cases
    observed = logic_cases.Observed(observe_text(coarse=0b101))
    assert observed.codes is None and observed.controls == (0, 0)
    unknown_bus = logic_cases.Observed(observe_text(rdata="x" * 16))
    assert unknown_bus.unknown and unknown_bus.rdata is None and unknown_bus.codes == (0, 0)
    # unknown words count only while rx_valid is high
    assert not logic_cases.Observed(observe_text(words="z" * 32)).unknown
    assert logic_cases.Observed(observe_text(valid=1, words="z" * 32)).unknown
    with pytest.raises(ValueError):
        logic_cases.Observed(observe_text()[1:])


def test_thermometer():
    import logic_cases
    assert logic_cases.thermometer(0) == 0
    assert logic_cases.thermometer((1 << 63) - 1) == 63
    assert logic_cases.thermometer(0b1011) is None


def test_balanced_words_order_and_balance():
    import logic_cases
    bits = logic_cases.Prbs(7).bits(127 * 16)
    words = logic_cases.balanced_words(bits)
    assert len(words) == 127
    assert [(words[0] >> index) & 1 for index in range(16)] == bits[:16]
    ups = dns = 0
    stream = [(word >> index) & 1 for word in words for index in range(16)]
    edges = [(word >> (16 + index)) & 1 for word in words for index in range(16)]
    for index, edge in enumerate(edges):
        now, after = stream[index], stream[(index + 1) % len(stream)]
        if now != after:
            ups += edge != now
            dns += edge != after
    assert ups == dns == 512


def test_prbs_stream_continues():
    import logic_cases
    from orx8.prbs import prbs31
    stream = logic_cases.Prbs(31)
    assert stream.bits(40) + stream.bits(60) == prbs31(100)


def test_bench_fails_on_a_broken_run(monkeypatch, tmp_path, capsys):
    import logic

    def broken(*args, **kwargs):
        raise LogicError("no result for rate_step")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.run_logic, "run", broken)
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_bench_prints_its_figures(monkeypatch, tmp_path, capsys):
    import logic
    cases = [{"case": "rate_step", "passed": False, "failed_checks": ["still LOCKED"], "cpu_s": 2.0,
              "unknown_outputs": 1},
             {"case": "reference_phase", "passed": True, "failed_checks": [], "cpu_s": 3.0,
              "unknown_outputs": 0}]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.run_logic, "run", lambda *args, **kwargs: (1, cases, 5.0))
    monkeypatch.setattr(logic.reset_check, "run", lambda folder: (2, ["coarse[0]", "locked"]))
    assert logic.main() == 0
    out = capsys.readouterr().out
    assert "failures = 1\n" in out
    assert "unknown_outputs = 3\n" in out
    assert "cases = 2\n" in out
    assert "case rate_step: cpu_s=2.0 FAIL still LOCKED" in out


# HIGHEST DCO FREQUENCY

def test_ceiling_is_the_flow_clock_with_margin():
    import logic_cases
    assert logic_cases.CEILING_HZ == pytest.approx(4.2857e9, rel=1e-4)
    assert logic_cases.over_ceiling(4.28e9) is None
    assert "4.2900 GHz" in logic_cases.over_ceiling(4.29e9)
    assert logic_cases.over_ceiling(6.3e9)
    assert logic_cases.over_ceiling(float("nan"))


# PARAMETER DIGEST

@pytest.fixture
def tree(tmp_path):
    """A copy of every file a parameter set depends on, with a set whose digest matches."""
    import params_digest
    root = tmp_path / "tree"
    for name in params_digest.inputs() + [params_digest.CONFIG, "signoff/orx8.limits.toml"]:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_bytes((ROOT / name).read_bytes())
    params = {"corner": "tt", "digest": params_digest.digest("tt", root)}
    return root, params


def test_digest_lists_the_blocks_inputs():
    import params_digest
    names = params_digest.inputs()
    for name in ("analog/tia.sp", "analog/dco_stage.sp", "analog/dco.sp", "channel/link.sp",
                 "orx8/blocks.py", "orx8/dco.py", "benches/blocks.py"):
        assert name in names
    assert not [name for name in names if name.startswith(("model/", "rtl/", "tb/"))]


def test_digest_matches(tree):
    import params_digest
    root, params = tree
    assert params_digest.compare(params, "tt", root) == []
    assert params_digest.compare(json.loads(json.dumps(params)), "tt", root) == []


def test_digest_changed_netlist_byte(tree):
    import params_digest
    root, params = tree
    path = root / "analog" / "tia.sp"
    text = bytearray(path.read_bytes())
    text[-2] ^= 1
    path.write_bytes(bytes(text))
    problems = params_digest.compare(params, "tt", root)
    assert len(problems) == 1 and "analog/tia.sp" in problems[0]
    assert "analog/la.sp" not in problems[0]


def test_digest_changed_code_and_corner(tree):
    import params_digest
    root, params = tree
    path = root / "orx8" / "dco.py"
    path.write_text(path.read_text() + "\n")
    assert "orx8/dco.py" in params_digest.compare(params, "tt", root)[0]
    limits = root / "signoff" / "orx8.limits.toml"
    limits.write_text(limits.read_text().replace("wire_cap = 0.15e-15", "wire_cap = 0.3e-15"))
    assert "corner tt settings" in params_digest.compare(params, "tt", root)[0]


@pytest.mark.parametrize("digest", [None, {}, {"sha256": 5}, "abc"])
def test_digest_missing(tree, digest):
    import params_digest
    root, params = tree
    params = dict(params)
    if digest is None:
        del params["digest"]
    else:
        params["digest"] = digest
    assert "no digest" in params_digest.compare(params, "tt", root)[0]


def test_digest_input_missing(tree):
    import params_digest
    root, params = tree
    (root / "analog" / "dco.sp").unlink()
    assert "analog/dco.sp" in params_digest.compare(params, "tt", root)[0]


def test_digest_other_corner(tree):
    import params_digest
    root, params = tree
    assert params_digest.compare(params, "ss", root)


def test_stale_set_is_a_failure_beside_the_cases(tree, tmp_path, monkeypatch):
    import params_digest
    root, params = tree
    folder = tmp_path / "sets"
    folder.mkdir()
    for corner in run_logic.CORNERS:
        good = {"corner": corner, "digest": params_digest.digest(corner, root)}
        (folder / f"model_params_{corner}.json").write_text(json.dumps(good))
    (folder / "model_params_ff.json").write_text(json.dumps({"corner": "ff"}))
    netlist = root / "analog" / "sampler.sp"
    netlist.write_text(netlist.read_text() + "*\n")

    def run_group(built, workdir, params, index, names, stop):
        results = workdir / "results.xml"
        figures = workdir / "figures.jsonl"
        results.write_text(RESULTS)
        figures.write_text(record("cold_lock/corner=tt/ppm=200", True) + "\n"
                           + record("rate_step", False) + "\n")
        return results, figures

    monkeypatch.setattr(run_logic, "ROOT", root)
    monkeypatch.setattr(run_logic, "expected_cases", lambda: ["cold_lock/corner=tt/ppm=200", "rate_step"])
    monkeypatch.setattr(run_logic, "build", lambda workdir: None)
    monkeypatch.setattr(run_logic, "run_group", run_group)
    failed, cases, _ = run_logic.run(tmp_path / "work", folder, jobs=1)
    verdicts = {case["case"]: case["passed"] for case in cases}
    assert verdicts == {"parameter_digest/corner=tt": False, "parameter_digest/corner=ss": False,
                        "parameter_digest/corner=ff": False, "cold_lock/corner=tt/ppm=200": True,
                        "rate_step": False}
    assert failed == 4
    checks = {case["case"]: case["failed_checks"] for case in cases}
    assert "analog/sampler.sp" in checks["parameter_digest/corner=tt"][0]
    assert "no digest" in checks["parameter_digest/corner=ff"][0]


def test_matching_sets_add_no_failure(tree, tmp_path):
    import params_digest
    root, _ = tree
    for corner in run_logic.CORNERS:
        (tmp_path / f"model_params_{corner}.json").write_text(
            json.dumps({"digest": params_digest.digest(corner, root)}))
    records = run_logic.digest_records(tmp_path, root)
    assert [record["passed"] for record in records] == [True, True, True]
    (tmp_path / "model_params_ss.json").write_text("{garbled")
    assert [record["passed"] for record in run_logic.digest_records(tmp_path, root)] == [True, False, True]



# STOP AFTER FAILURES

def play(folder, names, verdicts, stop):
    """A group as the simulator runs it: each case fails or passes as verdicts say, or is not
    run once stop of them have failed."""
    import logic_cases
    group = logic_cases.Stop(stop or None)  # the runner passes 0 as no stop
    lines, cases = [], []
    for name in names:
        reason = group.reason()
        if reason:
            lines.append(json.dumps({"case": name, "passed": False, "not_run": True,
                                     "failed_checks": [reason], "cpu_s": 0.0}))
        else:
            passed = verdicts[name]
            lines.append(record(name, passed, unknown_outputs=0))
            group.count(passed)
        verdict = "" if json.loads(lines[-1])["passed"] else '<failure message="x" />'
        cases.append(f'<testcase classname="logic_cases" name="{name}">{verdict}</testcase>')
    results = folder / "results.xml"
    figures = folder / "figures.jsonl"
    results.write_text("<testsuites><testsuite>" + "".join(cases) + "</testsuite></testsuites>")
    figures.write_text("\n".join(lines) + "\n")
    return results, figures


def fake_runner(monkeypatch, verdicts, run_group):
    """run_logic with matching parameter sets, no build, and run_group in place of the simulator."""
    monkeypatch.setattr(run_logic, "check_params", lambda folder: None)
    monkeypatch.setattr(run_logic, "digest_records", lambda folder, root: [])
    monkeypatch.setattr(run_logic, "expected_cases", lambda: list(verdicts))
    monkeypatch.setattr(run_logic, "build", lambda workdir: None)
    monkeypatch.setattr(run_logic, "run_group", run_group)


def run_cases(tmp_path, monkeypatch, verdicts, jobs, stop=run_logic.STOP_AFTER):
    """run_logic.run on planned verdicts, with matching parameter sets; returns (failed, cases)."""
    def run_group(built, workdir, params, index, names, stop):
        folder = workdir / f"group{index}"
        folder.mkdir(parents=True, exist_ok=True)
        return play(folder, names, verdicts, stop)

    fake_runner(monkeypatch, verdicts, run_group)
    failed, cases, _ = run_logic.run(tmp_path / "work", tmp_path, jobs=jobs, stop=stop)
    return failed, {case["case"]: case for case in cases}


NOT_RUN_2 = "not run: the group stopped after 2 failures"


def test_group_stops_and_counts_the_rest(tmp_path, monkeypatch, capsys):
    verdicts = {"a": True, "b": False, "c": True, "d": False, "e": True, "f": True}
    failed, cases = run_cases(tmp_path, monkeypatch, verdicts, jobs=1)
    assert failed == 4
    assert [cases[name]["passed"] for name in verdicts] == [True, False, True, False, False, False]
    assert cases["e"]["failed_checks"] == cases["f"]["failed_checks"] == [NOT_RUN_2]
    assert not cases["d"].get("not_run")
    assert "group 0 stopped after 2 failures, 2 of its 6 cases not run" in capsys.readouterr().err
    assert run_logic.summary(cases["f"]) == "f: cpu_s=0.0 FAIL " + NOT_RUN_2


@pytest.mark.parametrize("verdicts, failed, not_run", [
    ({"a": False, "b": False, "c": True, "d": True}, 4, ["c", "d"]),
    ({"a": True, "b": True, "c": False, "d": False}, 2, []),
    ({"a": False, "b": True, "c": True, "d": True}, 1, []),
])
def test_stop_in_either_order(tmp_path, monkeypatch, verdicts, failed, not_run):
    count, cases = run_cases(tmp_path, monkeypatch, verdicts, jobs=1)
    assert count == failed
    assert [name for name, case in cases.items() if case.get("not_run")] == not_run


def test_groups_stop_on_their_own(tmp_path, monkeypatch):
    # Two groups of the same weight take alternate cases: a, c, e, g and b, d, f, h.
    verdicts = {"a": False, "b": True, "c": False, "d": True, "e": True, "f": False, "g": True,
                "h": True}
    failed, cases = run_cases(tmp_path, monkeypatch, verdicts, jobs=2)
    assert [name for name, case in cases.items() if case.get("not_run")] == ["e", "g"]
    assert failed == 5


def test_clean_run_runs_every_case(tmp_path, monkeypatch, capsys):
    verdicts = {name: True for name in "abcdef"}
    failed, cases = run_cases(tmp_path, monkeypatch, verdicts, jobs=2)
    assert failed == 0
    assert not any(case.get("not_run") for case in cases.values())
    assert "stopped" not in capsys.readouterr().err


@pytest.mark.parametrize("stop", [0, None])
def test_no_stop_runs_every_case(tmp_path, monkeypatch, stop):
    verdicts = {"a": False, "b": False, "c": False, "d": True}
    failed, cases = run_cases(tmp_path, monkeypatch, verdicts, jobs=1, stop=stop)
    assert failed == 3
    assert not any(case.get("not_run") for case in cases.values())


def test_bad_stop_count(tmp_path):
    with pytest.raises(LogicError, match="stop after -1"):
        run_logic.run(tmp_path, stop=-1)


def test_stopped_group_without_results_file(tmp_path, monkeypatch):
    verdicts = {"a": False, "b": False, "c": True}

    def run_group(built, workdir, params, index, names, stop):
        results, figures = play(workdir, names, verdicts, stop)
        results.unlink()
        return results, figures

    fake_runner(monkeypatch, verdicts, run_group)
    with pytest.raises(LogicError, match="no results file"):
        run_logic.run(tmp_path / "work", tmp_path, jobs=1)


def test_case_not_run_and_not_recorded(tmp_path, monkeypatch):
    # The simulator ended after the stop without a line for the last case
    verdicts = {"a": False, "b": False, "c": True, "d": True}

    def run_group(built, workdir, params, index, names, stop):
        results, figures = play(workdir, names, verdicts, stop)
        figures.write_text("\n".join(figures.read_text().splitlines()[:-1]) + "\n")
        return results, figures

    fake_runner(monkeypatch, verdicts, run_group)
    with pytest.raises(LogicError, match="no result for d"):
        run_logic.run(tmp_path / "work", tmp_path, jobs=1)


def stop_record(name, passed=False, reason=NOT_RUN_2):
    return {"case": name, "passed": passed, "not_run": True, "failed_checks": [reason], "cpu_s": 0.0}


def ran(name, passed):
    return {"case": name, "passed": passed, "failed_checks": [] if passed else ["x"], "cpu_s": 1.0}


def test_check_stop_counts_cases_not_run():
    records = [ran("a", False), ran("b", True), ran("c", False), stop_record("d"), stop_record("e")]
    assert run_logic.check_stop(records, 2) == 2
    assert run_logic.check_stop(records[:3], 2) == 0


@pytest.mark.parametrize("records, stop, message", [
    ([ran("a", False), stop_record("b")], 2, "b not run before the group had 2 failures"),
    ([ran("a", False), ran("b", False), stop_record("c")], None, "c not run before the group had any"),
    ([ran("a", False), ran("b", False), stop_record("c", passed=True)], 2, "without the failure"),
    ([ran("a", False), ran("b", False), stop_record("c", reason="not run")], 2, "without the failure"),
    ([ran("a", False), ran("b", False), stop_record("c", reason=NOT_RUN_2.replace("2", "3"))], 2,
     "without the failure"),
    ([ran("a", False), ran("b", False), ran("c", True)], 2, "c ran after the group had stopped"),
])
def test_check_stop_rejects(records, stop, message):
    with pytest.raises(LogicError, match=message):
        run_logic.check_stop(records, stop)


def test_stop_counts_failures():
    import logic_cases
    group = logic_cases.Stop(2)
    for passed in (True, False, True):
        assert group.reason() is None
        group.count(passed)
    assert group.reason() is None
    group.count(False)
    assert group.reason() == NOT_RUN_2
    endless = logic_cases.Stop()
    for _ in range(5):
        endless.count(False)
    assert endless.reason() is None


@pytest.mark.parametrize("limit", [0, -1, 1.5, "2"])
def test_stop_bad_limit(limit):
    import logic_cases
    with pytest.raises(ValueError):
        logic_cases.Stop(limit)


@pytest.mark.parametrize("value, limit", [("", None), ("3", 3)])
def test_stop_from_environment(monkeypatch, value, limit):
    import logic_cases
    monkeypatch.setenv("LOGIC_STOP_AFTER", value)
    assert logic_cases.stop_from_environment().limit == limit


@pytest.mark.parametrize("value", ["two", "0", "-2"])
def test_stop_from_garbled_environment(monkeypatch, value):
    import logic_cases
    monkeypatch.setenv("LOGIC_STOP_AFTER", value)
    with pytest.raises(ValueError):
        logic_cases.stop_from_environment()


def test_bench_after_the_stop_writes_its_record(monkeypatch, tmp_path):
    import logic_cases
    group = logic_cases.Stop(2)
    group.count(False)
    group.count(False)
    path = tmp_path / "figures.jsonl"
    monkeypatch.setattr(logic_cases, "STOP", group)
    monkeypatch.setenv("LOGIC_RESULTS", str(path))
    with pytest.raises(AssertionError, match=NOT_RUN_2):
        logic_cases.Bench(None, "rate_step")
    figures = read_figures(path)
    assert figures["rate_step"]["passed"] is False
    assert figures["rate_step"]["failed_checks"] == [NOT_RUN_2]
    assert run_logic.check_stop([ran("a", False), ran("b", False), figures["rate_step"]], 2) == 1


def test_unknown_words_leave_out_cases_not_run():
    import logic
    assert logic.unknown_words([{"unknown_outputs": 2}, stop_record("b")]) == 2
    with pytest.raises(LogicError):
        logic.unknown_words([{"not_run": False}, stop_record("b")])


# ACTIVITY CASE FOR THE FLOW'S POWER

def test_activity_case_dumps_the_locked_state(tmp_path):
    vcd, case = run_logic.activity(tmp_path)
    assert case["passed"]
    assert case["lock_us"] <= case["dump_start_us"] < case["lock_us"] + 0.01
    assert case["dump_us"] >= run_logic.ACTIVITY_S * 1e6
    activity, span = flow.vcd_activity(vcd)
    assert span >= run_logic.ACTIVITY_S
    # clk2g runs at half the DCO's 4 GHz and toggles twice a cycle
    assert activity["clk2g"][0] == pytest.approx(4e9, rel=0.005)
    assert activity["locked"] == (0.0, pytest.approx(1.0))


def test_activity_case_fails_on_a_broken_parameter_set(tmp_path):
    params = tmp_path / "params"
    params.mkdir()
    (params / "model_params_tt.json").write_text("{")
    with pytest.raises(LogicError):
        run_logic.activity(tmp_path / "work", params=params)

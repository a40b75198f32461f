import pytest

from tyrlux import logic_bench

LOGIC_OUTPUT = """conversion 0: column 0 at 1.00 ns, 10.0 fC: codes 101 102 overflow 0
FAIL: conversion 1: column 3 rd_en: 12 samples differ, first at cycle 215 of the conversion (got 1, expected 0)
FAIL: conversion 1: busy held 931 cycles
failures = 2
logic_tb.sv:456: $finish called at 238235000 (1ps)
"""


def test_known_output_gives_its_count():
    assert logic_bench.parse(LOGIC_OUTPUT, "failures") == 2
    assert logic_bench.FAILURE_LINE.findall(LOGIC_OUTPUT)[1] == "FAIL: conversion 1: busy held 931 cycles"


@pytest.mark.parametrize("text", [
    "",
    LOGIC_OUTPUT.replace("failures = 2", "failures = two"),
    LOGIC_OUTPUT.replace("failures = 2", "failures = -2"),
    LOGIC_OUTPUT + "failures = 0\n",
    LOGIC_OUTPUT.replace("failures = 2", "failures ="),
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse(text, "failures")


def bench_of(tmp_path, body):
    source = tmp_path / "tiny_tb.sv"
    source.write_text(f"module tiny_tb #(parameter int COLUMNS = 1); initial begin {body} end endmodule\n")
    return logic_bench.Bench("tiny_tb", (str(source),), "failures", False)


def test_run_without_a_count_fails(tmp_path):
    bench = bench_of(tmp_path, '$display("no count here");')
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.run(bench, 1, tmp_path / "work")


def test_run_that_stops_fails(tmp_path):
    bench = bench_of(tmp_path, '$fatal(1, "stopped"); $display("failures = 0");')
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.run(bench, 1, tmp_path / "work")


def test_missing_parameter_file_fails(tmp_path):
    assert logic_bench.main(["logic", "--params", str(tmp_path / "missing.params"),
                             "--work", str(tmp_path / "work")]) == 1


def test_sum_over_column_counts(monkeypatch, capsys, tmp_path):
    counts = {1: 3, 16: 1}
    monkeypatch.setattr(logic_bench, "run", lambda bench, columns, work, params: (counts[columns], []))
    assert logic_bench.main(["logic", "--work", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 4"


def test_reset_test_passes_and_catches_a_missing_reset(tmp_path):
    bench = logic_bench.BENCHES["reset"]
    count, failures = logic_bench.run(bench, 1, tmp_path / "clean")
    assert count == 0 and failures == []

    # a copy of the control whose CMFB enable has no reset value
    text = (logic_bench.ROOT / logic_bench.RTL).read_text()
    line = "            cmfb_en <= 1'b0;\n"
    assert text.count(line) == 1
    broken = tmp_path / "tyrlux_control.sv"
    broken.write_text(text.replace(line, ""))
    count, failures = logic_bench.run(bench, 1, tmp_path / "broken",
                                      sources=(str(broken), "tests/rtl/reset_tb.sv"))
    assert count == 1
    assert failures[0].startswith("UNKNOWN: cmfb_en[0] is x")

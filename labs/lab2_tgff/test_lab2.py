"""Lab 2 grader (pytest): `make grade LAB=2 SUB=path` (a GDS holding the cell erla_tgff_1,
or a generator module; default: the reference). One test per check of rubric.toml (the graded
report and the parametrization: labs/conftest.py); the score table and JSON report are printed
at the end."""


def test_check(report, check):
    row = report.row(check)
    assert row.measured, f"{check}: not measured: {row.error or row.not_graded}"
    assert row.passed, f"{check}: value {row.value} not {row.compare} {row.limit}: {row.detail}"

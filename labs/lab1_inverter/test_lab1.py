"""Lab 1 grader (pytest): `make grade LAB=1 [CELL=erla_inv_4] SUB=path` (a GDS holding the cell,
or a generator module; CELL defaults to erla_inv_1). One test per check of rubric.toml (the
graded report and the parametrization: labs/conftest.py); the score table and JSON report are
printed at the end."""


def test_check(report, check):
    row = report.row(check)
    assert row.measured, f"{check}: not measured: {row.error or row.not_graded}"
    assert row.passed, f"{check}: value {row.value} not {row.compare} {row.limit}: {row.detail}"

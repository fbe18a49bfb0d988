"""Graders print their score table and JSON report path after the test summary."""
from erla import grade


def pytest_terminal_summary(terminalreporter):
    for rep in grade.LAST_REPORTS:
        terminalreporter.write_line("")
        terminalreporter.write_line(rep.table())
        terminalreporter.write_line(f"JSON report: {rep.json or '(none: the submission did not build)'}")

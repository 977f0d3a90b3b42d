# SPDX-License-Identifier: Apache-2.0
"""A pytest plugin (loaded by conftest.py): a run in which any test was skipped, expected to
fail, or deselected fails, naming them (issue 16). A figure not met goes on the one list
(docs/shortfalls.toml), never into a skipped test."""
from __future__ import annotations

import pytest

_NOT_RUN: list[str] = []


def pytest_runtest_logreport(report):
    # a skip in setup or call, and an expected failure, both report `skipped`
    if report.skipped:
        _NOT_RUN.append(f"{report.nodeid} (skipped in {report.when})")


def pytest_collectreport(report):
    if report.skipped:   # a whole module skipped while it was collected
        _NOT_RUN.append(f"{report.nodeid} (skipped while collected)")


def pytest_deselected(items):
    _NOT_RUN.extend(f"{it.nodeid} (deselected)" for it in items)


def pytest_sessionfinish(session, exitstatus):
    if hasattr(session.config, "workerinput") or not _NOT_RUN:
        return   # xdist workers report to the controller, which decides
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    if tr:
        tr.section("tests not run (issue 16: nothing may be skipped)", red=True)
        for n in _NOT_RUN:
            tr.line(n)
    session.exitstatus = pytest.ExitCode.TESTS_FAILED

import re
from pathlib import Path

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc/design_review.rst"
FINDINGS = [f"{kind}{number}" for kind in "OLB" for number in range(1, 6)]
LAYOUT_FINDINGS = [f"P{number}" for number in range(1, 6)]
ROUTER_FINDINGS = [f"Q{number}" for number in range(1, 5)]


def tables():
    text = TABLE.read_text()
    document = docutils.core.publish_doctree(text, settings_overrides={"report_level": docutils.utils.Reporter.WARNING_LEVEL,
                                                                        "halt_level": docutils.utils.Reporter.WARNING_LEVEL})
    found = []
    for table in document.findall(docutils.nodes.table):
        found.append([[entry.astext().strip() for entry in row.findall(docutils.nodes.entry)]
                      for row in table.findall(docutils.nodes.row)])
    return found


def rows():
    return tables()[0]


@pytest.mark.parametrize("position, findings", [(0, FINDINGS), (2, LAYOUT_FINDINGS), (5, ROUTER_FINDINGS)])
def test_every_finding_has_a_test_or_run(position, findings):
    table = {row[0]: row for row in tables()[position][1:]}
    assert sorted(table) == sorted(findings)
    for finding in findings:
        assert len(table[finding]) == 4
        assert table[finding][2], f"{finding} names no test or run"
        assert table[finding][3], f"{finding} gives no result"


def test_named_tests_exist():
    text = TABLE.read_text()
    named = re.findall(r"(tests/[\w/]+\.py)::(\w+)", text)
    assert named
    for path, test in named:
        source = (ROOT / path).read_text()
        assert re.search(rf"^def {test}\b", source, re.M), f"{path} has no test {test}"

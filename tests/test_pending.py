"""Every strict xfail in tests/ is a listed miss whose row stands in signoff/pending."""

import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff/pending"
NAMES = re.compile(r"signoff/pending holds (\S+?)[.;,]?(?:\s|$)")


def strict_xfails(source: str) -> list[tuple[int, str | None]]:
    """The line and the reason of every pytest.mark.xfail(strict=True, ...) in a test module."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if not isinstance(node, ast.Call) or not isinstance(node.func, ast.Attribute) or node.func.attr != "xfail":
            continue
        keywords = {keyword.arg: keyword.value for keyword in node.keywords}
        strict = keywords.get("strict")
        if isinstance(strict, ast.Constant) and strict.value is True:
            reason = keywords.get("reason")
            found.append((node.lineno, reason.value if isinstance(reason, ast.Constant) else None))
    return found


def pending_rows(text: str) -> set[str]:
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def unlisted(sources: dict[str, str], pending: str) -> list[str]:
    """Each strict xfail whose reason names no row of the pending list, as file:line."""
    rows, misses = pending_rows(pending), []
    for name, source in sources.items():
        for line, reason in strict_xfails(source):
            named = NAMES.search(reason or "")
            if named is None or named.group(1) not in rows:
                misses.append(f"{name}:{line}")
    return misses


def test_every_strict_xfail_names_its_pending_row():
    sources = {path.name: path.read_text() for path in sorted((ROOT / "tests").glob("test_*.py"))}
    assert unlisted(sources, PENDING.read_text()) == []


CASE = '''
import pytest

@pytest.mark.xfail(strict=True, reason="a listed miss; signoff/pending holds naspole:some:row")
def test_listed():
    assert False
'''


@pytest.mark.parametrize("pending, source, expected", [
    ("naspole:some:row    reason\n", CASE, []),
    ("naspole:other:row   reason\n", CASE, ["case.py:4"]),
    ("naspole:some:row    reason\n", CASE.replace("; signoff/pending holds naspole:some:row", ""), ["case.py:4"]),
    ("naspole:some:row    reason\n", CASE.replace("strict=True, ", ""), []),
])
def test_a_strict_xfail_without_its_row_is_found(pending, source, expected):
    assert unlisted({"case.py": source}, pending) == expected


def test_a_garbled_test_module_fails():
    with pytest.raises(SyntaxError):
        unlisted({"case.py": "def broken(:\n"}, "")

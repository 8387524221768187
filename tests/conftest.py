# ==============================================================================
# conftest.py                        helpers shared by the deck-text tests
# ==============================================================================

import re

import pytest

TANH_TERM = re.compile(r"([+-][0-9.]+)\*tanh\([0-9.e+]+\*\(time-([0-9.e-]+)\)\)")


def source_text(text, name):
    """A source line of a deck with its continuation lines joined."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"{name} "))
    joined = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        joined.append(line[1:])
    return " ".join(joined)


def tanh_terms(text, name):
    """(half step, mid-level crossing) of each tanh term of a B source."""
    return [(float(half), float(at)) for half, at in TANH_TERM.findall(source_text(text, name))]


@pytest.fixture(name="source_text")
def source_text_fixture():
    return source_text


@pytest.fixture(name="tanh_terms")
def tanh_terms_fixture():
    return tanh_terms

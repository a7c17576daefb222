from pathlib import Path

import pytest

from frill import rules

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def template():
    return rules.load()


def edited_template(tmp_path, old, new):
    """A copy of the rule table with one line changed."""
    text = rules.DEFAULT.read_text()
    assert old in text, f"{old!r} is not in the rule table"
    path = tmp_path / "template.toml"
    path.write_text(text.replace(old, new))
    return path

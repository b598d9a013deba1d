# ==============================================================================
# test_docs.py : datasheet and review tables parse as reStructuredText
# ==============================================================================

import io
from pathlib import Path

import docutils.core
import pytest

DOCS = sorted((Path(__file__).resolve().parent.parent / "doc").glob("*.rst"))


def problems(text):
    stream = io.StringIO()
    docutils.core.publish_doctree(text, settings_overrides={"report_level": 2, "halt_level": 5,
                                                            "warning_stream": stream})
    return stream.getvalue()


def test_there_are_documents():
    assert {path.name for path in DOCS} >= {"datasheet.rst", "design_review.rst"}


@pytest.mark.parametrize("path", DOCS, ids=lambda path: path.name)
def test_document_parses_without_warnings(path):
    assert problems(path.read_text()) == ""


def test_a_broken_table_is_reported():
    broken = "Title\n=====\n\n====  ====\nA     B\n====  ====\n123456 2\n====  ====\n"
    assert "ERROR" in problems(broken)


def test_unclosed_markup_is_reported():
    assert "WARNING" in problems("Title\n=====\n\nText *unclosed\n")

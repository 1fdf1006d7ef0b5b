from pathlib import Path

import docutils.core
import docutils.utils
import pytest

DOCS = sorted((Path(__file__).resolve().parent.parent / "doc").glob("*.rst"))


def render(text, source):
    """Renders reStructuredText and raises at its first message. Even an INFO message is taken, because a
    table fused onto a heading's underline, as "=====.. list-table::", gives no more than that."""
    settings = {"report_level": docutils.utils.Reporter.INFO_LEVEL,
                "halt_level": docutils.utils.Reporter.INFO_LEVEL,
                "warning_stream": False, "input_encoding": "utf-8"}
    docutils.core.publish_doctree(text, source_path=str(source), settings_overrides=settings)


def test_there_are_documents():
    assert len(DOCS) >= 5


@pytest.mark.parametrize("path", DOCS, ids=lambda path: path.name)
def test_document_renders_without_messages(path):
    render(path.read_text(), path)


@pytest.mark.parametrize("text", [
    "Title\n=====\n\n=====.. list-table::\n   :header-rows: 1\n\n   * - a\n",
    "Title\n=====\n\n.. list-table::\n   :header-rows: 1\n\n   * - a\n     - b\n   * - c\n",
    "Title\n===\n",
    "Title\n=====\n\nSee `the engine <missing>`_ and |undefined|.\n",
])
def test_broken_document_fails(text):
    with pytest.raises(docutils.utils.SystemMessage):
        render(text, "case.rst")

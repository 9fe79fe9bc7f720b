"""Documents"""

import glob
import io
import os

import docutils.core
import pytest

DOCUMENTS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc")


@pytest.mark.parametrize("path", sorted(glob.glob(os.path.join(DOCUMENTS, "*.rst"))),
                         ids=os.path.basename)
def test_document_reads_cleanly(path):
    # Collect every warning and error that docutils reports
    # An undefined substitution, such as |Vgs| in running text, is an error
    # that a reader of the source would not see.
    messages = io.StringIO()
    with open(path, encoding="utf-8") as source:
        docutils.core.publish_doctree(source.read(), source_path=path,
                                      settings_overrides={"warning_stream": messages,
                                                          "report_level": 2,
                                                          "halt_level": 5})
    assert messages.getvalue() == ""

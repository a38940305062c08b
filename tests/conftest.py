# ---------------------------------------------------------------------------
# conftest.py    shared paths of the script tests
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES

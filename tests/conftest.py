import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from frontmatch import kit as kit_file  # noqa: E402


@pytest.fixture(scope="session")
def sky130():
    return kit_file.load("sky130")


@pytest.fixture(scope="session")
def sg13g2():
    return kit_file.load("sg13g2")

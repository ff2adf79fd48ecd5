import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from frontmatch import design as design_file  # noqa: E402
from frontmatch import kit as kit_file  # noqa: E402


@pytest.fixture(scope="session")
def sky130():
    return kit_file.load("sky130")


@pytest.fixture(scope="session")
def sg13g2():
    return kit_file.load("sg13g2")


class LayoutRuns:
    """The probed device cells and the whole layout flow of each kit, run once a session for every
    test module that asks."""

    def __init__(self, folders: pytest.TempPathFactory):
        self.folders = folders
        self.probed = {}
        self.builds = {}

    def cells(self, kit: dict) -> tuple[dict, dict]:
        from frontmatch.layout import flow

        if kit["name"] not in self.probed:
            design = design_file.load(kit)
            self.probed[kit["name"]] = flow.probe(design, kit, self.folders.mktemp(f"cells_{kit['name']}") / "cells")
        return self.probed[kit["name"]]

    def built(self, kit: dict) -> tuple[Path, dict]:
        from frontmatch.layout import flow

        if kit["name"] not in self.builds:
            folder = self.folders.mktemp(f"built_{kit['name']}")
            self.builds[kit["name"]] = (folder, flow.build(design_file.load(kit), kit, folder))
        return self.builds[kit["name"]]


@pytest.fixture(scope="session")
def layout_runs(tmp_path_factory) -> LayoutRuns:
    return LayoutRuns(tmp_path_factory)


# The layout tests' fixtures, for a module that gives the kit as its own `kit` fixture

@pytest.fixture(scope="module")
def design(kit) -> dict:
    return design_file.load(kit)


@pytest.fixture(scope="module")
def cells(kit, layout_runs):
    return layout_runs.cells(kit)


@pytest.fixture(scope="module")
def layout(design, kit, cells):
    from frontmatch.layout import assembly

    return assembly.build(design, cells[1], "drawn", kit)


@pytest.fixture(scope="module")
def built(kit, layout_runs):
    return layout_runs.built(kit)

import pytest

import cells


@pytest.fixture(scope="session")
def catalogue_lef(tmp_path_factory):
    """One LEF of every catalogue cell, so that odb reads it once for the session."""
    return cells.write_lef(tmp_path_factory.mktemp("lef"), cells.catalogue())

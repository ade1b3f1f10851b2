# ------------------------------------------------------------------------------
# conftest.py    kit header and device models shared by the tests
# ------------------------------------------------------------------------------

import pytest

from navolt import cli, kit


@pytest.fixture(scope="session")
def header():
    return kit.read_header()


@pytest.fixture(scope="session")
def models(header):
    return cli.load_device_models(header)

"""Shared test fixtures."""

import pytest

from ticab.ngspice import NgSpice


@pytest.fixture(scope="session")
def ngspice():
    # libngspice allows one instance per process, so every test shares this one
    return NgSpice()

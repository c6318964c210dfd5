from pathlib import Path

import pytest

from lizprim.__main__ import build, main, read_sweep


@pytest.fixture(scope="session")
def cases():
    return Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def sweep_file(cases):
    return cases / "sweep.toml"


@pytest.fixture(scope="session")
def sweep_primitives(sweep_file):
    return [build(kind, params) for kind, params in read_sweep(sweep_file)]


@pytest.fixture(scope="session")
def sweep_build(tmp_path_factory, sweep_file):
    output = tmp_path_factory.mktemp("sweep")
    assert main(["sweep", str(sweep_file), "-o", str(output)]) == 0
    return output

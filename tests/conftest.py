import importlib.util
from pathlib import Path

import pytest

MAKE_CASES = Path(__file__).parent / "cases" / "layout_check" / "make_cases.py"


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """Folder of the layout check's GDS inputs, drawn once per session."""
    loader = importlib.util.spec_from_file_location("make_cases", MAKE_CASES)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    folder = tmp_path_factory.mktemp("layout_check")
    module.write_all(folder)
    return folder

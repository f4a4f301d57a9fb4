from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "designs" / "xo39m25" / "sizes.toml"
CASES = ROOT / "tests" / "cases"
FIRST_STAGE = CASES / "sizes" / "first_stage.toml"


@pytest.fixture
def sizes_text():
    return FIRST_STAGE.read_text()


@pytest.fixture
def edit_sizes(tmp_path, sizes_text):
    def edit(key, value):
        lines = []
        for line in sizes_text.splitlines():
            if line.split("=")[0].strip() == key:
                line = f"{key} = {value}"
            lines.append(line)
        path = tmp_path / f"{key}.toml"
        path.write_text("\n".join(lines) + "\n")
        return path
    return edit

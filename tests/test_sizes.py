import pytest

from begora.sizes import SizesError, load_stage
from conftest import CASES, FIRST_STAGE, SIZES


def test_first_stage_loads():
    sizes = load_stage(FIRST_STAGE)
    assert sizes.nmos_finger_um == pytest.approx(25.0)
    assert sizes.pmos_finger_um == pytest.approx(50.0)


def test_committed_sizes_load():
    sizes = load_stage(SIZES)
    assert sizes.nmos_finger_um * sizes.nmos_fingers == pytest.approx(sizes.nmos_width_um)


def test_feedback_resistance_against_sheet_value():
    # 2 x (320 ohm of heads + 1360 ohm/sq x 50.6 um / 0.46 um) from the kit's rhigh formula
    assert load_stage(FIRST_STAGE).feedback_ohm == pytest.approx(2 * (320 + 1360 * 50.6 / 0.46), rel=1e-9)


@pytest.mark.parametrize("case, field", [
    ("missing_length.toml", "length_um is missing"),
    ("garbled_width.toml", "nmos_width_um must be a number"),
    ("fractional_fingers.toml", "nmos_fingers must be a whole number"),
    ("unknown_key.toml", "nmos_multiplier is not a size"),
    ("truncated.toml", "not readable as TOML"),
    ("no_section.toml", "[xo_amp] is missing"),
])
def test_bad_sizes_name_field_and_file(case, field):
    path = CASES / "sizes" / case
    with pytest.raises(SizesError) as error:
        load_stage(path)
    assert field in str(error.value)
    assert str(path) in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(SizesError, match="no such sizes file"):
        load_stage(tmp_path / "absent.toml")


@pytest.mark.parametrize("key, bad, good", [
    ("length_um", 0.445, 0.45),
    ("nmos_width_um", 4.72, 4.8),
    ("feedback_width_um", 0.495, 0.5),
    ("feedback_length_um", 0.955, 0.96),
    ("feedback_segments", 3, 2),
    ("nmos_fingers", 0, 1),
    ("pmos_width_um", -800.0, 800.0),
])
def test_limits(edit_sizes, key, bad, good):
    with pytest.raises(SizesError, match=key if key != "nmos_width_um" else "nmos_fingers"):
        load_stage(edit_sizes(key, bad))
    load_stage(edit_sizes(key, good))


def test_finger_off_grid(edit_sizes):
    with pytest.raises(SizesError, match="off the 0.005 um grid"):
        load_stage(edit_sizes("nmos_width_um", 400.2))

import pytest

from nitlay import layout
from nitlay.magic import Box, read_mag, steps, um

DEVICE = """magic
tech sky130A
magscale 1 2
<< checkpaint >>
rect -900 -900 900 900
<< mvndiff >>
rect -148 -131 -90 69
rect 90 -131 148 69
<< mvnmos >>
rect -90 -131 90 69
<< metal1 >>
rect -86 101 86 147
rect -142 -131 -96 69
rect 96 -131 142 69
<< end >>
"""


def test_grid_steps_round_trip():
    assert steps(0.7) == 140
    assert um(steps(1.235)) == "1.235"


def test_box_refuses_negative_size():
    with pytest.raises(ValueError):
        Box(0, 0, -1, 1)


def test_pads_are_found_and_checkpaint_is_ignored(tmp_path):
    path = tmp_path / "device.mag"
    path.write_text(DEVICE)
    pads = layout.read_pads(path)
    assert pads.gate == Box(-86, 101, 86, 147)
    assert pads.left == Box(-142, -131, -96, 69)
    assert pads.right == Box(96, -131, 142, 69)
    assert pads.outline == Box(-148, -131, 148, 147)


def test_old_scale_is_doubled(tmp_path):
    path = tmp_path / "device.mag"
    path.write_text(DEVICE.replace("magscale 1 2\n", ""))
    assert read_mag(path)["metal1"][0] == Box(-172, 202, 172, 294)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_mag(tmp_path / "nokit.mag")


def test_garbled_scale_fails(tmp_path):
    path = tmp_path / "device.mag"
    path.write_text(DEVICE.replace("magscale 1 2", "magscale 2"))
    with pytest.raises(ValueError, match="magscale"):
        read_mag(path)


def test_device_without_pads_fails(tmp_path):
    path = tmp_path / "device.mag"
    path.write_text(DEVICE.replace("<< metal1 >>", "<< metal2 >>"))
    with pytest.raises(ValueError, match="no metal1"):
        layout.read_pads(path)


def test_garbled_rect_fails(tmp_path):
    path = tmp_path / "device.mag"
    path.write_text(DEVICE.replace("rect 96 -131 142 69", "rect 96 -131 142"))
    with pytest.raises(ValueError, match="unreadable rect"):
        read_mag(path)

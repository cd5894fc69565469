import pytest

from penrix.icarus_cells import strip_ifnone


def test_drops_each_ifnone_with_its_path():
    lines = [
        "specify\n",
        "\t\tif (B1 == 1'b0)\n",
        "\t\t\t(posedge A1 => (X : A1)) = (0.0,0.0);\n",
        "\t\tifnone \n",
        "\t\t\t(posedge A1 => (X : A1)) = (0.0,0.0);\n",
        "endspecify\n",
    ]
    kept, dropped = strip_ifnone(lines)
    assert dropped == 1
    assert kept == lines[:3] + lines[5:]


def test_refuses_an_ifnone_without_a_path():
    with pytest.raises(ValueError):
        strip_ifnone(["\t\tifnone\n", "endspecify\n"])


def test_refuses_an_ifnone_inside_a_line():
    with pytest.raises(ValueError):
        strip_ifnone(["ifnone (posedge A => (X : A)) = 0;\n"])

import kit_layers
import pytest


def test_installed_kit_gives_polygon_and_label_layers():
    layers = kit_layers.load()
    assert layers["activ_drw"] == (1, 0)
    assert layers["metal1_text"] == (8, 25)
    assert kit_layers.pick(layers, ["metal1_text"]) == {"metal1_text": (8, 25)}


def test_unknown_kit_fails():
    with pytest.raises(kit_layers.LayerError, match="unknown kit nokit"):
        kit_layers.load("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit_layers.LayerError, match="PDK_ROOT is not set"):
        kit_layers.load()


def test_missing_file_fails(tmp_path):
    with pytest.raises(kit_layers.LayerError, match="cannot read the kit's layer definitions"):
        kit_layers.load(pdk_root=str(tmp_path))


def test_file_without_definitions_fails(tmp_path):
    path = tmp_path / "ihp-sg13g2" / kit_layers.DEFINITIONS
    path.parent.mkdir(parents=True)
    path.write_text("# layers moved elsewhere\nactiv_drw = polygons\n")
    with pytest.raises(kit_layers.LayerError, match="no layer definitions"):
        kit_layers.load(pdk_root=str(tmp_path))


def test_missing_name_fails():
    with pytest.raises(kit_layers.LayerError, match="lack metal9_drw"):
        kit_layers.pick(kit_layers.load(), ["activ_drw", "metal9_drw"])
